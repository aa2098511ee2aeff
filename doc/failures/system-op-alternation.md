# System bench stopped at its operating point once the detector was in

With pgood in the top, the system bench failed at tt and at ss_cold with vddd at 1.98 V (CI on a
clean clone of 93f97fc): ngspice ended with "Too many analog/event-driven solution alternations" and
wrote no data. The same bench passed at ss_cold and ff_hot.

## Cause

The operating point of the whole IP at full supply converges only through ngspice's transient
fallback: the detector's nanoampere nodes defeat gmin and source stepping, at the bench's reltol and
without it. With the controller in co-simulation, ngspice alternates analog and event-driven
solutions until the event nodes stop changing, and each fallback leaves the detector's and the
latch's nodes a little different, so the adc_bridge inputs never settle. A `.nodeset` on the
detector's outputs did not help, nor did 200 alternations, or the default reltol.

## Fix

The system bench sets `.option noopalter`, so the operating point takes one analog solution and the
controller starts from it. The controller is in reset by rst_n at that point, so its outputs do not
depend on the analog solution. At tt the bench then gives pass 1, count 1 and 1.23e-5 % at 100 ns,
against pass 1, count 1 and 1.22e-5 % before the detector went in.
