# The vdda-good detector: topologies tried and the trips they gave

The rows ask for a rising trip of at most 1.55 V at every corner, above the core's lowest working
vdda (doc/runs/pgood-window.md) and as high as the bound allows, 30 mV of hysteresis and 50 nA at
85 C, self-biased. Two facts of the kit set what can be built:

- No self-biased current in the nanoampere range comes out of the kit without millimetre-long devices
  or tens of megohms of poly: every usable source of such a current is a device at fixed gate drive,
  whose current goes as exp(-V_T / n U_T). A native nfet at zero gate drive, the least steep of them,
  spans 640 to 3500 times from ss_cold to ff_hot (for example nfet_05v0_nvt 1/4: 15 pA, 1.2 nA,
  13 nA at ss_cold, tt, ff_hot).
- With 50 nA at ff_hot that leaves tens of picoamperes slow and cold, where the 1 ms sweep moves
  1.62 mV/us and couples through the gates of any large device.

## Topologies tried

Scratch decks on the kit's models, schematic, not kept; the final design's figures are from the
committed benches below. Rising trip at ss_cold, tt, ff_hot.

| topology | trip (V) | spread |
|---|---|---|
| threshold stack, pfet_01v8 + nfet_01v8 diodes (0.5/8) at a fixed 10 nA (sum of single-device V_GS) | 1.66, 1.47, 1.28 | 375 mV |
| load-tracking: pfet_01v8 at the load's density, 0.5/8 at 30 to 100 nA, alone | 1.12 to 1.22, 1.02 to 1.13, 0.91 to 1.03 | 185 to 207 mV, plus the detection's own threshold |
| pfet + nfet diodes fed by a native (03v3, 0.42/0.9; sum of single-device V_GS) | 1.46, 1.55, 1.56 | 100 mV, rising: the native overcompensates a two-type stack |
| one pfet diode fed by a native, detected by a thin nfet (pfets 20 to 80 wide) | 1.16 to 1.39, 1.26 to 1.53, 1.29 to 1.62 | 116 to 262 mV, rising |
| two pfet diodes on a native sink, detected by the stack's own mirrored current (05v0 native 1/4, pfets 6/6) | 1.520, 1.518, 1.516 (DC) | 4 mV, but picoamperes slow and cold: the detection lags and the ramp's coupling trips it |
| constant current plus a PTAT voltage (a MOS V_T extrapolated to 0 K) | not built | needs a constant nanoampere current, which the kit gives only at microamperes or with 0.1 to 1 mm of channel |
| pfet_g5v0d10v5 diode (1/0.5) over nfet_01v8 diode (1/1) at one native's current (DC) | 1.30, 1.38, 1.39; at most 1.45 (ff, -40 C) | not built; see "Speed" below |
| built: A, two pfet diodes (hvt 150/0.25 over 1v8 150/0.25) on twelve native pairs (03v3), set only; B, two 1/1.5 pfet diodes on a 05v0 native at 13 nA, hold | 1.541, 1.528, 1.524 (bench) | 17 mV |

## The built detector

`cells/pgood.sch`. A sets good: its stack runs at the native pairs' current, 1.5 nA slow and cold and
about 1 uA fast and hot, so it is fast enough at every corner, and it is switched off once B agrees.
B holds good on 13 + 7 nA fast and hot and sets the falling trip; slow and cold it answers in
milliseconds, and A then stays on (2 nA). vddd only drives gates (MVF, MVP).

Runs: `signoff sim signoff/bitco.toml pgood --corner C` and `... pgood_vddd --corner C` on commit
aea8731, with `--at temp=85` and `--at temp=-40` where marked. Core extracted
(capacitance only), bias, scnet and pgood as schematics.

| corner | trip_v | fall_v | hysteresis_mv | core_min_v | margin_mv | i_na | i_na at 85 C |
|---|---|---|---|---|---|---|---|
| tt | 1.528 | 1.351 | 178 | 1.647 | -119 | 2.7 | 17.1 |
| ss_cold | 1.541 | 1.394 | 148 | 1.514 | +28 | 2.3 | 10.2 |
| ff_hot | 1.524 | 1.365 | 159 | 1.781 | -257 | 28.9 | 28.9 |

| corner | vddd_trip_v | vddd_fall_v | largest vdda current over the vddd steps (nA) |
|---|---|---|---|
| tt | 1.149 | 1.018 | 2.8, at 1.1 V |
| ss_cold | 1.372 | 0.536 | 13.5, at 1.3 V: good still switching at the end of the step |
| ff_hot | 1.144 | 1.088 | 38.9, at 1.1 V, settled |
| tt, 85 C | 1.100 | 1.018 | 17.7 |
| ss, 85 C | 1.081 | 0.966 | 10.2 |

Start-up (vddd present): good first rises 2.4 and 85 us (tt), 333 and 351 us (ss_cold), 0.8 and
76 us (ff_hot) after the start of a 1 us and a 100 us vdda ramp, each time once and at 1.51 V of
vdda or above. On the fast ramp the ramp's coupling onto za sets good up to 40 mV below the trip of
the slow sweep (ff_hot: 1.51 V); a ramp that stopped there would leave good high, inside the
hysteresis.

The margin row is met only at ss_cold: the core's outputs keep moving by more than 1 mV with vdda
inside the supply range (doc/runs/pgood-window.md), so their 1 mV point lies above 1.55 V at tt and
ff_hot. It stands in signoff/pending.

## Off the corners

The trip is flat along the corners' diagonal because two shifts cancel there, not because either is
small: at a fixed process the trip falls with temperature (tt: 1.628, 1.528, 1.448 V at -40, 27, 85 C,
about -1.4 mV/K), and at a fixed temperature it rises from ss to ff by about 160 mV, the native's
threshold moving more than the pfets'. Off the diagonal the two add:

| process, temperature | trip_v | fall_v | i_na |
|---|---|---|---|
| ff, -40 C | 1.698 | 1.288 | 0.4 |
| tt, -40 C | 1.628 | 1.144 | 32.7 (A still on) |
| tt, 85 C | 1.448 | 1.329 | 17.1 |
| ss, 85 C | 1.356 | 1.293 | 10.2 |

A fast part at -40 C, or a typical one, therefore does not read good at 1.62 V. No locked corner runs
these cases. The vddd sense moves less (1.08 to 1.37 V, and 1.28 V at ff, -40 C). At ff, -40 C its
current figure reads 1.82 uA on the 1.0 V step down: s crosses the middle slowly on B's picoamperes
and the inverter on it conducts for some tens of microseconds; the steps before and after read 0.3 to
0.8 nA.

## Speed

The pgood bench now prints, for each start-up ramp, `delay_1us_us` and `delay_100us_us`: the time from
the ramp's vdda first reaching the bench's own rising trip (trip_v) to good's first rise; negative if
good rises before. Runs: `signoff sim signoff/bitco.toml pgood --corner C --out build/runs/pg2_C` on
the detector of commit b26d9fb (schematic of pgood; core extracted, capacitance only).

| corner | delay, 1 us ramp (us) | delay, 100 us ramp (us) |
|---|---|---|
| tt | 1.53 | -0.25 |
| ss_cold | 331.8 | 255.7 |
| ff_hot | -0.01 | -0.71 |

A negative delay is good rising before vdda reaches the slow sweep's trip (the ramp's coupling, above).
The requirement is good within 2 us of the trip, at all three corners: ss_cold misses it by two orders
of magnitude (doc/failures/pgood-slow-start.md). The detector is unchanged.

Scratch DC runs toward a faster A (schematic, not kept): a two-diode stack is compared against the
current of one nfet_03v3_nvt 0.42/0.9 at zero gate drive (1.0, 116 and 850 nA at ss_cold, tt and
ff_hot). The trip is the vdda at which the stack carries that current, at ss, tt and ff from -40 to
85 C:

| stack | ss -40, 27, 85 C | tt -40, 27, 85 C | ff -40, 27, 85 C |
|---|---|---|---|
| pfet_01v8 1/0.5 + nfet_01v8 1/1 | 1.268, 1.292, 1.280 | 1.428, 1.418, 1.386 | 1.548, 1.512, 1.470 |
| pfet_01v8 1/0.5 + nfet_01v8_lvt 1/1 | 1.182, 1.204, 1.194 | 1.334, 1.322, 1.290 | 1.442, 1.408, 1.366 |
| pfet_01v8_hvt 1/0.5 + nfet_01v8_lvt 1/1 | 1.292, 1.306, 1.294 | 1.418, 1.404, 1.374 | 1.508, 1.474, 1.436 |
| pfet_g5v0d10v5 1/0.5 alone | 0.832, 0.810, 0.778 | 0.864, 0.830, 0.794 | 0.878, 0.838, 0.800 |
| pfet_g5v0d10v5 1/0.5 + nfet_01v8_lvt 1/1 | 1.218, 1.224, 1.210 | 1.298, 1.284, 1.258 | 1.348, 1.322, 1.292 |
| pfet_g5v0d10v5 1/0.5 + nfet_01v8 1/1 | 1.302, 1.310, 1.298 | 1.392, 1.380, 1.354 | 1.454, 1.428, 1.394 |
| pfet_g5v0d10v5 1/1 + nfet_01v8 1/1 | 1.404, 1.418, 1.412 | 1.514, 1.508, 1.494 | 1.596, 1.580, 1.566 |

Every native-fed stack rises from ss to ff, because the native's current moves more than the stack's
thresholds; the highest trip is at ff, -40 C, not at ss_cold. The thick-oxide pfet diode moves least
(100 mV over all nine cases) and carries the native's current on a few femtofarads, against the present
stack's 1.5 nA on about 0.3 pF a device. Raising the stack's current sixteen-fold at these widths
pushes the hot corners into moderate inversion (pfet_g5v0d10v5 + nfet_01v8_lvt: 1.404 V ss_cold, 1.628
V ff, -40 C, above 1.8 V tt, 85 C), so speed must come from small devices at one native's density, not
from more current in the same devices.
