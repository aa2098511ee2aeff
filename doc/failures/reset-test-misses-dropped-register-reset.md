# The reset test does not see a register whose reset is dropped

Found while planting controller faults for the logic bench: with the reset of one register removed
(for example st_frame_q), tb/reset_tb.sv still counted no unknown output (run by hand in Icarus on a
patched copy).

Cause: after rst_n rises, `released` is unknown for the first clocks. Icarus takes the else branch of
an `if (!released)` with an unknown condition, so the register loads a defined next state on the
first clock, and the outputs are masked by rst_n before that.

Status: open. The reset test catches outputs that are unmasked in reset (X) and outputs that float
(Z), which tests/test_logic.py plants and checks. A dropped register reset would need a check of the
registers themselves, or a simulator that keeps X through the condition; neither is built.
