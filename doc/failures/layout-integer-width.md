# Clamp drawn half a micron off its place

In the first run of the layout script, Magic's full rules and the KLayout deck found metal1 spacing
errors inside MCL3 (nfet_01v8_lvt 1/0.15). The device sat 0.5 um above the place that its wires were
drawn for, so its gate bar ended 0.05 um below its drain and source stripes.

Cause: the script placed each device from w/2, and Tcl divides an integer by an integer as integers.
W = 1 gave 0 instead of 0.5; the other widths were even or fractional and came out right.

Fix: the device procedure turns w, l and the place into floating point first. The size check after
the generator compares only the cell's width and height, so it could not see a wrong place.
