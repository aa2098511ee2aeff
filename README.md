# Bitco

Bitco is a fully differential telescopic cascode OTA on SKY130 for the duty-cycled switched-capacitor
front end of a sensor-interface chip. It wakes from power-down and settles a 0.4 V differential step
to 0.1% within 100 ns, from 1.62 to 1.98 V and -40 to 85 C, with 0.9 V input and output common mode
and 2 pF on each output. The IP carries its own 1 pF input and feedback capacitors, a StrongARM latch
on its outputs and a small SystemVerilog controller, so it can test its own wake-up and step response
and report the result on a serial port.

The input pair is nfet_01v8_lvt with NMOS cascodes and a PMOS cascode load. An adaptive cascode bias
sets the NMOS cascode gate from a diode-connected device (M10) that stands on the pair's common source,
so that V_GS10 = V_GS3 + V_DSAT1 + 50 mV and the pair stays saturated as its common source moves with
supply and corner. The load is split into a fixed share, set from a replica of the stack in the bias
generator, and a share steered by the continuous-time CMFB. Two native nfet_05v0_nvt pairs compare
each output with vcm. Their output and vcm halves fold under matched sources, and the vcm fold is
mirrored into the output fold, so that the errors of the sense tails and of the replica cancel. The
difference drives the steered share with a current gain of 4.5. A one-shot in the bias generator
charges the bias nodes hard for 26 to 42 ns after power-down is released, with no static current.

vdda and vddd are separate supplies, each from 1.62 to 1.98 V in either order of size and of ramp.
The controls cross into vdda through level shifters with no static current, and a self-biased
detector (`pgood`) holds the analog in power-down with Cf shorted, and the controller in reset, until
vdda is above its trip of about 1.5 V at the tt, ss and ff corners and vddd is present; with vddd up
first, pgood can read high until vdda is high enough to power the detector, so the controller can
leave reset early and is reset again as vdda rises, dropping a self-test asked for meanwhile. At the
sf corner the trip lies above the 1.62 V minimum supply, so a part there stays in power-down at the
lowest supply and draws more than the 1 uA power-down limit at 85 C. In power-down the controller's
clock stops at its input in a static gate.

The core (`ota`) is drawn by one Magic script and simulated as Magic extracts it, with capacitance
only. The bias generator, the capacitor network and the latch are simulated as schematics. A
Verilog-A model of the amplifier, fitted at each corner on those transistors, runs the records too
long for transistors, and the controller is placed and routed by the kit's stock OpenROAD flow.

## Block diagram

```
              vbn_tail, vbp_load, vbp_cas
 iref --> [ bias ] ------------------------+
          [      ] <-- pd_a                v
                                   +---------------+  outp, outn   +-------+
 vcm ----------------------------->| ota           |------+------->| latch |--- cmp ---+
                                   | pair, M10,    |      |        +-------+           |
                  ginp, ginn       | cascodes,     |      |          ^ clk, cmp_en     |
 vinp, vinn --> [ scnet      ] --->| load, CMFB    |      |          |                 v
 vrefp, vrefn-> [ Cin, Cf,   ] <---+---------------+------+     +---------------------------+
 vcm ---------> [ select,    ] <-- pd_a, rst_cf_a, sel_a        | bitco_ctrl (SystemVerilog)|--> st_sdo
                [ Cf reset   ]          ^                       | clk 100 MHz, static gate  |--> st_frame
                                 +------+-------+  pd, rst_cf,  +---------------------------+
          vdda, vddd --> [pgood]-| lshift x4    |<-- sel -----------|      ^ pgood
                         [     ]-| vddd to vdda |                          |
                             |   +--------------+                          |
                             +--> [ lshift, vdda to vddd ] ----------------+
```

| block | view | file |
|---|---|---|
| `ota` | xschem leaf: pair, cascodes, M10 and its feed, load, tail, CMFB, power-down clamps | cells/ota.sch |
| `ota` layout | Magic script: common-centroid pair with dummies and guard ring, every wire drawn | layout/ota.tcl |
| `bias` | xschem leaf: switched reference, mirrors, load replica, cascode gate, clamps | cells/bias.sch |
| `scnet` | xschem leaf: Cin and Cf (sky130_fd_pr__cap_mim_m3_1, 1 pF a side), input select, Cf reset | cells/scnet.sch |
| `latch` | xschem leaf: StrongARM with SR latch on vddd, clock gated by cmp_en | cells/latch.sch |
| `lshift` | xschem leaf: level shifter between vddd and vdda with a hold input, no static current, five in the top | cells/lshift.sch |
| `pgood` | xschem leaf: vdda-good detector, self-biased by native devices, with a vddd sense and hysteresis | cells/pgood.sch |
| `bitco_amp`, `bitco` | SPICE tops, with estimated wire loads where nothing is drawn | spice/ |
| `bitco_ctrl` | SystemVerilog controller, run in ngspice through d_cosim with Icarus | rtl/bitco_ctrl.sv |
| `bitco_clock_gate` | the controller's static clock gate, mapped to sky130_fd_sc_hd__and2_1 in synthesis | rtl/bitco_clock_gate.sv |
| `bitco_ctrl` netlist | Yosys onto the kit's typical cells, written as SPICE for the power-down bench | flow/synth.tcl, flow/spice_netlist.py |
| `bitco_ctrl` layout | the kit's stock OpenROAD flow at 100 MHz, slow and fast corners | flow/run.sh, flow/config.mk, flow/constraint.sdc |
| `bitco_ota` | Verilog-A model of `ota` with its bias and CMFB, fitted at each corner | model/bitco_ota.va, measure/model.py |

The six schematics are the source of the leaves. They are edited in xschem or by hand, and each
device carries the reason for its size in a text beside it. `make netlist` writes them out as SPICE
under build/netlist/. Sizes come from the kit probes of `python3 sizing/size_ota.py`.

## Results

<!-- results: typed out by python3 -m measure.table from a run's values.csv -->
Figures from `.ci/run` on a clean clone of commit 377ee53 (2026-12-26, 33 min 28 s).

| row | limit | unit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|
| dc_gain | at least 56 | dB | 65.8 | 65.6 | 62.8 | core extracted | met where run |
| phase_margin | at least 60 | deg | 86.3 | 92.5 | 86 | core extracted | met where run |
| settling | at most 100 | ns | 32.2 | 30.2 | 34.4 | core extracted | met where run |
| wakeup | at most 300 | ns | 68.1 | 64.8 | 96.3 | core extracted | met where run |
| pd_current | at most 1 | uA | 0.0243 | 0.0114 | 0.0845 | core extracted | met where run |
| offset | at most 3 | mV | 1.13 | not run | not run | core extracted | met where run |
| supply_current | at most 560 | uA | 281 | not run | not run | core extracted | met where run |
| function_typical | at most 0.1 | % | 1.22e-05 | not run | not run | core extracted | met where run |
| function | at most 0.1 | % | 1.22e-05 | 8.96e-06 | 1.54e-05 | core extracted | met where run |
| selftest | at least 1 |  | 1 | 1 | 1 | core extracted | met where run |
| cm_phase_margin | at least 60 | deg | 71.3 | 73.4 | 69.6 | core extracted | met where run |
| startup | at most 10 | mV | 2.19 | 1.01 | 3.08 | core extracted | met where run |
| model_settling | at most 15 | % | 0.791 | 0.242 | 0.863 | model against core extracted | met where run |
| model_wakeups | at most 0 |  | 0 | 0 | 0 | model | met where run |
| logic_bench | at most 0 |  | 0 | not run | not run | controller RTL around the model | met where run |
| logic_reset | at most 0 |  | 0 | not run | not run | controller RTL | met where run |
| flow_setup | at least 0 | ns | 0.342 | not run | not run | routed controller | met where run |
| flow_hold | at least 0 | ns | 0.101 | not run | not run | routed controller | met where run |
| flow_violations | at most 0 |  | 0 | not run | not run | routed controller | met where run |
| ugf | at least 80 | MHz | 91.5 | 102 | 84.8 | core extracted | met where run (stretch) |
| selftest_timing | at most 1 | clock periods | 0.371 | 0.311 | 0.387 | core extracted | met where run (stretch) |
| pd_total | at most 1 | uA | 0.0239 | 0.0171 | 0.113 | core extracted | met where run |
| pd_total_vddd_low | at most 1 | uA | 0.0292 | not run | 0.0937 | core extracted | met where run |
| pd_total_vddd_high | at most 1 | uA | 0.0226 | 0.0148 | not run | core extracted | met where run |
| pd_vddd_off | at most 1 | uA | 0.0194 | 0.0086 | 0.0753 | core extracted | met where run |
| selftest_vddd_high | at least 1 |  | not run | 1 | not run | core extracted | met where run |
| selftest_vddd_low | at least 1 |  | not run | not run | 1 | core extracted | met where run |
| startup_vddd_last | at most 10 | mV | 1.9 | 1.03 | 2.75 | core extracted | met where run |
| startup_wake_hold | at least 245 | ns | 250 | 250 | 250 | core extracted | met where run |
| vddd_last_wake_hold | at least 245 | ns | 250 | 250 | 250 | core extracted | met where run |
| pgood_startup | at least 1 |  | 1 | 1 | 1 | core extracted | met where run |
| mission_sample | at most 1 | % | 0.123 | 0.145 | 0.17 | core extracted | met where run |
| vocm_mismatch | at most 15 | mV | 8.83 | not run | not run | core extracted | met where run |
| lshift_delay_up | at most 1 | ns | not run | 0.41 | not run | core extracted | met where run |
| lshift_delay_down | at most 1 | ns | not run | 0.582 | not run | core extracted | met where run |
| pgood_trip | at most 1.55 | V | 1.5 | 1.51 | 1.48 | core extracted | met where run |
| pgood_margin | at least 0 | mV | -148 | -6.7 | -299 | core extracted | missed at tt, ss_cold, ff_hot |
| pgood_hysteresis | at least 30 | mV | 150 | 61.6 | 119 | core extracted | met where run |
| pgood_current | at most 50 | nA | 16.9 | 9.9 | 28.6 | core extracted | met where run |
| ota dc_gain | at least 56 | dB | 65.8 | 65.6 | 62.5 | core extracted | met where run |
<!-- end of results -->

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives each row's min, typ and max with the pins, modes, self-test, model parameters and curves; `make datasheet` types it out from the same run folders.

Rows under `ota` are the core alone (signoff/ota.toml, kind analog); the others are the whole IP
(signoff/bitco.toml). The netlist column says what each bench's runs simulated, read from the cells
that signoff wrote beside them: "core extracted" is the core as Magic extracts it, with capacitance
only, and the bias generator, the capacitor network, the latch, the level shifters and the supply
detector as schematics. The sign-off runs
the mismatch rows (offset, vocm_mismatch) with 30 samples at tt only. Longer records are in
doc/runs/: the crossings of the specification's ranges (core extracted; the margins bench on the
schematic, since it probes devices), run before the supply detector existed, which now keeps the IP
in power-down at sf_hot_low_supply, so that it neither wakes nor settles there and draws more than
1 uA; 200 offset samples on the schematic; and the DC gain of 30
mismatch samples with the core extracted at ff_hot and at the two hot, low-supply crossings
(sf_hot_low_supply and ff_hot_low_supply). The model rows compare the model with the transistors (model_settling)
and run the model alone (model_wakeups); the logic rows run the controller's RTL around the model,
and the flow rows the routed controller at the kit's slow and fast cell corners. pd_total includes
the synthesised controller as kit transistors with the clock running into the IP; the controller stops
the clock at its input, so vddd carries 0.03 uA at ff_hot, 85 C. The pgood_margin row is not met and
stands in signoff/pending: the core's output common mode moves by more than 1 mV with vdda inside the
supply range, so no trip at or below 1.55 V lies above the point from which it stays within 1 mV
(doc/runs/pgood-window.md, doc/runs/pgood-trip.md). That run of `.ci/run` took 33 min 28 s, over the
30-minute aim; the start-up ramps with the clock running, the power-down runs with the synthesised
controller and the system runs take most of it.

![The drawn core](doc/img/layout.png)

![Two self-tests and a mission wake-up at tt](doc/img/selftest.png)

![Settling of the test step at tt](doc/img/settling.png)

![Differential loop gain at beta 0.5, tt](doc/img/loop.png)

The plots come from `signoff sim signoff/bitco.toml BENCH --corner tt` with the core as Magic extracts it and the other blocks as schematics (`make plots`, 2026-12-26).

## Running

Two commands cover normal use:

| command | what it does |
|---|---|
| `make selftest` | the main job: the whole circuit with its controller at typical, two self-tests and a mission wake-up; prints the count, the pass bit and the error at 100 ns (`system tt: pass=..., count=..., error_pct=...`) |
| `make test` | the project's tests (measurement code, controller in co-simulation) |

`make` builds the netlists, the drawn core (build/layout/), the model and the controller, in Icarus and as a SPICE
netlist of kit cells (build/synth/), `make flow` places and routes the controller (build/flow/), `make layout-png`
redraws the picture of the core, `make logic` runs the controller's Icarus benches,
`make signoff` runs the whole sign-off, `make plots` redraws the figures in doc/img, and `make datasheet`
types out doc/datasheet.md from the sign-off's run folders. `make model` compiles the Verilog-A model;
its fit and runs are the sign-off's command bench `model`. Longer sweeps
are `make crossings`, `make offset200` and `make dcgain30`; they write their results, failures included,
to doc/runs/.
`.ci/run` installs what it needs, builds everything, runs `make test` and `signoff run` on each
configuration in signoff/, and prints signoff/pending.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice with its
Icarus co-simulation library, OpenVAF, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow
scripts under `$FLOW_HOME` (default /opt/orfs/flow) and the SKY130 kit under `$PDK_ROOT`. Python
packages are in requirements.txt.

`signoff run signoff/bitco.toml` ends with one line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list (signoff/pending), which holds every row,
cell and planted fault that is not built or not met yet, each with its reason.

## Model

model/bitco_ota.va is the Verilog-A model of the amplifier with its bias and CMFB, compiled by
OpenVAF (`make model`). Each side's output current is the differential transconductance gm/2 times
the input, limited by tanh to islew, the half tail current. The output conductance gm/a0 sets the
DC gain; past `swing` from vcm it grows by e every `soft` volts. The input, with the offset vos,
passes through the second pole fp2, and cin and cout are the inputs' and outputs' own capacitance. A common-mode conductance
holds the outputs at vcm. Power-down clamps both outputs to vcm; on release a wake state builds up
with the first-order time constant tau_wake and scales the transconductance and the slew current.

The command bench `model` (measure/model.py, decks in benches/model/) fits the model at each corner
on the transistor blocks that sign-off hands it, the core as extracted:

| parameter | taken from |
|---|---|
| a0, gm, cout | open-loop AC with 2 pF and then 4 pF on each output: the gain at 10 Hz and the two unity-gain frequencies |
| fp2 | the phase at unity gain with 2 pF, beyond the dominant pole's 90 deg |
| cin | the gates' admittance at 1 MHz |
| islew | a 0.5 V differential step at the gates: the output's slope between 20% and 60% of its excursion, times each side's capacitance |
| swing, soft | the DC transfer: the output excursion where the gain has fallen to a half and to a quarter of a0 |
| vos | the DC transfer: the gate voltage at zero output (the corner runs have no mismatch, so it is near zero) |
| tau_wake | the supply current after release from power-down: the time it takes to stay within 1%, over ln 100 |

It writes the parameters beside the run (bitco_ota.params), runs the settle bench's own deck
(benches/settle.sp) twice, once as it is and once with `bitco_amp` standing on the model, and prints
settle_error_pct, the difference of their 0.1% settling times. It then runs the model in a gain-of-two
switched-capacitor stage (2 pF in and 1 pF feedback per side, the kit's MIM capacitors and native
switches) through 1000 wake-ups of 1.3 us: 300 ns of wake with the input sampled, the step, and the
output 100 ns after it compared with its settled value. The input of each cycle comes from a seeded
PWL, 0.05 to 0.2 V differential of either sign. missed_wakeups counts the cycles not within 0.1% of
the settled output.

## Controller

| port | direction | use |
|---|---|---|
| clk | in | 100 MHz; stopped at the controller's input in power-down with no self-test asked for |
| rst_n | in | asynchronous reset; pd and rst_cf are high while it is low |
| pgood | in | from the IP's supply detector; while it is low the controller is reset as by rst_n |
| pd_req, rst_req, sel_req[1:0] | in | mission power-down, Cf reset and input select, passed through outside the self-test |
| st_start | in | starts a self-test; its rise is held until the test starts, so a short pulse is enough |
| cmp | in | latch decision |
| pd, rst_cf, sel[1:0], cmp_en | out | to the analog blocks through kit buffers on vddd |
| st_sdo, st_frame | out | serial report: count[7:0] MSB first, then pass, while st_frame is high |

A self-test wakes the amplifier for 30 clocks in unity feedback, presets the output to +0.2 V
differential for 10 clocks, and then steps the input so that the output moves to -0.2 V. cmp_en rises
three clocks before the step and falls at the flip. The count is the number of clocks from the step to
the first sample that reads cmp low, and pass is set when cmp read high at the step and the count lies
from 1 to 4. The step state is held for 50 clocks, so the settled output can be measured, and the
report is shifted out in the last 9 of them. After every fall of pd and after reset, rst_cf stays
high for 25 clocks; sel may move one clock after rst_cf falls.

The command bench `logic` (measure/logic.py, benches/logic.sp) runs the controller in d_cosim
around the model, with the capacitor network and the latch on transistors, through two self-tests
and a mission wake-up, on four model settings kept in tests/cases/model/: a typical amplifier (pass),
a slow one (count past 4), one with 0.5 V of offset that never crosses zero (count 255) and one with
no useful transconductance (low before the step, count 0). It computes each report from the model
output's own zero crossing in the same run and counts every wrong count, pass bit or frame as a
failure. It also runs two Icarus tests: the reset test tb/reset_tb.sv, and the controller's
self-checking test tb/bitco_ctrl_tb.sv, whose failures it adds to its count. In power-down with no self-test asked
for, the controller's clock stops in a static gate (a kit AND gate), whose enable opens at any phase of
clk when pd_req falls or st_start rises. The controller sits in reset while the gate is closed and
leaves it through a two-flop synchroniser on the gated clock, so that a short first pulse reaches no
state flop; tb/bitco_ctrl_tb.sv moves pd_req and st_start through sixteen phases of clk. The flow
bench prints the
worst setup and hold slack of the routed controller at slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V) cells with a 5% derate, each corner timed alone, and its routing, DRC and antenna
violations.

## Documents

- doc/datasheet.md: the datasheet, typed out from the sign-off run by `make datasheet`.
- doc/design_review.rst: the faults found in the plan and what covers each.
- doc/failures/: one note for each design failure found so far, with its cause and fix.
- doc/runs/: the records of the longer sweeps, with their commands and dates.
