Design review
=============

The plan of Timpa was reviewed before any design work, with the requirements, the plan, the locked limits and the reference documents in hand. The reviewers worked each case by hand or with small ngspice decks of the output stack on the kit's models. The tables below give each finding as it applies to the project, what was done about it, and the test or sign-off row that holds it. Where that test does not exist yet, the part that brings it is named, and that part has its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 125 C, 2.8 V and +100 mA the first-cut PMOS stack (5 mm, L 0.5 um) sits in triode with gm 25 mS and 0.16 S of output conductance, so the output stage gain falls from about 1.1 to 0.12. With one Miller capacitor across the driver the unity-gain frequency follows that gain over a range of more than 30, and no capacitor meets both the 10 MHz bandwidth and the 45 deg phase margin. The 159 MHz load pole and a driver pole near 100 MHz were left out of the first plan.
     - blocker
     - Nested Miller compensation: Cm1 from OUT to E sets the unity-gain frequency as gm_EA / Cm1, and Cm2 runs from OUT to each power gate. The output devices are resized (MP 8 mm, MN 4 mm) to keep gm of at least 50 mS and conductance of at most 0.1 S at the row 3 end points at ss and 125 C, with cascodes biased hard on.
     - The loop model of ``doc/analysis.rst`` over every row 1 and 2 condition with the stacks' measured figures (``make grid``, held by ``tests/test_analysis.py`` against a nodal solution). There the planned 8 mm PMOS stack gives 105 mS of conductance and a 134 mV cascode drop at its row 3 end point at ss and 125 C, over the 0.1 S and 0.1 V bounds, and the model still keeps 61.9 deg there. Rows 1 and 2 of the ``linamp`` schematic hold at every corner, temperature and sample of the full form (``signoff run signoff/linamp_full.toml`` of 2026-12-21, ``doc/linamp.rst``): at least 10.7 MHz (ss, 125 C, 0.5 V, +100 mA) and 57.9 deg (ff, -40 C, 1.65 V, 0 mA). The hand analysis is held against ngspice at all 81 conditions of rows 1 and 2 (``make hand``, ``doc/analysis.rst``), and at one tt and one ss, 125 C condition in CI (``tests/test_linamp_loop.py``).
   * - 2
     - A DC bench that fixes the switching-stage source at vout / 20 ohm makes "zero output current" mean Vos / 20 ohm. A sample with +10 mV of offset then sources 0.5 mA and passes the crossover row on the wrong device.
     - major
     - In DC analyses the switching-stage source follows V(OUT) / 20 ohm less iout, so the OUT pin current is exactly iout. AC analyses freeze it at its operating point.
     - The ``linamp`` DC benches (``benches/linamp/``) draw the switching-stage current from OUT as V(OUT) / 20 ohm less iout, and the AC and transient benches use a constant source at vout / 20 ohm less iout, so that the 20 ohm load is seen alone. ``tests/test_linamp_benches.py`` runs each deck on a stand-in of known figures.
   * - 3
     - The planned benches cost 400 CPU-minutes or more on the extracted netlists (a proxy output stage takes 1.7 s per operating point and 5 minutes per 3 us transient), far past the 60 minutes of CI.
     - blocker
     - Sign-off runs in a CI form (tt 27 C, ss 125 C, ff -40 C, 10 samples) and a full form for releases and reviews. Calibration confirms three codes in one ngspice process, the flag transient is 0.5 us plus two periods, and the pattern test writes word n while reading word n-1. Bench costs are measured on the first extracted run.
     - ``.ci/run`` prints the wall time of every step. The ``linamp`` benches' costs on the schematic are in the bench table of ``doc/linamp.rst``. The extracted costs and the ``regfile`` benches are still to come (``linamp:spec:*``, ``regfile:*``).
   * - 4
     - The headroom budget left out wiring. At ss, 125 C and 2.8 V the stack gives 112.8 mA with no series resistance and 99.8 mA with 0.6 ohm, and minimum contact and via counts alone add 0.45 ohm.
     - major
     - The power array's wiring adds at most 0.25 ohm on each side, and every primitive and ``linamp`` is extracted with resistance. The power_drive row holds each rated array to its rating with 0.5 V across it.
     - ``parasitics = "rc"`` in ``signoff/primitives.toml``, held by ``tests/test_instances.py``. The power-array generator sizes its straps for 0.25 ohm (``tests/test_power.py``), ``make wiring`` holds the S and D wiring of each power array in signoff's extracted netlists to that bound, and the power_drive row holds the ``linamp`` arrays to their rating.
   * - 5
     - Only the PMOS input pair conducts at 0.5 V and only the NMOS pair at 2.8 V, while both conduct at 1.65 V, so gm_EA and with it the unity-gain frequency halve at the ends of the range.
     - major
     - The error amplifier steers its tail currents so that gm_EA stays within 15 % from 0.5 V to 2.8 V, and the spread of the unity-gain frequency over the three outputs stays under 1.3 at tt.
     - Rows 1 and 2 at all three outputs on the schematic (``doc/linamp.rst``). In the full-form run of 2026-12-21 the unity-gain frequency at tt, 27 C spans 12.4 to 15.4 MHz over the three outputs and three currents, a spread of 1.24.
   * - 6
     - With the switching-stage source at its mean, the amplifier current is positive exactly half of each period, so an inverted or late DUTY also averages 50 % and the duty error reads about zero.
     - major
     - A DC sweep from -5 to +5 mA reports the largest current at which DUTY disagrees with the sign of iout, and the transient runs with the source offset by +30 mA and -30 mA. A test compares DUTY sample by sample with the device currents on the schematic, and a deliberate-test-bug patch that swaps the comparator inputs must fail both flag rows.
     - The flag threshold row (``benches/linamp/flagdc.sp``) and the flag duty row (``benches/linamp/flag.sp``, source offset by +30 and -30 mA) on the schematic, each held on a stand-in with an inverted DUTY (``tests/test_linamp_benches.py``, ``tests/test_linamp_flag.py``). ``tests/test_linamp_flag.py`` also compares DUTY sample by sample with the main devices' own currents on the schematic at tt, 27 C, and applies ``tests/faults/flag_inputs_swapped.patch`` to a copy, where both flag rows fail.
   * - 7
     - An output latch that is transparent while CLK is high passes the freshly precharged read bitline, so RDATA, and with it TRIM, glitches for up to the access time after every rising edge.
     - minor
     - A replica column times the read. The output latch opens only after the replica bitline has crossed its threshold and closes at the falling edge, and the pattern test counts any RDATA transition during repeated reads as an error.
     - The pattern row of ``regfile`` (``regfile:*``).
   * - 8
     - MN at 150 fingers of 10 um has 1.5 sense fingers, which cannot be spread evenly over four places.
     - minor
     - NMOS power fingers are 5 um wide, so MN has 800 fingers and 8 sense fingers at 4 places. The power-array generator refuses a sense count that does not fill its places evenly.
     - ``test_sense_fingers_fill_their_places`` in ``tests/test_power.py``, and the ``nhv_array_100ma`` instance (800 fingers of 5 um, 8 sense fingers at 4 places) in ``signoff/primitives.toml``.
   * - 9
     - The locked pending list holds rows for the register file and the hybrid regulator, which the first release does not need, and no release is cut while the list holds a row.
     - minor
     - None. The list holds every part not yet built, so the first release waits for the register file and the hybrid regulator.
     - ``signoff/pending``, printed by every CI run.
   * - 10
     - The process specification rates the thick-oxide NMOS gate at 3.3 V only from L = 0.6 um.
     - found while fixing the plan
     - Every HV NMOS with a rail-to-rail gate uses L = 0.6 um, and every such HV PMOS L = 0.5 um.
     - ``nhv_power`` and ``phv_power`` in ``designs/primitives/instances.py``, held by ``tests/test_instances.py`` and signed off through ``signoff/primitives.toml``.
   * - 11
     - A patch that drops a guard ring from a generator could drop the requirement with it if the list of guarded cells lived in the generators.
     - found while fixing the plan
     - The guard-ring check reads the guarded cells from ``designs/guarded.toml``, apart from every generator.
     - ``timpa.checks.guard`` with its tests in ``tests/test_guard_check.py``, and the ``guard_ring_removed`` fault of ``signoff/primitives.toml``, whose patch drops the rings of ``nhv_10x10_guard`` and ``phv_10x10_guard`` from ``designs/primitives/instances.py``.
   * - 12
     - In the nested loop the capacitor that sets the bandwidth is Cm1, so halving the driver's capacitor would not show as the specified "Cc halved" fault. The model gives 31 to 46 deg with Cm1 halved at low gm, so row 2 should catch it, but a design with more margin may not.
     - found while fixing the plan
     - The fault halves Cm1. If row 2 still passes, the miss is listed and the design is not weakened.
     - The Cm1 fault (``timpa:fault:cc_halved``).

The reviewers also worked through the DAC switch drive at 1.08 V, ss and -40 C, the DAC range against the spread and its 3.3 % step, the offset budget, the 1:50 sense fault, the 40 uA clip of XOVER above code 31, start-up from zero current, read bitline droop at ff and 125 C, and row 3 drive at the device level, and found them sound. Three of these did not hold on the first ``linamp`` schematic. The DAC's range of 50 % to 150 % of mid code was counted against a spread from the sense devices alone, and the schematic's crossover current spread 33.9 % in sigma at mid code, with 7 of 30 samples at tt out of the trim's reach by two code steps. Where the sensed currents passed the clip at code 31 the minor loop let go, and the crossover current ran to 67 and 177 mA in two samples. Findings 15 and 16 below took the spread to 5.2 % and every sample at every corner and temperature at least 10.0 code steps inside the range, and the clip now sits 11 to 13 uA above the top reference, about fourteen times the sigma of the paths that it compares (``doc/linamp.rst``, "Crossover error budget"). Start-up from zero current did not hold either: a power-up probe of that schematic at the review of 2026-12-21 (supplies ramped from 0 to 3.3 V in 10 us, IREF 1 us after them, the configuration's shunt on) found 627 mA through both output devices at tt and 446 mA at ss, 125 C one microsecond after the bias was up, and at ff, -40 C the transient stopped on a time step too small. Without the shunt and with 50 pF alone on OUT, a prototype deck on the schematic with the integrating stage (not kept) found peaks of 325, 288 and 414 mA at tt, ss 125 C and ff -40 C. Findings 20 to 23 below are the start-up review.

Second review
-------------

A second reading of the plan and the specification raised the cases below. Nothing was simulated, because neither block is built yet. Each case holds against the plan as written, so its rule is part of the block's description and the block's row in ``signoff/pending`` stays until the block meets it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 34 30

   * - No.
     - Failing case
     - Rule for the block
     - Covered by
   * - 1
     - The trim word is read and CLK then stops high. The read bitline is precharged only while CLK is low and has no keeper, so a bit that does not discharge it leaks down (1 nA on 20 fF moves it 0.6 V in 12 us) while the output latch is still open, and TRIM changes.
     - RDATA holds until another word is read, whatever the length of the clock-high phase: the output latch closes on a self-timed pulse after the read settles, or the read bitline has a keeper stronger than the worst leakage. The pattern bench holds CLK high for a long time at ff and 125 C.
     - The pattern row of ``regfile`` (``regfile:*``).
   * - 2
     - An amplifier whose minor loop or sense regulator oscillates at zero output current still converges in DC, still prints a bandwidth and a margin from AC about that point, and the only transient row crosses the idle region in about 13 ns. No row holds the minor loop's 45 deg.
     - An extracted transient bench steps the command slightly at each row 2 condition, with vout and iout held, and fails when the ringing does not die away. The minor-loop margin on the schematic is held at 45 deg or more.
     - The project rows ``settle_ringing`` (``benches/linamp/settle.sp``, a 10 mV step at INP at every row 2 condition, failing a second overshoot of half the first or more), ``minor_phase_margin`` and ``minor_gain`` (``benches/linamp/minor.py``, a Tian probe in the minor loop) in ``signoff/linamp.toml`` and ``signoff/linamp_full.toml``, held on the schematic. The ``minor_injection_8x`` fault of ``signoff/linamp.toml`` raises the minor loop's injection eight times, which sets it ringing at every output point (a second overshoot of 0.63 to 11.1 times the first), and must fail ``settle_ringing``. The sense regulators have rows of their own, ``sense_ring_p`` and ``sense_ring_n`` (``benches/linamp/regulator.py``, a kick at each pass gate under the trapezoidal rule at 0.5, 1.65 and 2.8 V, failing a ring that has not died to 1 % of its first swing), and the ``sense_regulator_pole_removed`` fault, which takes the PMOS side's capacitor off and must fail ``sense_ring_p``. The settle row does not see them, because it watches OUT under the Gear method. The extracted form of these rows waits for the layout (``linamp:spec:*`` in ``signoff/pending``).
   * - 3
     - Each pass of the pattern test reads a word only in the cycle after its write, so a decoder glitch that overwrites another word, or a 16-word file that ignores the top address bit on both ports, still passes.
     - After each pass every word is read back with WE low while WADDR and WDATA change, one pass writes the words out of address order, and the Verilog model runs the same pattern.
     - The pattern row of ``regfile`` (``regfile:*``).
   * - 4
     - The replica column has the same load and cell as a real read bitline, so the latch opens as the bitlines cross the threshold, not after they settle. A read stack weaker than the replica's through mismatch then pulses RDATA on every repeated read, and no register-file run has mismatch.
     - The replica path is slower than the slowest read bitline by a stated margin that covers mismatch at each corner, and the repeated-read part of the pattern bench runs over fixed-seed mismatch samples.
     - The pattern row of ``regfile`` (``regfile:*``).

Review of the crossover error budget
------------------------------------

One reviewer read the plan's crossover error budget against the first ``linamp`` schematic and its datasheet. The two findings below are numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A current error at a gate reached the crossover current about 25 times over, because the minor loop's injection was cut to 0.015 for phase margin. Taking the sigma from 0.76 to 0.2 mA by area alone needs about sixteen times the drivers' gate area, some 19,000 um2 more, and moves the mirror poles toward the unity-gain frequency.
     - major
     - The levers are taken in order: DC gain in the minor loop ahead of the injection, longer mirrors where the size draw leads, then area, then a wider DAC range with a step of at most 6 %. The first was enough. XOVER has an integrating stage from Q against QR to the copies on the drivers' other inputs, whose DC gain takes up the gate errors while the injection at the unity-gain frequency stays 0.015. The drivers' mirrors and pairs fell from 0.36 to 0.014 mA of sigma at most, and the spread at mid code from 33.9 % to 5.2 %.
     - The project row ``trim_reach`` (``benches/linamp/reach.sp``, codes 0 and 31 in one sample, at least two code steps each side of 2 mA; 10 samples in ``signoff/linamp.toml``, 30 at every corner and temperature in ``signoff/linamp_full.toml``), with the ``integrator_disconnected`` fault, which puts the old copies back and must fail it. The untrimmed spread stretch row. The budget table of ``doc/linamp.rst`` (``make budget``). Rows 1, 2, 3, 5 and 6, the flag rows, the minor-loop rows and the settle row on the schematic after the change, in both forms.
   * - 16
     - The kit draws width and length once per instance with a sigma of 3 nm, 0.6 % of a device's current at L = 0.5 um, which a budget from threshold sensitivities alone ranks wrong, and Magic's netlist, which makes each finger an instance, averages where the schematic does not.
     - major
     - Each group's sigma comes from mismatch samples in which only that group draws (``mm_ok`` set to 0 on every other part), so every term of the kit counts. The schematic's spread is stated as the pessimistic one, and the bracket is to be held again on the extracted view.
     - ``timpa.analysis.budget`` with ``tests/test_budget.py`` (a group off the crossover path keeps the nominal current on the schematic, groups in both orders, missing and garbled simulator output), the root-sum-square of the groups against the full draw within a factor of 1.5 (0.89 in the run of 2026-12-21), and the DAC group against its hand value from the kit's coefficients (0.0152 against 0.0140 mA). The extracted bracket waits for the layout (``linamp:spec:*`` in ``signoff/pending``).

Review of start-up
------------------

One reviewer read the architecture's "Start-up" section against the crossover budget, the topology and the schematic. The four findings below are numbered as in that review. Each is fixed on the schematic, and its rows hold there in the CI form (``doc/linamp.rst``, "Start-up"); the layout does not exist yet, so each row stands in ``signoff/pending`` with every other linamp row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - IREF 1 us after the supplies at tt, code 16: while the gates are held both sensed currents are zero, so the integrating stage runs to its more-current end, and once both currents pass the target it unwinds with at most 40 uA less the reference while its copies pull both gates on at 2 to 3 V/us.
     - major
     - The hold resets the integrating stage to its less-current end, the crossover reference rises from zero over a few microseconds after the release, and the start-up rows run again after every crossover resize.
     - The hold holds I at VSS and E at VREF, and releases about 4 us after the detector sees the bias, once the drivers' cascode bias has followed NBIAS; the DAC's soft start then takes about 4 us. Rows ``startup_end`` and ``startup_peak`` of ``benches/linamp/startup.py`` (starts 1 to 4, codes 0, 16 and 31) hold for supply ramps of 10 us. With ramps of 100 us and 1 ms the through-current while the supplies rise fails the 10 mA ``startup_peak`` row (up to 84.9 mA at ss, -40 C, code 16), which the bench does not run. A first form of the hold (not kept), which let go as soon as a copy of IREF passed its pull-up and left E free, peaked at 97 to 165 mA after the release at the three CI corners (code 16, IREF 1 us late), because NBIAS and the drivers' cascode bias were still rising and E sat 0.24 V under VREF.
   * - 21
     - Bias up, tt, code 31, both currents carried past the 4 mA clip: above the clip XOVER pulls each gate off with a fixed 1.5 x (40 uA less the reference), 14 uA at code 31 by the reviewer's count, against drivers' gate errors of about 30 uA sigma, so the current can stay high.
     - major
     - Above the clip a second path pulls both gates off with a current that grows with the through-current, past the drivers' worst gate error up to the stage's limit.
     - XOVER's stack path: each side's quarter copy less 10 uA, the smaller of the two excesses at 1:2 into both drivers, 15 uA at each gate per mA of through-current by hand. The sweep of ``benches/linamp/authority.sp`` rises from about 49 uA at the 4 mA clip to 70 uA at 5 mA and 137 to 161 uA at 10 mA over the full form's nine corner runs. ``tests/test_linamp_authority.py`` holds the growth, the stack gain against the hand value, and a copy without the stack copies whose growth stops; the restart rows (starts 5 and 6 of ``startup_end``) force the high state with the bias up and must come back.
   * - 22
     - IREF absent, tt and ff, -40 C: the configuration set ``rshunt=1e8`` for every bench, 10 nA per volt on every node, which puts every undriven node at VSS, the safe side for NG, so a row could not show where leakage puts them.
     - major
     - Every deck sets the shunt itself and ``signoff/linamp.common.toml`` sets only Gear integration, so the start-up bench can run without it; the datasheet says what the shunt changes and where.
     - The start-up, IREF-absent and hold decks run without the shunt. Row ``absent_through`` (``benches/linamp/absent.sp``) starts the gates and the detector's nodes at each rail in turn with IREF absent, and the ``gate_hold_removed`` fault must fail it.
   * - 23
     - A hold device in BIAS, in the control band farthest from the arrays, where the layout keeps no VDDP, would run PG and NG across the die.
     - minor
     - The detector stays in BIAS and sends one hold line; the hold switches sit at the gates in DRVP and DRVN, PG to VDDP at the array's edge.
     - BIAS sends HOLD and HOLDB; DRVP's hold switch takes PG to VDDP (a port of DRVP) and DRVN's takes NG to VSS. Rows ``hold_leak_pg`` and ``hold_leak_ng`` hold their leakage, off with the whole supply across them.
