linamp
======

``linamp`` is the class-AB linear stage of the envelope-tracking supply modulator. It follows INP at OUT into 20 ohm parallel 50 pF while a switching stage beside it carries the mean load current, and it reports on DUTY whether its PMOS or its NMOS output device carries more current. An error amplifier drives one driver for each power gate, the compensation is nested Miller (Cm1 from OUT to E, Cm2 from OUT to each gate), and a crossover minor loop holds the smaller of the two output currents at 100 times a trimmed reference. The PMOS and NMOS sense devices sit inside the power arrays at 1:100, and a regulator on each side holds the sense device's intermediate node at that of the main device.

The schematic is composed by ``designs/linamp/netlist.py`` from the primitives' own subcircuits: finger arrays, common-centroid pairs, cascode mirrors, the two power arrays with their sense fingers and guard rings, an rppd divider and cap_cmim arrays. No device line is written outside a primitive, and the netlist contains no ideal element. ``make`` writes ``build/linamp/linamp.spice`` and ``build/linamp/linamp.pins``. The layout is not drawn yet, so every figure below is taken on the schematic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Kind
     - Description
   * - VDD
     - supply
     - 3.3 V for every circuit but the power PMOS
   * - VDDP
     - supply
     - 3.3 V for the power PMOS and its sense device
   * - VSS
     - ground
     - the only ground
   * - INP
     - input
     - envelope command, 0.5 to 2.8 V
   * - INN
     - input
     - feedback, tied to OUT at the load
   * - OUT
     - output
     - supply of the power amplifier, at least 100 mA each way
   * - IREF
     - bias
     - 10 uA into the pin
   * - TRIM[4:0]
     - digital
     - crossover trim code, static, 1.2 V logic
   * - DUTY
     - digital
     - high while the main PMOS current exceeds the main NMOS current, 3.3 V logic
   * - IMON
     - analog
     - a 1:1 copy of the PMOS sense current, sourced into a pin held between 0.5 and 2.8 V

The pin list follows this order, and the top subcircuit's ports are checked against it when the netlist is written.

Blocks
------

Each block is a subcircuit of its own (``linamp_bias`` and so on), so the netlist reads as the block diagram. The supply currents were measured by ``python3 benches/linamp/blocks.py build/linamp/blocks`` on 2026-12-21 (tt, 27 C, vout 1.65 V, zero OUT pin current, code 16), which meters each block's VDD and VDDP connection in a copy of the netlist.

.. list-table::
   :header-rows: 1
   :widths: 12 58 15 15

   * - Block
     - Function
     - VDD current
     - Plan
   * - BIAS
     - IREF into the master diode, bias lines of 2.5 uA units, cascode gates, VREF and VSW at VDD/2, output cascode gates
     - 106 uA
     - 0.10 mA
   * - EA
     - rail-to-rail error amplifier with tail steering, folded cascode into E
     - 92 uA
     - 0.40 mA
   * - DRVP
     - NMOS pair from E against VREF, 1:3 push, 1:1 turn-around and 1:3 pull on PG
     - 1.96 mA
     - 1.5 mA
   * - DRVN
     - the same on NG at half the current
     - 1.02 mA
     - 0.8 mA
   * - COMP
     - Cm1 3.0 pF from OUT to E, Cm2 4.0 pF from OUT to PG and to NG
     - none
     - none
   * - POWER
     - MP 8 mm and MPC over it, MN 4 mm and MNC, sense at 1:100, guard rings
     - 1.97 mA from VDDP
     - crossover only
   * - SENSE
     - one regulator per side holding SX at X, and the receiving diodes
     - 37 uA
     - 0.15 mA
   * - XOVER
     - clipped copies of both sensed currents, minimum selection, difference from the DAC reference into both drivers, and an integrating stage on that difference
     - 225 uA
     - 0.10 mA
   * - DAC
     - 5-bit current DAC, 10 uA + code x 0.667 uA, sunk from XOVER
     - in XOVER
     - 0.05 mA
   * - FLAG
     - current comparison of the two sensed currents, three inverters to DUTY
     - 45 uA
     - 0.05 mA
   * - IMON
     - copy of the PMOS sense current to the pin
     - 49 uA, 24 uA of it in IMON
     - in IMON

The total VDD current is 3.53 mA in the same run, against 4 mA for row 5. The device sizes of every block are in the table at the end of this document.

Circuits
--------

**BIAS.** The IREF current enters a diode of 15 DAC units (each 2 um by 4 um) over an HV NMOS switch held on by VDD, so the DAC's units are copies of IREF with no mirror between them. A second 15-unit copy feeds the PMOS master PBIAS with 10 uA, and a 2.5 uA PMOS copy feeds the NMOS master NBIAS. Every bias source is a whole number of fingers of 5 um by 2 um at 2.5 uA each (5 uA for the drivers' 10 um fingers). NCAS and PCAS are long diodes for the error amplifier's cascodes. NCASD and PCASD set the drivers' wide-swing cascode mirrors so that the main devices keep about 0.3 V across them. VREF is the middle of an rppd divider of two sections of four 0.5 um by 20 um units, drawing 40 uA, and VSW, the gate of the EA's steering switch, is the middle of a second divider of the same cell. The switch's gate capacitance carries the input common mode from the EA's tail, and on a shared line that reached the drivers, which compare E with VREF, as a differential input. The output cascode gates are tied off by an NMOS to VSS (PCG) and a PMOS to VDD (NCG), so both cascodes are hard on.

**EA.** The PMOS pair has 160 um by 1 um per device and the NMOS pair 40 um by 1 um. A 25 uA PMOS tail feeds the PMOS pair, and a PMOS switch of 80 um by 1 um on the same tail node, gated by VSW, takes that current once the input common mode rises toward VREF and mirrors it 1:1 into the NMOS pair's tail. Both pairs work near weak inversion, so their sum of gm stays nearly constant as the current moves between them. The drains fold into 30 uA sources with cascodes to E, and a low-voltage cascode mirror at the bottom. INP is on the B device of both pairs, so E falls when INP rises. The path from E through the drivers and the output devices is then inverting, which Cm1 needs to act as a Miller capacitor.

**DRVP and DRVN.** Each driver is an NMOS pair (80 um by 1 um a device) from E against VREF with a tail of 0.6 mA (DRVP) or 0.3 mA (DRVN). The pair's drains enter the PMOS push mirror (1:3) and the PMOS turn-around (1:1), whose output enters the NMOS pull mirror (1:3). The driver is non-inverting from E to its gate. The push and pull mirrors are cascoded, because every current error at PG or NG enters the crossover current through the minor loop. The minor loop keeps the off-side device at its crossover current, so PG stays below about 2.64 V and NG above about 0.66 V at tt, and the cascodes' headroom costs no swing.

**SENSE.** On the PMOS side an NMOS pair compares X with SX and drives a PMOS pass device (80 um by 0.5 um, well on SD) between SD and the receiving NMOS diode (80 um by 1 um), whose gate line GSP carries the copies. On the NMOS side X runs from about 0.5 to 2.25 V, and the NMOS pass device between SD and the receiving PMOS diode (160 um by 1 um, gate line GSN) needs its gate at SD plus a body-affected VGS, about 3.1 V at the top of that range. A PMOS-input stage cannot reach that, so X and SX are first shifted up by matched PMOS source followers (well on source) into an NMOS pair with a PMOS load. At tt, 27 C and 1.65 V both regulators hold SX within 15 mV of X.

**XOVER.** A copy of each sensed current passes through a clip device in series with a diode. The clip device's gate comes from a replica stack at 40 uA, so each copy follows its sensed current up to about 40 uA and no further. With a and b the clipped PMOS and NMOS currents, a copy of a into node M meets a copy of b out of it, and the excess of a over b flows in diode D1. Node Q takes a, gives back that excess and the DAC reference, and takes a 20 uA bias, so its diode carries 20 uA + min(a, b) - Iref. Copies of that diode at 1:2 draw from DRVP's push input and DRVN's pull input, and two copies driven by the integrating stage below draw from the other two inputs. When min(a, b) exceeds the reference, PG rises and NG falls, and both output currents drop. The gain from the sensed main current into each gate is 0.5 x 3 / 100 = 0.015.

The integrating stage compares Q with the diode QR, which carries the 20 uA bias alone, and drives the gates of the copies on DRVP's pull input and DRVN's push input. It is a PMOS pair of 4 um by 20 um a device on a 2.5 uA tail with an NMOS mirror load of 2 um by 40 um, and its output I carries a 1.0 pF MIM capacitor, one 25.8 um unit in a ring of eight dummy units (6,000 um2 of MIM in all). Those two copies are 5 um by 4 um, so that I sits near 1.0 V at tt, close to the load diode's 1.3 V, where the stage's output devices stay in saturation. Above about 230 kHz the stage adds little to the proportional path, so the minor loop's margin at its 7 to 14 MHz unity gain is that of the path through Q. At DC it takes up any standing current error at the gates, so the crossover current is set by min(a, b) = Iref and not by the drivers' mirrors. In simulation its DC gain is set by the 100 Mohm shunt, which ngspice puts on I and on the inner nodes of the two gates and two MIM units on it: Q to I is 66 at tt, 27 C, 1.65 V, zero current.

**DAC.** 15 base units and 2^k units for bit k, each group over its own HV NMOS switch (2 um by 0.45 um a unit) gated by TRIM[k] at 1.2 V, sink 10 uA + code x 0.667 uA from Q. The crossover target is 100 times that, 2.07 mA at code 16.

**FLAG.** Node F is pulled up by a PMOS copy of the NMOS sense current and down by an NMOS copy of the PMOS sense current, so F is low while the PMOS carries more. Three inverters (NMOS 2 um by 0.6 um, PMOS 4 um by 0.5 um) turn F into DUTY.

**IMON.** An NMOS copy of the PMOS sense current drives a PMOS 1:1 cascode mirror whose output is the pin. The cascode gate is PBIAS, which by hand keeps the output in saturation up to about 2.9 V at the crossover current.

Sizing against the plan
-----------------------

The reasons below come from sizing runs of the loop bench on earlier netlists at tt, 27 C on 2026-12-21, whose decks were not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Cm1 3.0 pF instead of 2 pF
     - The drivers' and the folded cascode's internal poles cost phase that the loop model leaves out. With 2 pF the unity-gain frequency reached 20 MHz at tt and the phase margin fell below 25 deg at 0.5 V, -100 mA. With 3 pF the unity-gain frequency is 14 to 18 MHz at tt.
   * - Driver tails 0.6 and 0.3 mA (1.96 and 1.02 mA in all)
     - Doubling the drivers' currents raised the phase margin by 6 deg at 1.65 V, 0 mA and by 17 deg at 0.5 V, -100 mA. The total stays at 3.51 mA, inside row 5.
   * - Error amplifier tail 25 uA, PMOS pair 160 um by 1 um
     - With a 40 um PMOS pair the unity-gain frequency at 0.5 V, where only the PMOS pair conducts, was 0.6 times that at 1.65 V, and the follower bandwidth at 0.5 V fell under 10 MHz.
   * - Cascoded driver outputs and a minor-loop gain of 0.015 into each gate (plan 0.045)
     - With 1:1 injection (0.03 into each gate) the phase margin at tt, 0.5 V, -100 mA was 26 deg, and at 1:2 it was 56 deg. A lower gain needs small current errors at the gates, which the cascodes give.
   * - Folded-cascode bottom mirror 10 um by 2 um, cascodes at 0.5 um
     - The 20 um by 4 um bottom devices put a pole near 50 MHz in half of the signal path, 4.5 deg at the unity-gain frequency.
   * - XOVER at 225 uA instead of 0.10 mA
     - The clip replicas (40 uA each) and the 20 uA bias with its replica.
   * - An integrating stage in XOVER, its copies at 5 um by 4 um
     - The crossover error budget (below). With the copies at the size of those on Q (5 um by 1 um) the stage's output sat at 0.73 V at ff, -40 C, 2.8 V, where its load device, at 1.26 V of gate drive, was at the edge of saturation; at 4 um length the copies put it near 1.0 V. The load is 40 um long because its threshold error reaches the input as its gm over the pair's, which falls with its length.

Simulation
----------

The benches in ``benches/linamp/`` are plain ngspice decks run by ``signoff run signoff/linamp.toml`` (CI form: tt 27 C, ss 125 C and ff -40 C, and 10 samples at tt) and ``signoff/linamp_full.toml`` (every corner at -40, 27 and 125 C, 30 samples). Both include ``signoff/linamp.common.toml``, which lists the cell and the benches and sets Gear integration for every simulation. Each deck sets ``rshunt=1e8`` itself, so that a start-up bench can run without it: with the shunt the operating point converges from gmin or source stepping at most conditions, where without it some did not. The 100 Mohm shunt on every node draws 10 nA per volt, against the design's smallest currents: 0.04 % of the DAC's 20.7 uA at mid code on its 0.75 V output node, 0.5 % of the 2.5 uA tail of XOVER's integrating stage at the 1.3 V of its load diode, and the DC gain of that stage, which the shunt on I sets ("Circuits"). ``method=gear`` is for the rest. With the integrating stage in XOVER, gmin and source stepping fail at some -40 C conditions, and ngspice's transient fallback under the trapezoidal rule either stopped on a time step too small at IREF or returned a state still moving (OUT at 2.35 V for 2.8 V). Under Gear integration the fallback at ff, -40 C, 2.8 V, zero current returns the operating point that gmin stepping finds when given ``.nodeset`` values for I and its load diode, 3.5739 mA of VDD current in both (2026-12-21). Every bench carries such a ``.nodeset`` as a start, and the transient benches run under the same method. The fallback is not always right: at tt, -40 C, code 0, one sample's 20 us from zero ended with OUT at 2.24 V and I wound down to 0.36 V, a crossover current of -0.90 mA, so the reach bench reaches such a code again by DC sweeps. In the full form the fallback still serves the loop, drive, quiescent, offset and flagdc benches at some -40 C conditions, mostly at 2.8 V, and signoff notes it. Those figures were held only against the same bench at the neighbouring output voltages (at tt, -40 C the VDD current is 3.510 mA at 2.8 V and 3.518 mA at 1.65 V, the offset 0.69 and 0.60 mV), not against a converged operating point.

The switching-stage source takes two forms. In the DC benches it is a behavioural current of V(OUT)/20 ohm less the voltage of a source that holds iout, so the OUT pin current is exactly iout and source stepping ramps it with the supplies. It stops following OUT outside 0.1 V to VDD - 0.1 V, because a source that follows OUT everywhere leaves OUT with no DC conductance at the first Newton step, which threw OUT to megavolts at -40 C. In the AC and transient benches it is a constant current (vout/20 less iout, or the load's mean of 82.5 mA in the flag and slew benches), so the 20 ohm load is seen alone and no large capacitor stands in the circuit. The OUT pin current then differs from iout by the offset over 20 ohm, some 0.05 mA. Every bench sets ``optran 1 1 1 10n 20u 0``, a transient operating point in 10 ns steps over 20 us when gmin and source stepping fail, because the default 100 ns steps failed at -40 C, 2.8 V and -100 mA. signoff notes that some loop and flagdc runs of the full form converged only that way.

.. list-table::
   :header-rows: 1
   :widths: 12 22 46 10 10

   * - Bench
     - Figures
     - Method
     - Runs
     - Core-minutes
   * - loop
     - ``f3db_mhz``, ``pm_deg``, ``ugf_mhz``
     - Tian probe in the INN wire, two AC runs for the loop gain and its first 0 dB crossing, a third with the probe closed for the follower
     - 37
     - 3.4
   * - drive
     - ``isource_ma``, ``isink_ma``
     - DC sweeps of iout from 0 to 150 mA each way, the current at which OUT has moved 50 mV (150 when it never does); the move at 100 mA is printed beside it
     - 19
     - 1.9
   * - quiescent
     - ``iq_ma``
     - VDD current at zero OUT pin current
     - 19
     - 0.7
   * - offset
     - ``vos_mv``, ``vos_abs_mv``
     - OUT less INP at zero OUT pin current
     - 19
     - 0.9
   * - untrimmed
     - ``icross_ma``
     - VDDP current less IMON current at zero OUT pin current, code 16
     - 10
     - 1.3
   * - flagdc
     - ``err_ma``, ``trip_ma``
     - DC sweep of iout from -5 to +5 mA in 0.1 mA steps, the largest abs(iout) at which DUTY disagrees with the sign of iout, and the iout at which DUTY changes
     - 19
     - 1.0
   * - flag
     - ``duty_err_pct``
     - 2 MHz sine from 0.5 to 2.8 V at INP, the switching-stage source at 82.5 mA plus 30 mA and then less 30 mA; after 0.5 us, two periods on a 0.1 ns grid, the share of time that DUTY is high against the share that the OUT pin current is positive, the worse of the two runs
     - 3
     - 1.0
   * - minor
     - ``gain``, ``pm_deg``, ``ugf_mhz``
     - ``minor.py`` moves every gate on XOVER's Q (the two injection copies and the integrating stage's input) to a net of its own in a copy of the netlist and puts a Tian probe between the two; both sensed currents reach Q through the minimum selection, so the probe sees the whole minor loop, with the major loop closed. The gain is read at 1 Hz, and the bench fails when the phase there shows positive feedback.
     - 27
     - 1.6
   * - settle
     - ``ratio``, ``overshoot_pct``, ``settle_ns``
     - 10 mV step at INP at each row 2 condition, 2 us. The ratio is the second overshoot over the first (0 with fewer than two), where overshoots under 5 % of the step are not counted, and the settling time runs to the last point 1 % or more from the final value.
     - 27
     - 12.9
   * - slew
     - ``sr_v_per_us``
     - INP from 0.5 to 2.8 V and back, the switching-stage source at 82.5 mA; the smaller of the rising and falling slew between 20 % and 80 % of OUT
     - 3
     - 0.4
   * - psrr
     - ``psrr_db``
     - follower at 1.65 V, 1 V AC on VDD and then on VDDP, the worse rejection at 1 MHz
     - 3
     - 0.6
   * - reach
     - ``reach_steps``, ``low_ma``, ``high_ma``
     - the untrimmed bench's circuit with the code on one source, an operating point at code 0 and one at code 31 in one sample, each reached again by a DC sweep from code 16 when it is not settled (a negative current, or OUT more than 20 mV from INP); the smaller of (2 mA - I0) and (I31 - 2 mA) over the sample's own code step, (I31 - I0) / 31, and -1 for a negative I0 or I31 under I0
     - 10
     - 1.8
   * - authority
     - ``pg_off_16_ua`` and eleven more; ``pg_off_10ma_ua``, ``pg_off_least_ua``, ``pg_error_ua`` and fifteen more
     - ``authority.py`` runs BIAS, DAC, XOVER and both drivers alone, sweeps the pull-off against the through-current, and reads a pair of drivers alone for their own gate error (see "Crossover error budget"); no row judges it, so only ``signoff sim`` runs it
     - 0
     - 0

The core-minutes are single-thread ngspice times of one run at each of the CI corners, taken from the decks of the CI-form run of 2026-12-21 on the schematic, times the runs of that form. The reach bench's cost is a single run's time at tt, 11 s, times the ten samples. The sweep is there because at tt, -40 C a cold operating point at code 0 fell to ngspice's transient fallback in one sample and returned a state still settling (a crossover current of -0.90 mA), where the sweep reaches 0.88 mA; that run takes 6 min. Sweeping every code from 16 instead failed outright in three of the full form's 270 runs. The CI form also runs four faults, each a deliberate-test-bug patch applied to a copy. ``integrator_disconnected`` puts the copies on DRVP's pull and DRVN's push inputs back on QR at the size of the copies on Q, as before the integrating stage, and must fail ``trim_reach``. ``minor_injection_8x`` raises the minor loop's injection eight times, which sets it ringing at every output point, and must fail the settle row (it repeats the settle bench's 27 runs). Before the integrating stage the fault raised the injection sixteen times; with the stage in place that netlist had no operating point at ff, -40 C, 1.65 V, -100 mA, which voids the row instead of failing it, while at eight times every one of the 27 runs gives a ratio of 0.63 or more (11.1 at tt, 2.8 V, -100 mA). ``flag_inputs_swapped_threshold`` and ``flag_inputs_swapped_duty`` swap the FLAG comparator's inputs and must fail the flag threshold and the flag duty row. The settle bench's 5 % threshold keeps a ring that is damped within a few cycles from reading as ringing: at tt, 27 C, 0.5 V and zero current, on the netlist with 2 um receiving diodes, the step left a 1.8 % and a 1.0 % peak about a 7.7 % dip, which a 1 % threshold read as a ratio of 0.55.

Results
-------

The full form was run on the schematic with ``signoff run signoff/linamp_full.toml`` on 2026-12-21 (21 min on 8 cores). Its trim-reach row ran on an earlier form of the reach deck, which set each code cold and gave one unsettled sample at tt, -40 C, so that row was run again on the present deck with ``signoff sim signoff/linamp_full.toml reach --schematic --corner tt,ss,ff --samples 30 --at temp=-40,27,125``, and its figures are those of the second run. Each cell gives the worst figure over the row's conditions at that process corner and its three temperatures. Rows with samples are taken at tt, 27 C, over 30 samples, except the trim's reach, which is taken over 30 samples at each corner and temperature. The CI form gave the same worst figures wherever its conditions hold them.

.. list-table::
   :header-rows: 1
   :widths: 22 10 23 23 22

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - 1, follower -3 dB
     - >= 10 MHz
     - 12.4 MHz (125 C, 0.5 V, +100 mA)
     - 10.7 MHz (125 C, 0.5 V, +100 mA)
     - 14.7 MHz (125 C, 0.5 V, +100 mA)
   * - 1, 30 samples
     - >= 10 MHz
     - 36.3 MHz
     -
     -
   * - 2, phase margin
     - >= 45 deg
     - 60.5 deg (-40 C, 1.65 V, 0 mA)
     - 60.1 deg (125 C, 2.8 V, +100 mA)
     - 56.3 deg (-40 C, 1.65 V, 0 mA)
   * - 2, 30 samples
     - >= 45 deg
     - 62.5 deg
     -
     -
   * - 3, source and sink
     - >= 100 mA
     - 150 mA (no move of 50 mV up to 150 mA)
     - 150 mA
     - 150 mA
   * - 5, quiescent
     - <= 4 mA
     - 3.55 mA
     - 3.50 mA
     - 3.60 mA
   * - 5, 30 samples
     - <= 4 mA
     - 3.68 mA
     -
     -
   * - 6, offset 3 sigma
     - <= 15 mV
     - 5.99 mV
     -
     -
   * - 6, nominal offset
     - <= 15 mV
     - 1.12 mV
     - 1.11 mV
     - 1.14 mV
   * - flag threshold
     - <= 1 mA
     - 0.2 mA
     - 0.1 mA
     - 0.2 mA
   * - flag threshold, 30 samples
     - <= 1 mA
     - 0.3 mA
     -
     -
   * - flag duty
     - <= 2 %
     - 0.83 %
     - 0.73 %
     - 0.90 %
   * - minor-loop phase margin (own row)
     - >= 45 deg
     - 52.1 deg (-40 C, 1.65 V, +100 mA)
     - 53.4 deg (-40 C, 1.65 V, +100 mA)
     - 50.7 deg (-40 C, 1.65 V, +100 mA)
   * - minor-loop gain (own row)
     - >= 30
     - 410 (125 C, 2.8 V, 0 mA)
     - 754 (125 C, 2.8 V, 0 mA)
     - 204 (125 C, 2.8 V, 0 mA)
   * - settle ratio (own row)
     - < 0.5
     - 0
     - 0
     - 0.42 (-40 C, 2.8 V, 0 mA)
   * - trim reach, 30 samples (own row)
     - >= 2 steps
     - 10.2 (-40 C)
     - 10.0 (-40 C)
     - 10.3 (-40 C)
   * - untrimmed spread (stretch)
     - <= 10 %
     - 5.2 %
     -
     -
   * - slew (stretch)
     - >= 50 V/us
     - **7.90 V/us** (125 C)
     - **7.24 V/us** (125 C)
     - **8.71 V/us** (125 C)
   * - PSRR at 1 MHz (stretch)
     - >= 40 dB
     - **26.5 dB** (125 C, VDD)
     - **25.5 dB** (125 C, VDD)
     - **27.6 dB** (125 C, VDD)

Row 4 waits for the trim bench, which comes with the calibration. Without mismatch the untrimmed crossover current at code 16 is 1.94, 1.95 and 1.97 mA at 0.5, 1.65 and 2.8 V (``signoff sim signoff/linamp.toml untrimmed --schematic --corner tt --samples 0 --at vout=0.5,1.65,2.8``, 2026-12-21), against 2.07 mA by design, and every sample at every corner and temperature of the full form lies at least 10.0 code steps inside the trim's range (see "Crossover error budget"). Every other row of the specification and every row of the design's own holds on the schematic at every corner, temperature and sample. The flag bench's sine needs 14.4 V/us, more than the amplifier slews, so OUT follows INP late near the rails and the OUT pin current is positive for 26 % and 78 % of the period instead of the planned 32 % and 68 %. The flag is held against that current, so its figure stands.

The slew rate is the error amplifier's tail current into Cm1: 25 uA over 3.0 pF is 8.3 V/us, which the bench's 7.2 to 9.0 V/us follow, and in the slew run E sits near VREF while OUT ramps. Reaching 50 V/us with a single class-A tail needs about 150 uA in it or a sixth of Cm1, each of which moves the unity-gain frequency six times. The VDD rejection is the weaker of the two at every corner (VDDP gives 64 to 76 dB).

Corner study
------------

The first full-form run on the schematic (2026-12-21, before the changes below) missed in three ways. Three loop runs and one flagdc run at -40 C, 2.8 V and -100 mA gave no operating point. Row 2 under mismatch fell to 16.7 deg in one sample and under 45 deg in five, each a sample with a low untrimmed crossover current (0.15 to 1.06 mA), and to 42.6 deg at ff, -40 C, 1.65 V, 0 mA. Row 1 fell to 7.79 MHz at ss, 125 C, 0.5 V, +100 mA, where the follower's bandwidth lay below the unity-gain frequency of a loop with 75 deg of margin.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason and result
   * - VSW, a divider of its own for the EA's steering switch (BIAS draws 40 uA more)
     - A copy of the loop bench with INP and INN driven together showed OUT moving 0.23 of the input at 10 MHz at ss, 125 C, 0.5 V, +100 mA, where the error amplifier alone, on a fixed E, gave 0.001. The switch's gate capacitance carried the input common mode from the tail node onto VREF, which the drivers compare with E. With VSW apart, OUT moves 0.001 of the common mode there, and the full form of that netlist gave 10.7 MHz at that point, 57.9 deg at ff, -40 C, 1.65 V, 0 mA, and 54.8 deg at least over the 30 samples (2026-12-21, before the integrating stage).
   * - Switching-stage source constant in the AC and transient benches, held to 0.1 V to VDD - 0.1 V in the DC benches, and ``optran 1 1 1 10n 20u 0``
     - The operating point at -40 C, 2.8 V, -100 mA. With the 1 F that froze the following source in the loop bench, ngspice's transient fallback also returned a state with no switching-stage current, so that fallback was not a valid operating point either.
   * - Receiving diodes and their copies at L = 1 um instead of 2 um (MRP, MAC, MFP, MC 80 um; MRN, MBC, MFN 160 um)
     - The minor loop's margin was 35.5 to 43 deg at +100 mA at every corner. In a copy of the minor bench that printed every node of the loop at tt, 27 C, 1.65 V, +100 mA, the sensed current at GSN lagged NG by 35 deg at the minor loop's 10 MHz unity gain, from the diode node's pole near 18 MHz (0.5 mS into about 4.3 pF of gates). Halving L halves that capacitance, and the least margin rises to 52.5 deg. The copies' matching falls by about the root of 2, which the crossover error budget weighs.

The minor-loop gain at 125 C is set by the drivers' output conductance. At ff, 125 C the PMOS needs only 0.49 V of gate drive for its crossover current, so PG sits 0.49 V below VDD, while the cascoded push mirror needs about 0.45 V for its two saturation voltages (0.22 and 0.23 V). Its cascode enters triode (0.15 V across it), the driver's DC gain in ``benches/linamp/driver.sp`` falls from 1,040 at tt, 27 C to 111, and the minor-loop gain from 132 to 13. NG is in the same position against VSS. Three attempts moved the mirrors' cascode bias so that the main devices keep less of the headroom. The table gives the minor bench's gain at 1.65 V and zero current but where named, run on 2026-12-21 on netlists written from copies of ``netlist.py`` with the bias changed, which were not kept:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Cascode bias diodes (PCASD PMOS, NCASD NMOS)
     - ff, 125 C
     - tt, 125 C
     - tt, 27 C
     - ss, -40 C, 0.5 V, -100 mA
   * - 5 um by 8 um, 0.5 um by 4 um (the design)
     - 13.3
     - 24.7
     - 132
     - 304
   * - 5 um by 5 um, 1.0 um by 4 um
     - 21.9
     - 31.3
     - 64.7
     - 123
   * - 5 um by 4 um, 1.5 um by 4 um
     - 18.2
     - 21.7
     - 34.2
     - 62.1
   * - 5 um by 6 um, 0.8 um by 4 um
     - 20.6
     - 34.0
     - 90.2
     - 178

None reaches 30 at ff, 125 C, because the headroom given to the cascode at one corner is the main devices' triode at the others, and each cut the gain elsewhere by 1.5 to 5 times. The design keeps its bias. The integrating stage of the crossover error budget takes the minor loop's DC gain off the drivers' output conductance, and with it the full form gives a gain of 204 at least (ff, 125 C, 2.8 V, zero current), which the hand analysis follows within 1.25.

The sense regulators do not hold SX at X at full current. At 100 mA the sensed current is 1 mA, and the receiving diode's drop at that current leaves the sense cascode too little voltage, so the regulator's output runs to its rail: at tt, -40 C, 2.8 V, -100 mA X of the NMOS array sits at 1.85 V and its SX at 1.73 V (an operating point of the loop bench on the design as it stands, 2026-12-21). The plan asks the regulators to hold up to 1 mA. Rows 1 to 6 do not see it, because XOVER clips each sensed current at 40 uA and the flag only compares the two, but the sensed current at full load is not a 1:100 copy, and the operating points near there were the hard ones to converge.

The samples that lost their margin before these changes had low crossover currents, which also lower the output stage's gm at idle. In the full form of the netlist before the integrating stage the least margin over 30 samples was 54.8 deg, in a sample whose untrimmed crossover current was 1.01 mA. With the integrating stage every sample's crossover current lies within 1.73 to 2.16 mA at mid code (the budget's full draw), and the least margin over the 30 samples is 62.5 deg.

Crossover error budget
----------------------

``python3 -m timpa.analysis.budget`` (``make budget``) splits the crossover current's spread under mismatch among the matched groups of its path. It runs the untrimmed bench at tt, 27 C, 1.65 V, zero current and code 16 over 30 samples, once with every device drawing and once for each group with the kit's ``mm_ok`` set to 0 on every other part, so that each group's sigma counts every term that the kit draws: threshold, mobility, and a width and length draw of 3 nm per instance. Parts that no group names form a group of their own. The schematic writes each device as one instance, while an extraction makes each finger an instance with its own size draw, so the schematic's spread is the pessimistic one. The full draw uses the seeds of the sign-off's samples, so its sigma is the untrimmed spread row's.

On the netlist of the corner study, before the integrating stage (run of 2026-12-21 with the same script), the full draw's sigma was 0.683 mA about a mean of 2.017 mA (33.9 %), and the groups' root-sum-square 0.747 mA. The drivers' mirrors and pairs made up 97 % of the variance, because every current error at a gate reached the crossover current through the proportional injection of 0.015 alone:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Group
     - Sigma before (mA)
     - Sigma now (mA)
   * - DRVP turn-around mirror
     - 0.360
     - 0.014
   * - DRVP push mirror
     - 0.347
     - 0.013
   * - DRVN turn-around mirror
     - 0.307
     - 0.012
   * - DRVN push mirror
     - 0.294
     - 0.011
   * - DRVP pair
     - 0.185
     - 0.007
   * - DRVN pair
     - 0.175
     - 0.007
   * - DRVN pull mirror
     - 0.164
     - 0.006
   * - DRVP pull mirror
     - 0.163
     - 0.006
   * - XOVER diodes and copies
     - 0.065
     - 0.061
   * - sense devices
     - 0.049
     - 0.045
   * - XOVER injection copies (the copies on QR before)
     - 0.041
     - 0.002
   * - receiving diodes and copies
     - 0.020
     - 0.018
   * - DAC units and switches
     - 0.016
     - 0.014
   * - 20 uA bias against its replica
     - 0.011
     - 0.011
   * - every group, root-sum-square
     - 0.747
     - 0.089
   * - full draw
     - 0.683
     - 0.101

The levers were taken in the order of the architecture, and the first was enough. The integrating stage of "Circuits" puts DC gain in the minor loop ahead of the injection, so a gate current error is taken up at I and the drivers' groups fall 26 times. The reach of the trim was measured with ``benches/linamp/reach.sp`` (codes 0 and 31 in one sample) over the 30 samples at tt, 27 C, 1.65 V:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Design
     - Sigma over mean at code 16
     - Samples under two steps
     - Least margin (steps)
   * - corner study, no integrating stage
     - 33.9 %
     - 7 of 30
     - -3.31
   * - integrating stage (the design)
     - 5.2 %
     - 0 of 30
     - 10.76

The first row's figures come from a run of an earlier form of the reach deck, which set each code cold, on that netlist with the sign-off's seeds (2026-12-21). In two of its samples code 31 drove the crossover current to 67 and 177 mA, where the sensed currents passed XOVER's clip and the minor loop let go. The untrimmed spread stretch row is met, and the trim's reach is the project row ``trim_reach``: at least two code steps on each side of 2 mA in every sample, 10 samples in the CI form and 30 at every corner and temperature in the full form.

The budget of the design as it stands, written by the script:

.. include:: linamp_budget.rst

XOVER's own diodes and copies now lead (the group holds Q's and QR's diodes, whose difference the integrating stage holds at zero), with the sense devices next. The drivers' input offsets no longer set the spread.

``benches/linamp/authority.py`` places BIAS, DAC, XOVER and both drivers without the rest, with E tied to VREF and the gates held at VDD - 0.65 V and 0.65 V, and prints the current that XOVER sets into each gate with both sensed currents at 100 uA (pull-off) and at zero (push-on), at codes 0, 16 and 31. With no loop around it the integrating stage sits at a rail, so these are the largest currents. At tt, 27 C (``signoff sim signoff/linamp.toml authority --schematic --corner tt``, 2026-12-21):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Code
     - PG pull-off (uA)
     - NG pull-off (uA)
     - PG push-on (uA)
     - NG push-on (uA)
   * - 0
     - 83.8
     - 88.6
     - 236
     - 229
   * - 16
     - 67.1
     - 71.9
     - 303
     - 295
   * - 31
     - 51.4
     - 56.1
     - 358
     - 350

By hand the pull-off is (bias + clip - reference) x 0.5 x 3, the reference side's copy being off: 75, 59 and 44 uA. ``tests/test_linamp_authority.py`` holds the bench within 30 % of that at each code. It reads 12 to 27 % high because the clipped copies carry 42 and 44 uA, not 40, and the copies on Q, their drains near 2 V against the diode's 0.9 V, carry 0.57 of its current, not 0.5. The clip sits 11 to 13 uA above the top reference of 30.7 uA. With only XOVER's and the DAC's groups drawing, over the sign-off's 30 seeds at tt, 27 C, the pull-off at code 31 spreads by 1.3 uA (PG) and 1.6 uA (NG) in sigma, 0.8 and 0.9 uA of clip less reference, about a fourteenth of the margin (a copy of the authority deck on a netlist masked as in the budget, 2026-12-21, not kept). With every device drawing (``signoff sim signoff/linamp.toml authority --schematic --corner tt --samples 30``), the drivers' own gate errors at E = VREF spread the pull-off by 18 uA, and its least value over the 30 samples is 11.8 uA, at PG and code 31.

The same deck then sweeps both sensed currents together from 0 to 6.05 mA at code 31, whose reference leaves the least clipped pull-off, and prints the pull-off at each gate against the through-current (the sensed current times the sense ratio of 100), and its least value from the 4 mA clip to 600 mA. A second pair of drivers on a BIAS of their own, their XOVER lines open, gives the drivers' own gate error at E = VREF, each gate's current in the on sense. At tt, 27 C (``signoff sim signoff/linamp.toml authority --schematic --corner tt``, 2026-12-21):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Through-current (mA)
     - PG pull-off (uA)
     - NG pull-off (uA)
   * - 2 (under the target: the open integrating stage sits at its high rail)
     - -237
     - -229
   * - 4 (the clip)
     - 47.3
     - 52.1
   * - 5, 10, 30, 100 and 600
     - 51.3 to 51.4
     - 56.1
   * - least from 4 to 600
     - 47.3, at 4 mA
     - 52.1, at 4 mA

Past the clip the pull-off stays at the clipped path's value, however large the through-current: this is the second state of design review finding 21, and the path that grows with the through-current is open work (``tests/test_linamp_authority.py`` lists the growth as a miss). Over tt, ss and ff at -40, 27 and 125 C with 30 samples each (``signoff sim signoff/linamp_full.toml authority --schematic --corner tt,ss,ff --at temp=-40,27,125 --samples 30``, 2026-12-21), the drivers' own gate error in the on sense has a sigma of 15.9 uA at PG and 11.5 uA at NG at tt, 27 C and reaches 59.0 uA at PG and 34.0 uA at NG (both at ff, -40 C). The least pull-off past the clip, always at 4 mA, falls to 2.6 uA at PG and 29.0 uA at NG. The second pair of drivers draws its own mismatch, so in each run it stands for another sample of the drivers, not for the pair that XOVER drives. In 19 of the 270 runs PG's least pull-off is under that second pair's PG gate error, and in 1 run NG's: once both currents are past the clip and the integrating stage has reached its low rail, a pull-off that small loses to a gate error that large.

Plots
-----

The loop gain, its phase and the follower response at tt, 27 C at the nine output points, and the offset over the 30 samples of the full-form run above, were made by ``python3 benches/linamp/plots.py`` (``make plots``) on 2026-12-21:

.. image:: linamp_loop_tt.png

.. image:: linamp_offset.png

Hand analysis against ngspice
-----------------------------

``timpa.analysis.schematic`` builds the nested loop of ``doc/analysis.rst`` from an operating point of the schematic and holds its unity-gain frequency, phase margin, driver poles and minor-loop gain against the loop bench, an open-loop AC of each driver and the minor-loop bench at every condition of rows 1 and 2 (``make hand``, table in ``doc/analysis.rst``). ``tests/test_linamp_loop.py`` runs one tt and one ss, 125 C condition in CI. In the run of 2026-12-21 on the present netlist the unity-gain frequency, phase margin, NMOS driver pole and minor-loop gain agree within 1.32 at every one of the 81 conditions. The PMOS driver pole does not at 10 conditions, all at -40 C, which the analysis document lists.

Device sizes
------------

The table is written by ``make sizes`` from the same netlist, and ``tests/test_linamp_loop.py`` compares it with the committed file. Sizes are the total width, length and finger count of each device in the part's cell.

.. include:: linamp_sizes.rst
