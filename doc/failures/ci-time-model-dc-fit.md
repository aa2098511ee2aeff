# CI over its 30 minutes once the model bench runs in the kit's mode

With the kit's compatibility mode set for the model bench's own decks, `.ci/run` on a clean clone of
2467a06 took 40 min 44 s, against 23 min 38 s on db6deab. The spec group took 1057 s (was 770 s)
and the faults group 1232 s (was 494 s).

Cause: the model bench's DC fit (benches/model/dc.sp, 601 points) falls back to dynamic gmin stepping
at every point in the kit's mode. It took 5 min 48 s at tt, run alone, against 3 s without the mode.
The sign-off's dcgain bench shows the same gmin stepping at each of its 201 points. The planted fault
bias_reference_width reruns the whole model bench at three corners, so the fit's time counts twice.
Loosening reltol to 1e-5 or raising itl2 did not stop the stepping.

Status: open. The fit needs the DC transfer only where the gain falls to a half and a quarter, and
near zero output for the offset. Sweeping those three spans, about half the points, is the next step.
It was not done here.
