# Fold diode clamps drawn as one two-finger device

The first run of the layout script for the folded CMFB stopped at the clamps MCH and MCW, drawn as
one nfet_01v8 of two 0.5/0.15 fingers with a shared source. The script's size check reported that
the generator drew another size than expected: 1.25 x 1.38 um against 1.24 x 1.07 um.

Cause: for gates this short the kit's generator puts the poly contacts of neighbouring fingers on
opposite sides, whatever topc and botc say, and spaces the fingers 0.48 um apart. The same happens at
L = 0.2 um. The script draws every gate contact on one side, so that drains and sources leave by the
other, and its wiring would have run into the second row of contacts.

Fix: MCH and MCW are two single-finger devices, each with its own source stripe on the ring.
Multi-finger devices in the core keep L of 0.5 um or more.
