# The first detector tripped above 1.62 V at ff, -40 C

The first `pgood` (commit b26d9fb) held its rising trip at 1.524 to 1.541 V at the three locked
corners, but off them (`signoff sim signoff/bitco.toml pgood --corner C --at temp=T`, schematic) it
read 1.698 V at ff, -40 C and 1.628 V at tt, -40 C. A part there would never read good at the
specification's lowest supply of 1.62 V.

Cause: the trip was flat only along the three corners, where the process shift and the temperature
shift cancel. At a fixed process it fell about 1.4 mV/K, and from ss to ff it rose about 160 mV.

Fix: the set half was rebuilt on a thick-oxide pfet diode over an nfet diode at the current of wide
natives, whose spread cancels the stack's at each process as well. Its rising trip now lies from
1.478 to 1.522 V at ff, tt and ss from -40 to 85 C (doc/runs/pgood-trip.md).
