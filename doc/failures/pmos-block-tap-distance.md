# PMOS block too far from its n-taps

The first drawn core had one n-tap ring round the whole PMOS block: the two cascode rows and the load
row, 33.6 um between the ring's lower and upper sides. `signoff run signoff/ota.toml --only drc`
failed Magic's LU.3 seven times ('P-diff distance to N-tap must be < 15.0um') along the middle of the
upper cascode row, about 16.8 um from the ring on either side. The kit's KLayout deck passed.

Cause: the ring alone leaves the middle of a block more than 30 um across without a tap within 15 um.

Fix: an n-tap row across the block between the two cascode rows, drawn as a second ring that shares
its sides with the first. The upper cascode row, the load row and the upper ring side moved up 0.75 um.
Magic's full rules and the KLayout deck then passed.
