# Start-up with the clock running: the slow ramp took 20 minutes

Run as its row names it, the startup bench keeps the controller's 100 MHz clock running while vdda
ramps. The first cut ran the clock from vdda = 1.0 V with a pulse source into the bench's clock
buffer, and the 100 us ramp took 1231 s at tt alone (`signoff sim ... startup --corner tt --at
ramp=100u`, with a stand-in detector tripping at 1.3 V). Against the 20 minutes that all of CI may
take, one corner's run was already over.

## Cause

Every clock edge costs the whole IP's matrix. ngspice takes about 16 accepted steps and 7 rejected
ones for each 10 ns period, at about six Newton iterations a step, and each iteration evaluates the
extracted core's 200 devices. The same deck with the clock source held at 0 V runs four times
faster. A pulse source adds breakpoints at its four corners in each period.

Measured on a copy of the 1 us ramp deck at tt (2.5 us of transient), ngspice alone:

| clock | time points | time |
|---|---|---|
| pulse source into the kit buffer | 9412 | 104 s |
| sine source into the kit buffer | 5597 | 46 s |
| sine, `.option bypass=1` | 5572 | 38 s |
| none (source held at 0 V) | 2553 | 12 s |
| the controller on a digital oscillator, no analog clock | 2553 | 33 s |

The digital oscillator was not kept: each digital event still costs an analog solution, and the
latch's clock pin would have had to be held low.

## Fix

- The bench's clock is a sine into the kit's clock buffer, so its edges are the buffer's own with no
  breakpoint at each of them.
- On the 100 us ramp the clock starts where vdda passes 1.3 V, 50 mV below the lowest falling trip
  of the detector (1.351 V at tt), where the detector holds the controller in reset.
- The two start-up decks set `.option bypass=1`. At ff_hot on the 1 us ramp the common-mode error
  reads 2.828 mV with it and 2.819 mV without, in 75 s against 134 s.
- The 100 us ramp stops 1 us after the ramp, the detector having turned good and the wake hold
  ended long before.

The 100 us ramp at ff_hot now takes 533 s with two other runs on the machine (3.08 mV).
