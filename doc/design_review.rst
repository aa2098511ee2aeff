Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through the plan by hand and reported only faults that they could show. The first round
gave R1 to R8. A second reading of the plan gave S1 to S4. A review of the first circuit gave
C1 to C4. Once every row of the specification was met on the extracted core, a review of the built
IP gave D1 to D7, and a reading of the plan for the IP's edges, the other drawn blocks and the
folded-cascode variant gave P1 to P5. Later runs of the built IP gave F1. Each row names the test
or run that covers it; figures are in the README's table of results.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 20/0.5 lvt pair (2.44 mV) with 25/0.5 lvt loads referred at 0.6 (3.3 mV) gives 4.2 mV of
       offset sigma, above the 3 mV limit.
     - binding row
     - Pair W L of at least 36 um2, pfet_01v8 load sources of at least 50 um2 each, CMFB steering a
       small share of the load.
     - ``offset`` row, 30 fixed-seed samples at tt; ``make offset200`` for 200 samples.
   * - R2
     - The adaptive bias holds the pair at V_DSAT + 50 mV, where g_m r_o is about 22; with L = 0.5
       throughout the smallest slope over 0.8 Vpp is 49.6 dB.
     - binding row
     - Cascodes at L of at least 0.5, load sources pfet_01v8 at L of at least 1, lvt load cascodes
       at L = 1.
     - ``dc_gain`` row at every corner; the ``dcgain`` bench prints V_DS of each stack device at
       both swing ends from the core's labelled nets, so it runs on the extracted core, and the
       schematic bench ``margins`` (``make crossings``) prints V_DS - V_DSAT.
   * - R3
     - Sized at 1.62 V slow and cold, the PMOS stack leaves saturation at 0.99 V output fast, hot and
       at 1.62 V, where V_DSAT is largest.
     - binding row at a crossing
     - PMOS stack sized at ff, 85 C, 1.62 V; the load cascode gate comes from a replica of the stack.
     - ``make crossings`` runs ``margins`` fast, hot and at 1.62 V.
   * - R4
     - An lvt CMFB pair needs 0.7 V of V_GS slow and cold, so at a 0.7 V output its tail has no
       headroom and the CM error grows to about 65 mV at the swing edges.
     - risk to gain and start-up
     - Native CMFB pairs, the fixed load share set from the replica. Since C1 the pairs are
       nfet_05v0_nvt 2.4/3.4, folded differentially, and steer a split share of the load.
     - ``cm_phase_margin`` row, the worst of the CM loop at zero and at the +-0.4 V swing edges; the
       ``cmloop`` bench also prints its DC gain and crossover at each point and at +-0.8 V, and the
       ``dcgain`` bench the output common mode at both swing edges.
   * - R5
     - After a supply ramp with power-down released and rst_cf low, charge conservation leaves the
       gates near 0.44 V and the loop latches with the output CM at 1.44 V.
     - binding row
     - In power-down Cf is shorted, Cin sits on vcm and the outputs are clamped to vcm; the
       controller holds pd and rst_cf high while rst_n is low, and rst_cf for 25 clocks after
       every fall of pd; no native switch whose terminals can fall to its gate-low level.
     - ``startup`` row at 1 us and 100 us ramps with the controller, pd_req and rst_req low and
       rst_n released 20 ns after the ramp. A ramp with no power-on reset on rst_n is not run.
   * - R6
     - A StrongARM clocked every cycle kicks about 0.8 mV per edge into each output, enough to break
       the 1 mV wake-up criterion and the error sample at 100 ns.
     - risk to wake-up and function
     - cmp_en only around the step; small latch input devices; the StrongARM clock is clk AND
       cmp_en, so the latch is not clocked while cmp_en is low.
     - ``system`` bench prints ``kick_mv``; ``wake`` runs with the latch clocked and disabled.
   * - R7
     - With 10 uA per bias branch, the large PMOS gate nodes take about 100 to 280 ns to slew on
       wake, which leaves too little of the 300 ns budget.
     - binding row
     - At least 20 uA in the branches that drive large PMOS gates.
     - ``wakeup`` row; the ``wake`` bench prints each bias node's time to 1%.
   * - R8
     - At 90 uA a 20/0.5 pair gives 1.11 mS fast and hot, which allows 73 to 79 MHz with the real
       output load.
     - stretch row
     - Pair of W/L about 80; extra length in the load sources, not in the load cascodes.
     - ``ugf`` row at every corner with scnet and latch on the outputs.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With cmp_en high for only the last preset clock, the pass bit reads the SR latch's state from
       before the preset, so a good part fails its second self-test.
     - risk to self-test
     - cmp_en rises three clocks before the step, so the sample at the step edge is a fresh
       decision.
     - ``system`` bench runs two self-tests in a row and the ``selftest`` row takes the lower pass
       bit; the controller bench runs two as well.
   * - S2
     - A 30-clock wake hold keeps Cf shorted past 300 ns, so a mission sample that relies on the
       300 ns wake-up loses its charge.
     - risk to mission use
     - The mission wake hold is 25 clocks; sel may move one clock after rst_cf falls.
     - Controller bench (hold length); project row ``mission_sample`` on the ``system`` bench,
       which wakes the mission with rst_req falling at 290 ns and sel moving at 300 ns.
   * - S3
     - The self-test releases the step state 10 to 20 ns after the 100 ns error sample, so the
       settled reference is missing and a slow tail passes.
     - binding row
     - The step state is held for 50 clocks; the settled value is the mean from 440 to 480 ns
       after the step, before the hold ends.
     - ``function`` and ``function_typical`` rows.
   * - S4
     - The 100 MHz clock keeps running into the controller and latch in power-down, tens of uA from
       vddd against a 1 uA budget that only vdda is measured for.
     - risk to power-down current
     - The controller gates its own clock while idle in power-down. The latch's clock is gated by
       an AND with cmp_en, which is static while cmp_en is low; an integrated clock gate drew
       0.8 uA from vddd fast and hot (doc/failures).
     - Project row ``pd_total`` (vdda plus vddd within 1 uA at 85 C, clock running) on the ``pd``
       bench; the controller's own transistors are not in that run, and the controller bench
       (``make logic``) checks that its gated clock stops.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The CMFB steered the load directly with about 34 uS a side, against an 11 uS restoring path
       through the network and the tail's r_o. CM loop gain 6 to 9 dB at the swing edges,
       crossover 1.8 MHz, output common mode sigma 56 mV over 30 samples.
     - risk to gain under mismatch and to wake-up
     - The restoring path stays. The load is split into a fixed share and a share steered by the
       CMFB. The sense pairs (nfet_05v0_nvt 2.4/3.4) fold their output and vcm halves under matched
       sources, the vcm fold is mirrored into the output fold so that the sense tails' and the
       replica's errors cancel, and the difference drives the steered share with a current gain
       of 4.5. The replica sink is six strings of two tail units. The fold mirrors and cascodes
       are at L 0.5, which keeps the CM phase margin above 60 degrees at every crossing of the
       extracted core.
     - Project row ``vocm_mismatch`` (output CM sigma at most 15 mV, 30 samples, tt),
       ``cm_phase_margin`` at every corner, the ``cmloop`` bench's loop gain and crossover at
       each corner, ``make crossings`` with cmloop on the extracted core, ``make dcgain30``
       (doc/runs/dcgain-mismatch.md).
   * - C2
     - Wake-up took 257 ns of 300 at ss_cold on the schematic, on the slow tail of the CM loop,
       which leaves too little for extraction.
     - binding row after extraction
     - C1, and a one-shot in the bias generator that kicks vbn_tail, vbp_load and vbp_cas for
       26 to 42 ns after release with no static current afterwards; vcasn is clamped to vdda in
       power-down.
     - ``wakeup`` row at every corner, on the extracted core; the ``wake`` bench prints each bias
       node's time to 1%.
   * - C3
     - The unity-gain frequency was 75.4 MHz at ff_hot against the 80 MHz stretch row.
     - stretch row
     - Pair units widened from 30/0.75 to 48/0.75, for more g_m from the same current; more tail
       current reached 80 MHz only by spending dc_gain margin and was not kept
       (doc/failures/ugf-fast-hot.md).
     - ``ugf`` row at every corner.
   * - C4
     - On a clean clone ``make test`` stopped with "No module named pytest", because only .ci/run
       built the Python environment.
     - set-up
     - ``make venv`` builds build/venv from requirements.txt, and every Python step of the
       Makefile and .ci/run uses it.
     - ``make test`` and ``make selftest`` on a clean clone.

Review of the built IP
----------------------

The IP's edges (D1 to D3 and D5, P1 to P5) are built: level shifters, a vdda-good detector that
also senses vddd, a static clock entry for the controller, and the rows that judge them. One row of
the plan, the detector's margin over the core's lowest working vdda, is not met at tt and ff_hot and
stands in signoff/pending with its figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - pd, rst_cf and sel leave the controller on vddd buffers and drive vdda gates. With vddd below
       vdda each PMOS there sees V_SG = vdda - vddd. On the schematic at ff_hot, 85 C and vdda
       1.98 V, vddd at 1.88 V gives 1.19 uA in all in power-down, and vddd at 1.62 V gives
       6.91 uA from vdda. Every corner sets vddd equal to vdd, so no bench saw it.
     - binding row (``pd_current``) when vddd sits below vdda
     - pd, rst_cf, sel1 and sel0 enter vdda through four ``lshift`` cells (cross-coupled, no static
       current, every pfet at L 0.25) and pgood leaves through a fifth; no gate of one domain is
       driven by logic of the other. With vddd at 1.62 V and vdda at 1.98 V the whole IP draws
       0.094 uA at ff_hot, 85 C (row ``pd_total_vddd_low``, CI on 377ee53, core extracted).
     - Rows ``pd_total_vddd_low``, ``pd_total_vddd_high`` and ``pd_vddd_off`` at every corner,
       85 C; ``selftest_vddd_high`` (ss_cold) and ``selftest_vddd_low`` (ff_hot);
       ``lshift_delay_up`` and ``lshift_delay_down`` at ss_cold; the planted fault
       ``split_supply_receiver`` (the amplifier's pd taken from the vddd pin), caught by
       ``pd_total_vddd_low`` (3.33 uA at ff_hot).
   * - D2
     - The startup bench holds rst_n low until the ramp ends, and the controller forces pd while
       rst_n is low, so the IP is powered down through the whole ramp and the row is another
       wake-up. In the case that the row names, the output common mode ended -8.3 mV (tt) and
       -11.4 mV (ff_hot) off, against 10 mV.
     - binding row (``startup``) not run in its named case
     - ``pgood`` holds pd and rst_cf high on the vdda side until vdda is above its trip and vddd is
       present, and resets the controller through the fifth shifter, so the 25-clock wake hold runs
       once both supplies are good. The startup bench now runs the named case: vddd up, rst_n high,
       the clock running, pd_req and rst_req low, vdda ramping over 1 us and 100 us.
     - ``startup`` at both ramps and every corner, with ``startup_wake_hold`` and
       ``pgood_startup``; ``startup_vddd_last`` and ``vddd_last_wake_hold`` for vddd ramping
       after vdda with rst_n high.
   * - D3
     - pd_total is 0.980 uA of 1 at ff_hot, 85 C; 0.82 uA of it is vddd and scales with vddd, so
       it is charge moved by the clock gate's own inverters on every edge of the running clock.
     - project row (``pd_total``), 2% margin
     - The controller's clock stops at its input in a plain AND gate (sky130_fd_sc_hd__and2_1, clock
       on A) that opens asynchronously when pd_req falls or st_start rises. vddd in power-down fell
       from 0.821 to 0.029 uA at ff_hot, 85 C (row ``pd_total``, CI on 377ee53).
     - ``pd_total`` and its vddd variants at every corner; the logic bench's phase sweeps (P3).
   * - D4
     - The crossings give 57.3 dB at sf_hot_low_supply and 58.5 dB at ff_hot_low_supply without
       mismatch, and a part with its output common mode 1.4 to 2.8 sigma low might fall under
       56 dB there (estimated).
     - binding row (``dc_gain``), estimated
     - The NMOS cascodes M3 and M4 go from 80/1 to 120/0.75, which lowers V_DSAT3 from 122 to 95 mV
       at sf and 85 C, and M10 from 1.15/1 to 1.4/1, so that V_GS10 - V_GS3 - V_DSAT1 stays at 82
       to 84 mV. The core is redrawn. The smallest of 30 samples is now 58.27 dB at
       sf_hot_low_supply (55.99 dB before), 59.03 dB at ff_hot_low_supply and 61.57 dB at ff_hot
       (doc/failures/gain-mismatch-hot-low-supply.md).
     - ``make dcgain30`` at ff_hot, sf_hot_low_supply and ff_hot_low_supply, 30 samples each,
       recorded in doc/runs/dcgain-mismatch.md.
   * - D5
     - In power-down vcasn is clamped to vdda, and M10 lifts the common source, which opens a path
       through the lvt pair into vcm.
     - negligible: 0.085 nA into vcm against 159 nA from vdda (extracted core, ff_hot, 85 C)
     - None for this path. The analog's 159 nA went through three pfet_01v8 of 1/0.15, off with
       the supply across them: the pd inverters of bias and ota and the kick inverter of bias,
       52 nA each. The bias's pd inverter is now 2.5/0.35 and its kick inverter a pfet_01v8_hvt,
       which leaves 54.6 nA at ff_hot, 85 C, 52.3 nA of it the ota's pd inverter
       (``signoff sim signoff/bitco.toml pd --corner ff_hot --at temp=85``, extracted core;
       doc/failures/pd-short-pfet-leakage.md).
     - The pd bench prints vdda, vddd and the vcm pin apart (``pd.i_vdda_ua``, ``pd.i_vddd_ua``,
       ``pd.i_vcm_na``): 0.119 nA into vcm at ff_hot, 85 C.
   * - D6
     - CI took 40 min 44 s on a clean clone against its 30-minute aim. In the kit's compatibility
       mode ngspice's dc sweep does not converge from the previous point for this amplifier, so
       each of the model fit's 601 points and dcgain's 201 points fell back to a cold operating
       point with gmin stepping.
     - the specification's CI time
     - Each dc transfer (dcgain, otagain, margins and the model fit) is a quasi-static ramp in a
       transient, each point solved from the last, on the sweep's own grid. The long transients'
       step ceilings are set by what their figures need. The model bench went from 11 minutes a
       corner to under 2.
     - CI's own time on a clean clone: 10 min 11 s on 0fcc15e, of which the bitco sign-off's
       spec and faults groups took 341 s and 217 s. The times per bench and corner are in
       doc/failures/ci-time-model-dc-fit.md.
   * - D7
     - The four leaf schematics were typed out from Python tables by a schematic writer, so an edit
       in xschem would be overwritten.
     - house style
     - The .sch files are the source, edited in xschem or by hand, with each device's reason in a
       text beside it. The writer and its tests are gone, and the bias faults patch bias.sch.
     - ``make netlist`` from the committed .sch files; the two bias faults of signoff/bitco.toml.
   * - P1
     - With vdda up and vddd at 0 every shifter input reads 0, a shifter with no static current
       keeps whatever state it powered up in, and a vdda-only detector is already good: the
       analog may run with floating gates, and a vddd ramp with rst_n high never resets the
       controller.
     - binding rows at a supply ramp
     - ``pgood`` senses vddd as well and holds power-down and Cf reset until both supplies are
       present; its hold input overrides the pd and rst_cf shifters with the opposing pull-down
       cut, so no current flows in the override; the fifth shifter reads "not good" while vddd
       ramps.
     - ``pd_vddd_off`` at every corner, 85 C; ``startup_vddd_last`` and ``vddd_last_wake_hold``.
   * - P2
     - A detector scaled from a threshold voltage spreads from 1.58 V to 1.07 V from ss cold to
       ff hot, against a fixed 1.25 to 1.55 V window, and a 1.25 V trip at ss_cold ends the wake
       hold where the load can't be biased.
     - binding row (``startup``), estimated
     - ``pgood`` sets good from a thick-oxide pfet diode over an nfet diode on wide native devices,
       whose current spread cancels the stack's, and holds it from a second stack on a few
       nanoamperes, which also sets the falling trip. The rising trip lies at 1.501, 1.508 and
       1.482 V at tt, ss_cold and ff_hot and from 1.478 to 1.522 V at ff, tt and ss from -40 to
       85 C; the detector answers within 2 us. The trip's margin over the core's lowest working
       vdda is not met: the core's outputs keep moving by more than 1 mV with vdda inside the
       supply range, so their 1 mV point lies at 1.513, 1.648 and 1.781 V (doc/runs/pgood-window.md,
       doc/runs/pgood-trip.md).
     - ``pgood_trip``, ``pgood_hysteresis``, ``pgood_current`` and ``pgood_margin`` from one slow
       vdda sweep at every corner (``pgood_margin`` listed in signoff/pending); ``startup`` and
       ``pgood_startup`` at both ramps.
   * - P3
     - pd_req falls asynchronously while clk is high, and a static clock gate passes a runt pulse
       that may reach the state flops; a short st_start may be lost.
     - risk to every wake
     - The controller sits in reset while its clock is stopped and leaves it through a two-flop
       synchroniser on the gated clock, so the state first loads at the third gated edge;
       st_start sets a flop asynchronously that holds the request until the test starts. The
       flow's inferred clock-gating check on the gate is switched off, because the gate opens at
       any phase by design (doc/failures/flow-static-gate-gating-check.md).
     - ``logic_bench``: the controller's testbench moves pd_req through 16 phases of clk and
       st_start pulses of 1 and 25 ns through 16 phases, each checked for its full wake hold and
       count; ``logic_reset``; the flow rows.
   * - P4
     - The power-down goal did not add up: analog 0.159 uA, detector 0.05 and controller 0.109 uA
       with its clock held give 0.318 uA against 0.3.
     - project goal
     - One budget line an item: analog 0.12 uA, detector 0.05, shifters and latch 0.02,
       controller 0.11.
     - The pd rows print each supply and the vcm pin apart; the analog's line is met at 0.0546 uA
       (the D5 run: ff_hot, 85 C, extracted core, before the detector and shifters went in). In CI
       on 377ee53 the whole IP reads 0.113 uA at ff_hot, 85 C (0.085 uA vdda with the detector's
       29 nA, 0.029 uA vddd), under the 0.3 uA goal at every corner and vddd.
   * - P5
     - A second full configuration, five block configurations and a clocked 100 us ramp in two
       supply orders can't fit a 20-minute CI a configuration, and the variant's binding rows need
       its core extracted.
     - the specification's CI time
     - 12 minutes for each full configuration and 5 for the drawn blocks' configurations, 30 in
       all; the slow ramp's clock starts just below the lowest trip; the variant's core is drawn
       and extracted in its own configuration.
     - CI's own time. Not met: ``.ci/run`` on a clean clone of 377ee53 took 33 min 28 s, with the
       bitco spec group at 1304 s and its faults at 460 s. The longest runs are the 100 us ramps
       with the clock running (about 10 minutes each at tt and ff_hot, even with the clock started
       at 1.3 V and device bypass, doc/failures/startup-clocked-ramp-time.md), the power-down runs
       with the synthesised controller (11 runs of 4 to 5 minutes) and the system runs.
   * - F1
     - At sf the detector's trip lies above 1.62 V, so at the lowest supply the IP stays powered
       down; with vddd up and vdda absent, pgood can read high.
     - no row missed
     - README and datasheet say so.
     - No row.
