# Controller with its clock stopped in reset left its registers unknown

The first static-gate controller stopped its clock whenever the gate's enable was low, rst_n and
pgood low included. tb/reset_tb.sv then counted 43413 unknown output bits of 61000 samples (`make
logic` on that RTL, Icarus), and the self-test bench could not judge a start from power-down.

Cause: the reset test holds rst_n low from time zero with no falling edge, as d_cosim starts it.
With the clock stopped under reset, no edge of any kind reached the release synchroniser or
start_held, so they stayed unknown, and the enable and every register after them with it.

Fix: the gate stays open while rst_n or pgood is low, so each register takes its reset at a clock
edge, and the synchroniser is held in reset by rst_n, pgood and the gate's request together. The
clock stops only in power-down out of reset. The reset test then counts no unknown bit (81620
samples, with a pgood drop added), and the controller's own test passes.
