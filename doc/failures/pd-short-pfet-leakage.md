# Short pfets leaked the analog's power-down current

In power-down at ff_hot and 85 C the analog drew 0.159 uA from vdda, against its budget line of
0.12 uA. Almost all of it went through three pfet_01v8 of W 1 and L 0.15 that are off in power-down
with the whole supply across them: the pd inverters MPI of bias and ota (pdb held low by MNI) and the
kick inverter MGIP of bias (kick held low by MGIN).

The paths were split in a copy of the pd bench outside the project: each device's vdda terminals
reached vdda through a 0 V source of their own, and an operating point with the bench's controls gave
the same vdda current as the bench to 0.1%. Extracted core, bias, scnet and latch as schematics, 85 C
(tt and ss are the tt and ss_cold corners at 85 C), vddd equal to vdda; currents in nA:

| path, from vdda | ff_hot before | ff_hot after | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|---|
| ota MPI, to pdb, MNI, vss | 52.3 | 52.3 | 6.28 | 6.28 | 0.863 | 0.863 |
| bias MPI, to pdb, MNI, vss | 52.2 | 0.004 | 6.28 | 0.003 | 0.863 | 0.003 |
| bias MGIP, to kick, MGIN, vss | 52.2 | 0.074 | 6.28 | 0.006 | 0.863 | 0.003 |
| ota MCL3, to vcasn, M10, the common source, the tail and pair junctions | 0.363 | 0.363 | 0.254 | 0.254 | 0.186 | 0.186 |
| scnet logic, 23 kit cells | 1.57 | 1.57 | 0.223 | 0.223 | 0.114 | 0.114 |
| everything else | 0.378 | 0.378 | 0.276 | 0.276 | 0.224 | 0.224 |
| total | 159.1 | 54.7 | 19.6 | 7.04 | 3.11 | 1.39 |

Of the MCL3 path at ff_hot, 0.05 nA crosses the lvt pair towards the outputs and the output clamps
into vcm; the rest leaves through the tail M9 and the junctions of the common source.

Kit probe, one device of W 1 with V_SG 0 and 1.98 V across it at ff and 85 C: pfet_01v8 leaks 52 nA
at L 0.15, 2.5 nA at 0.18, 2.6 pA at 0.25 and 0.1 pA at 0.35; pfet_01v8_hvt leaks 66 pA at 0.15.

Cause: the clamp rule counts devices with zero gate drive, but the kit's regular pfet at its minimum
length is not off at zero drive when fast and hot.

Fix: MPI of bias is 2.5/0.35, which drives pdb with 78 uA at ss, 1.62 V and -40 C, as 1/0.15 did
with 76 uA. MGIP is a pfet_01v8_hvt of 1/0.15. A pfet_01v8 of 2.5/0.35 there made the kick about
1 ns longer, and vcasn took 10 ns longer to settle after it, which slowed the wake by 2.3 ns at
ss_cold. The analog is now at 0.0546 uA at ff_hot, 85 C
(`signoff sim signoff/bitco.toml pd --corner ff_hot --at temp=85`, extracted core).

The MPI of ota is left at 1/0.15, because changing it means redrawing the core, which the budget
does not call for. The same change there would take the analog to 2.35 nA at ff_hot, 0.74 nA at tt
and 0.52 nA at ss, all at 85 C (the same bench copy, core as schematic). With vddd at 1.62 V
against 1.98 V (design review, D1), the ota's MPI still draws 3.3 uA of the 3.59 uA, down from
6.91 uA.
