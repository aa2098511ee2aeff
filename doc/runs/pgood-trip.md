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
- The spread depends on the native's width: nfet_03v3_nvt 0.42/0.9 carries 1.0 nA, 116 nA and 850 nA
  at ss_cold, tt and ff_hot (850 times), 1/0.9 carries 38 nA, 615 nA and 2.4 uA (62 times). The
  wide native is far too strong for a settled current of 50 nA, but it can run a half that is
  switched off once another half, on picoamperes, agrees.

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
| pfet_g5v0d10v5 diode (1/0.5) over nfet_01v8 diode (1/1) at one 0.42/0.9 native's current (DC) | 1.30, 1.38, 1.39; at most 1.45 (ff, -40 C) | 150 mV, rising |
| pfet_g5v0d10v5 diode (1/0.5) over nfet_01v8_lvt diode (1/1) at one 1/0.9 native's current (DC) | 1.464, 1.466, 1.470; 1.464 to 1.470 at ss, tt and ff from -40 to 85 C | 6 mV |
| A of commit b26d9fb: two pfet diodes (hvt 150/0.25 over 1v8 150/0.25) on twelve native pairs (03v3 0.42/0.9), set only; B, two 1/1.5 pfet diodes on a 05v0 native at 13 nA, hold | 1.541, 1.528, 1.524 (bench) | 17 mV, but 1.698 V at ff, -40 C, and 330 us to answer slow and cold |
| built: A, a pfet_g5v0d10v5 diode (0.42/0.5) over a nfet_01v8 diode (0.42/1), two units each, on four 1/0.9 natives, compared by a mirror against native pairs, set only; B as before, hold | 1.508, 1.501, 1.482 (bench) | 26 mV; 1.478 to 1.522 V at ss, tt and ff from -40 to 85 C |

The DC rows compare the stack's current with one native's at 1 V of drain; the built detector
compares it with native pairs, which conduct less, and its thin nfet is the regular one.

## The built detector

`cells/pgood.sch`. A sets good: a thick-oxide pfet diode MA1 over a thin nfet diode MA2, two units of
each, on four 1/0.9 natives MZ; MC copies the stack's current onto wa against one native pair
(MDT/MDB), plus a second pair (MXT/MXB) while A reads below its trip, for A's own hysteresis. wa is
low whenever A is unpowered or below its trip, so A needs no alive signal and no delay capacitor; ab
= not wa. A runs on 39 nA slow and cold and up to 5 uA fast and hot, and is cut once B agrees:
within about 2 ms at ss_cold and tt, -40 C (scratch deck, 20 ms hold), 2 us after good at ff_hot on the 100 us ramp (scratch). B,
the latch and the vddd sense are those of commit b26d9fb, except: MN1 2/1 and MN2 1/1 (were 0.5/4),
so that s falls within 2 us slow and cold, and MVP two L=16 devices in series, so that the stronger
pull-down does not let more than 15 nA through MVP near the vddd trip fast and hot. MN2 at half
MN1's strength gives s enough feedback not to rest mid-rail on a vddd near its trip (with MN2 at
0.5/4 the tt step at 1.0 V read 494 nA through MI3).

Runs: `signoff sim signoff/bitco.toml pgood --corner C --out build/runs/f_pg_C` and `... pgood_vddd
--corner C --out build/runs/f_v_C` on this commit's netlist (schematic of pgood, bias and scnet; core
extracted, capacitance only), with `--at temp=-40` where marked.

| corner | trip_v | fall_v | hysteresis_mv | core_min_v | margin_mv | i_na | i_na at 85 C |
|---|---|---|---|---|---|---|---|
| tt | 1.501 | 1.351 | 150 | 1.648 | -148 | 2.6 | 16.9 |
| ss_cold | 1.508 | 1.446 | 63 | 1.513 | -5 | 38.8 (A still on) | 9.9 |
| ff_hot | 1.482 | 1.363 | 119 | 1.781 | -299 | 28.6 | 28.6 |

Start-up, vddd present: delay from vdda first reaching trip_v on the ramp to good's first rise
(`delay_1us_us`, `delay_100us_us`; negative when good rises first, from the ramp's coupling):

| corner | delay, 1 us ramp (us) | delay, 100 us ramp (us) | vdda at good's rise, 1 us and 100 us ramp (V) |
|---|---|---|---|
| tt | 0.03 | 0.14 | 1.546, 1.503 |
| ss_cold | 1.15 | -0.15 | 1.620, 1.506 |
| ff_hot | -0.04 | -0.74 | 1.396, 1.468 |

On the fast ramp fast and hot good rises at 1.40 V, 86 mV below the slow sweep's trip: the ramp
couples onto wa through MC faster than A's pull-down pairs discharge it. A ramp that stopped there
would leave good high until B's falling trip.

| corner | vddd_trip_v | vddd_fall_v | largest vdda current over the vddd steps (nA) |
|---|---|---|---|
| tt | 0.993 | 0.903 | 3.0, at 1.0 V |
| ss_cold | 1.256 | 0.399 | 37.8, at 0 V on the way down: A still on |
| ff_hot | 0.966 | 0.924 | 42.7, at 1.0 V, settled |

vddd sense speed, scratch deck (the pgood_vddd bench plus a detector whose vddd rises 0 V to {vddd}
over 1 us, 190 us after vdda has settled; schematic): good rises 1.99, 0.27 and 0.16 us after vddd
passes the bench's vddd trip at ss_cold, tt and ff_hot. vddd_fall_v slow and cold is low because u
follows a falling vddd only on MVU's picoamperes.

Power-down, `signoff sim signoff/bitco.toml pd --corner ff_hot --at temp=85 --at vddd=0` (run
f_pd_vddd0): i_vdda 0.181 uA (pd_vddd_off); `... pd --corner ff_hot --at temp=85` (run f_pd):
i_total 0.218 uA (pd_total).

The margin row is met at no corner: at ss_cold the trip now sits 5 mV under the core's 1.513 V. The
trip can go no higher there without passing 1.55 V off the corners: every change that lifted ss_cold
lifted ss at 85 C more (three pairs against two: 1.545 V ss_cold, 1.593 V ss 85 C; scratch). It
stands in signoff/pending.

## Off the corners

`signoff sim signoff/bitco.toml pgood --corner C --at temp=T` (runs f_pg_ffm40, f_pg_ttm40, and the
85 C part of f_pg_ss and f_pg_tt):

| process, temperature | trip_v | fall_v | i_na |
|---|---|---|---|
| ff, -40 C | 1.478 | 1.288 | 0.2 |
| tt, -40 C | 1.496 | 1.144 | 181 (A still on; the row, run here at -40 C, reads it as missed) |
| tt, 85 C | 1.503 | 1.329 | 16.9 |
| ss, 85 C | 1.522 | 1.293 | 9.9 |

The trip of commit b26d9fb was flat along the corners' diagonal only (1.698 V at ff, -40 C, 1.628 V at
tt, -40 C); this one lies between 1.478 and 1.522 V at all seven cases. Cold, B's falling trip is low
(1.14 to 1.29 V), so the hysteresis grows to 190 to 350 mV there.

## Scratch DC stacks

Scratch decks (schematic, not kept): the vdda at which a two-diode stack carries the current of one
nfet_03v3_nvt at zero gate drive and 1 V of drain, at ss, tt and ff from -40 to 85 C. Stack devices
W/L in um.

| stack, native | ss -40, 27, 85 C | tt -40, 27, 85 C | ff -40, 27, 85 C |
|---|---|---|---|
| pfet_01v8 1/0.5 + nfet_01v8 1/1, 0.42/0.9 | 1.268, 1.292, 1.280 | 1.428, 1.418, 1.386 | 1.548, 1.512, 1.470 |
| pfet_01v8 1/0.5 + nfet_01v8_lvt 1/1, 0.42/0.9 | 1.182, 1.204, 1.194 | 1.334, 1.322, 1.290 | 1.442, 1.408, 1.366 |
| pfet_g5v0d10v5 1/0.5 + nfet_01v8 1/1, 0.42/0.9 | 1.302, 1.310, 1.298 | 1.392, 1.380, 1.354 | 1.454, 1.428, 1.394 |
| pfet_g5v0d10v5 1/0.5 + nfet_01v8_lvt 1/1, 0.42/0.9 | 1.218, 1.224, 1.210 | 1.298, 1.284, 1.258 | 1.348, 1.322, 1.292 |
| pfet_g5v0d10v5 1/0.5 + nfet_01v8_lvt 1/1, 1/0.9 | 1.464, 1.466, 1.464 | 1.466, 1.466, 1.466 | 1.466, 1.468, 1.470 |
| pfet_g5v0d10v5 1/0.5 + nfet_01v8 1/1, 1/0.9 | 1.560, 1.562, 1.558 | 1.572, 1.568, 1.566 | 1.578, 1.576, 1.578 |
| pfet_01v8 1/0.5 + nfet_01v8_lvt 1/1, 1/0.9 | 1.464, 1.462, 1.450 | 1.514, 1.506, 1.494 | 1.560, 1.548, 1.538 |

On the narrow native every stack rises from ss to ff, because the native's current moves more than
the stack's thresholds. On the 1/0.9 native the thick-oxide stacks hold within 20 mV.
