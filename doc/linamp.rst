linamp
======

``linamp`` is the class-AB linear stage of the envelope-tracking supply modulator. It follows INP at OUT into 20 ohm parallel 50 pF while a switching stage beside it carries the mean load current, and it reports on DUTY whether its PMOS or its NMOS output device carries more current. An error amplifier drives one driver for each power gate, the compensation is nested Miller (Cm1 from OUT to E, Cm2 from OUT to each gate), and a crossover minor loop holds the smaller of the two output currents at 100 times a trimmed reference. The PMOS and NMOS sense devices sit inside the power arrays at 1:100, and a regulator on each side holds the sense device's intermediate node at that of the main device, except near full current (see "Corner study").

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
     - a copy of the PMOS sense current, sourced into a pin held between 0.5 and 2.8 V. It reads high at the crossover current (24 uA at code 16, tt, 27 C, in the run of "Blocks") and does not follow the sense current past a few tens of microamps (see IMON in "Circuits")

The pin list follows this order, and the top subcircuit's ports are checked against it when the netlist is written.

Blocks
------

Each block is a subcircuit of its own (``linamp_bias`` and so on), so the netlist reads as the block diagram. The supply currents were measured by ``python3 benches/linamp/blocks.py build/linamp/blocks`` on 2026-12-22 (tt, 27 C, vout 1.65 V, zero OUT pin current, code 16), which meters each block's VDD and VDDP connection in a copy of the netlist.

.. list-table::
   :header-rows: 1
   :widths: 12 58 15 15

   * - Block
     - Function
     - VDD current
     - Plan
   * - BIAS
     - IREF into the master diode, bias lines of 2.5 uA units, cascode gates, VREF and VSW at VDD/2, output cascode gates, the bias detector and its HOLD and HOLDB lines
     - 108 uA
     - 0.10 mA
   * - EA
     - rail-to-rail error amplifier with tail steering, folded cascode into E, E held at VREF during the hold
     - 92 uA
     - 0.40 mA
   * - DRVP
     - NMOS pair from E against VREF, 1:3 push, 1:1 turn-around and 1:3 pull on PG, PG's hold switch to VDDP
     - 1.95 mA
     - 1.5 mA
   * - DRVN
     - the same on NG at half the current, NG's hold switch to VSS
     - 1.02 mA
     - 0.8 mA
   * - COMP
     - Cm1 3.0 pF from OUT to E, Cm2 4.0 pF from OUT to PG and to NG
     - none
     - none
   * - POWER
     - MP 8 mm and MPC over it, MN 4 mm and MNC, sense at 1:100, guard rings
     - 1.96 mA from VDDP
     - crossover only
   * - SENSE
     - one regulator per side holding SX at X, the PMOS side's with a 0.5 pF capacitor on its pass gate, and the receiving diodes
     - 37 uA
     - 0.15 mA
   * - XOVER
     - clipped copies of both sensed currents, minimum selection, difference from the DAC reference into both drivers, an integrating stage on that difference, and the stack pull-off past the clip
     - 238 uA
     - 0.10 mA
   * - DAC
     - 5-bit current DAC, 10 uA + code x 0.667 uA, sunk from XOVER, and the reference's soft start
     - 0.6 uA; the reference is drawn through XOVER
     - 0.05 mA
   * - FLAG
     - current comparison of the two sensed currents, three inverters to DUTY
     - 45 uA
     - 0.05 mA
   * - IMON
     - copy of the PMOS sense current to the pin
     - 49 uA, 24 uA of it in IMON
     - in IMON

The total VDD current is 3.54 mA in the same run, against 4 mA for row 5. The device sizes of every block are in the table at the end of this document.

Circuits
--------

**BIAS.** The IREF current enters a diode of 15 DAC units (each 2 um by 4 um) over an HV NMOS switch held on by VDD, so the DAC's units are copies of IREF with no mirror between them. A second 15-unit copy feeds the PMOS master PBIAS with 10 uA, and a 2.5 uA PMOS copy feeds the NMOS master NBIAS. Every bias source is a whole number of fingers of 5 um by 2 um at 2.5 uA each (5 uA for the drivers' 10 um fingers). NCAS and PCAS are long diodes for the error amplifier's cascodes. NCASD and PCASD set the drivers' wide-swing cascode mirrors so that the main devices keep about 0.3 V across them. VREF is the middle of an rppd divider of two sections of four 0.5 um by 20 um units, drawing 40 uA, and VSW, the gate of the EA's steering switch, is the middle of a second divider of the same cell. The switch's gate capacitance carries the input common mode from the EA's tail, and on a shared line that reached the drivers, which compare E with VREF, as a differential input. The output cascode gates are tied off by an NMOS to VSS (PCG) and a PMOS to VDD (NCG), so both cascodes are hard on.

BIAS also holds the bias detector, which sends HOLD (and its complement HOLDB) to the gates' hold switches, the error amplifier, XOVER and the DAC. Node H is pulled up by an always-on PMOS of 0.5 um by 40 um (its gate on VSS, about 1 uA: 0.8 uA at ss, 125 C and 1.5 uA at ff, -40 C) and pulled down by one 2.5 uA unit of NBIAS, so H falls once the unit carries more than the pull-up, at an IREF of four times the pull-up current. The detector needs no bias line, because every bias line is missing when it must act. NBIAS is the slowest line to come up (its 2.5 uA master charges the drivers' tails), and the drivers' cascode gate PCASD follows it, so H is followed by a release delay: an inverter raises DL at once when H rises, and a pull-down of 0.3 um by 200 um (about 0.45 uA) discharges DL's 0.9 pF MOS capacitor after H falls, so HOLD lets go about 4 us later. Two inverters make HOLDB and HOLD from DL. Every weak node of the detector sits near VSS in operation, where gmin stepping also pulls it, so the DC solvers do not pass through the held state; an earlier form whose delay node rose slowly to VDD stopped gmin and source stepping of the quiescent bench at eight of its nine CI conditions.

**EA.** The PMOS pair has 160 um by 1 um per device and the NMOS pair 40 um by 1 um. A 25 uA PMOS tail feeds the PMOS pair, and a PMOS switch of 80 um by 1 um on the same tail node, gated by VSW, takes that current once the input common mode rises toward VREF and mirrors it 1:1 into the NMOS pair's tail. Both pairs work near weak inversion, so their sum of gm stays nearly constant as the current moves between them. The drains fold into 30 uA sources with cascodes to E, and a low-voltage cascode mirror at the bottom. INP is on the B device of both pairs, so E falls when INP rises. The path from E through the drivers and the output devices is then inverting, which Cm1 needs to act as a Miller capacitor.

**DRVP and DRVN.** Each driver is an NMOS pair (80 um by 1 um a device) from E against VREF with a tail of 0.6 mA (DRVP) or 0.3 mA (DRVN). The pair's drains enter the PMOS push mirror (1:3) and the PMOS turn-around (1:1), whose output enters the NMOS pull mirror (1:3). The driver is non-inverting from E to its gate. The push and pull mirrors are cascoded, because every current error at PG or NG enters the crossover current through the minor loop. The minor loop keeps the off-side device at its crossover current, so PG stays below about 2.64 V and NG above about 0.66 V at tt, and the cascodes' headroom costs no swing.

Each gate has a hold switch beside its driver: a PMOS of 40 um by 0.5 um from PG to VDDP, gated by HOLDB, and an NMOS of 20 um by 0.6 um from NG to VSS, gated by HOLD. They are sized to hold the gates against the mirrors' full current at part bias, and off, with the whole supply across them, they leak at most 0.64 nA at ss, 125 C (the hold bench), under a millionth of the least crossover current. While HOLD is asserted an NMOS of 1 um by 0.6 um in the error amplifier also ties E to VREF, so that both drivers stand balanced when the gates are let go.

**SENSE.** On the PMOS side an NMOS pair compares X with SX and drives a PMOS pass device (80 um by 0.5 um, well on SD) between SD and the receiving NMOS diode (80 um by 1 um), whose gate line GSP carries the copies. On the NMOS side X runs from about 0.5 to 2.25 V, and the NMOS pass device between SD and the receiving PMOS diode (160 um by 1 um, gate line GSN) needs its gate at SD plus a body-affected VGS, about 3.1 V at the top of that range. A PMOS-input stage cannot reach that, so X and SX are first shifted up by matched PMOS source followers (well on source) into an NMOS pair with a PMOS load. At tt, 27 C and 1.65 V both regulators hold SX within 15 mV of X.

The PMOS-side pair's output AP carries a MIM capacitor of 0.5 pF to VDD, one unit of 18.2 um in a ring of dummy units, which is that regulator's dominant pole. The pass device's source follows AP, so its gate loads AP very little, and without the capacitor AP, the load mirror's node LP and the sense cascode's node at 20 uA put their poles near the loop's unity gain, with no margin left at -40 C. The NMOS side's pass gate AN carries no capacitor (see "Sense regulators").

**XOVER.** A copy of each sensed current passes through a clip device in series with a diode. The clip device's gate comes from a replica stack at 40 uA, so each copy follows its sensed current up to about 40 uA and no further. With a and b the clipped PMOS and NMOS currents, a copy of a into node M meets a copy of b out of it, and the excess of a over b flows in diode D1. Node Q takes a, gives back that excess and the DAC reference, and takes a 20 uA bias, so its diode carries 20 uA + min(a, b) - Iref. Copies of that diode at 1:2 draw from DRVP's push input and DRVN's pull input, and two copies driven by the integrating stage below draw from the other two inputs. When min(a, b) exceeds the reference, PG rises and NG falls, and both output currents drop. The gain from the sensed main current into each gate is 0.5 x 3 / 100 = 0.015.

The integrating stage compares Q with the diode QR, which carries the 20 uA bias alone, and drives the gates of the copies on DRVP's pull input and DRVN's push input. It is a PMOS pair of 4 um by 20 um a device on a 2.5 uA tail with an NMOS mirror load of 2 um by 40 um, and its output I carries a 1.0 pF MIM capacitor, one 25.8 um unit in a ring of eight dummy units (6,000 um2 of MIM in all). Those two copies are 5 um by 4 um, so that I sits near 1.0 V at tt, close to the load diode's 1.3 V, where the stage's output devices stay in saturation. Above about 230 kHz the stage adds little to the proportional path, so the minor loop's margin at its 7 to 14 MHz unity gain is that of the path through Q. At DC it takes up any standing current error at the gates, so the crossover current is set by min(a, b) = Iref and not by the drivers' mirrors. In simulation its DC gain is set by the 100 Mohm shunt, which ngspice puts on I and on the inner nodes of the two gates and two MIM units on it: Q to I is 66 at tt, 27 C, 1.65 V, zero current. While HOLD is asserted an NMOS of 1 um by 0.6 um holds I at VSS, the stage's less-current end.

Past the clip the path through Q is fixed, so a stack path makes the pull-off grow with the through-current (design review finding 21). Quarter copies of both sensed currents (2 of the receiving NMOS diode's 8 fingers, 4 of the receiving PMOS diode's 16) each meet a 10 uA threshold from PBIAS or NBIAS, so that a diode on each side carries that side's excess over 10 uA, the clip's share (4 mA in the stage). The two excesses drive two NMOS devices in series under a PMOS diode, so the branch carries the smaller, and a copy of it at 1:2 draws from DRVP's push input and DRVN's pull input, which turns both gates off. The lower device copies the NMOS side's excess twice over, so that with equal excesses it leaves the upper one the headroom to carry its own. Each excess is exactly zero while its side is under the clip, so at full load in either direction the off side keeps the branch shut whatever the on side carries. The hand gain is 3 x 2 / 400 = 15 uA at each gate per mA of through-current.

**DAC.** 15 base units and 2^k units for bit k, each group over its own HV NMOS switch (2 um by 0.45 um a unit) gated by TRIM[k] at 1.2 V, sink 10 uA + code x 0.667 uA from Q. The crossover target is 100 times that, 2.07 mA at code 16.

The DAC also starts the reference softly. While HOLDB is low a PMOS pulls SS to VDD, and an NMOS of 1 um by 4 um on SS draws about 60 uA from a PMOS diode whose 1:1 copy feeds Q, more than the top reference of 30.7 uA. After the release a pull-down of 0.3 um by 200 um discharges SS's 0.9 pF MOS capacitor, so the copy falls to nothing over about 4 us and the reference seen at Q rises from below zero to the code's value. At rest SS sits at VSS and the copy only leaks into Q, and no device stands in the units' gate line.

**FLAG.** Node F is pulled up by a PMOS copy of the NMOS sense current and down by an NMOS copy of the PMOS sense current, so F is low while the PMOS carries more. Three inverters (NMOS 2 um by 0.6 um, PMOS 4 um by 0.5 um) turn F into DUTY.

**IMON.** An NMOS copy MC of the PMOS sense current drives a PMOS cascode mirror whose output is the pin. The cascode gate is PBIAS, which by hand keeps the output in saturation up to about 2.9 V at the crossover current. The pin is not a 1:1 copy. At the crossover current it reads high, because MC sits near 2 V of drain voltage against the receiving diode's 0.8 V: the run of "Blocks" gives 24 uA in IMON at code 16, tt, 27 C, and probe decks on the schematic (not kept) at zero OUT current, OUT 1.65 V and code 16, with IMON held at 0.5, 1.65 and 2.8 V, gave 19 to 32 % above the PMOS sense current over tt, ss and ff at -40, 27 and 125 C (25.5 uA for 20.4 uA at tt, 27 C). Past a few tens of microamps it does not follow the sense current, because the cascode gate at PBIAS leaves the mirror no headroom much above 40 uA: sourcing 50 and 100 mA, with about 0.5 and 1 mA of sense current, the same decks gave 39 to 43 uA at every corner and IMON voltage. The block alone, fed a known current into the receiving diode, gave the same figures.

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
   * - XOVER at 238 uA instead of 0.10 mA
     - The clip replicas (40 uA each), the 20 uA bias with its replica, and the stack path's quarter copies, which at crossover carry about 5 uA each into their 10 uA thresholds.
   * - An integrating stage in XOVER, its copies at 5 um by 4 um
     - The crossover error budget (below). With the copies at the size of those on Q (5 um by 1 um) the stage's output sat at 0.73 V at ff, -40 C, 2.8 V, where its load device, at 1.26 V of gate drive, was at the edge of saturation; at 4 um length the copies put it near 1.0 V. The load is 40 um long because its threshold error reaches the input as its gm over the pair's, which falls with its length.

Simulation
----------

The benches in ``benches/linamp/`` are plain ngspice decks run by ``signoff run signoff/linamp.toml`` (CI form: tt 27 C, ss 125 C and ff -40 C, and 10 samples at tt) and ``signoff/linamp_full.toml`` (every corner at -40, 27 and 125 C, 30 samples). Both include ``signoff/linamp.common.toml``, which lists the cell and the benches and sets Gear integration for every simulation. The start-up, IREF-absent, hold and regulator decks run without a shunt ("Start-up" and "Sense regulators"), and every other deck sets ``rshunt=1e8`` itself: with the shunt the operating point converges from gmin or source stepping at most conditions, where without it some did not. The 100 Mohm shunt on every node draws 10 nA per volt, against the design's smallest currents: 0.04 % of the DAC's 20.7 uA at mid code on its 0.75 V output node, 0.5 % of the 2.5 uA tail of XOVER's integrating stage at the 1.3 V of its load diode, and the DC gain of that stage, which the shunt on I sets ("Circuits"). ``method=gear`` is for the rest. With the integrating stage in XOVER, gmin and source stepping fail at some -40 C conditions, and ngspice's transient fallback under the trapezoidal rule either stopped on a time step too small at IREF or returned a state still moving (OUT at 2.35 V for 2.8 V). Under Gear integration the fallback at ff, -40 C, 2.8 V, zero current returns the operating point that gmin stepping finds when given ``.nodeset`` values for I and its load diode, 3.5739 mA of VDD current in both (2026-12-21). Every bench carries such a ``.nodeset`` as a start, and the transient benches run under the same method. The fallback is not always right: at tt, -40 C, code 0, one sample's 20 us from zero ended with OUT at 2.24 V and I wound down to 0.36 V, a crossover current of -0.90 mA, so the reach bench reaches such a code again by DC sweeps. In the full form the fallback still serves the loop, drive, quiescent, offset and flagdc benches at some -40 C conditions, mostly at 2.8 V, and signoff notes it. With the hold-off in place the CI form of 2026-12-22 took seven operating points from it: drive, quiescent and offset at ff, -40 C, 2.8 V, flagdc there and at 1.65 V, flagdc in one sample at tt, and the minor bench at ff, -40 C, 2.8 V, -100 mA (a command, whose log signoff does not read), where on the clean-clone run of db15817, before the hold-off, only flagdc at ff, 2.8 V and one sample each of flagdc and reach did. Adding ``.nodeset`` values for the stack path's and the soft start's nodes made the quiescent bench fall back at ff, 1.65 V as well, so they were not kept. The trim-reach bench lost 1 of the full form's 270 runs, sample 15 at ss, -40 C, which found no operating point at code 0 or code 31 by any method. Which runs are lost moves with any change to the netlist: on the netlist before the PMOS sense regulator's capacitor they were samples 7, 12 and 18 at tt, -40 C, and in a copy of sample 12 there a 20 us transient from zero (what the fallback runs) ended in a limit cycle of OUT between 1.33 and 2.25 V at about 5 MHz until its time step collapsed at 49 us. The DC benches' switching-stage source follows OUT, which cancels the 20 ohm load in a transient and leaves the loop driving 50 pF alone. The 269 runs that converged lie at least 10.8 code steps inside the trim's range. Those figures were held only against the same bench at the neighbouring output voltages (at tt, -40 C the VDD current is 3.510 mA at 2.8 V and 3.518 mA at 1.65 V, the offset 0.69 and 0.60 mV), not against a converged operating point.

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
     - ``authority.py`` runs BIAS, DAC, XOVER and both drivers alone, sweeps the pull-off against the through-current, reads the stack path's gain, and reads a pair of drivers alone for their own gate error (see "Crossover error budget"); no row judges it, so only ``signoff sim`` runs it
     - 0
     - 0
   * - startup
     - ``end_err_pct``, ``peak_ma``, ``op_ma``, ``end_ma``, ``release_us``
     - ``startup.py``: the operating point of ``startup_op.sp`` without a shunt, then the transient of ``startup.sp`` from every node at 0 V, at six starts and codes 0, 16 and 31 (see "Start-up")
     - 54
     - 25.0
   * - absent
     - ``through_ma``, ``hold_end_v``
     - supplies ramped with IREF absent for 40 us, the gates and the detector's nodes started at each rail, the largest through-current
     - 12
     - 2.4
   * - hold
     - ``iref_detect_ua``, ``iref_release_ua``, ``delay_us``, ``hold_leak_p_na``, ``hold_leak_n_na``
     - IREF ramped from 0 to 10 uA after the supplies, the IREF at which H and HOLD fall, and the gate hold switches alone, off
     - 3
     - 0.9
   * - regulator
     - ``ring_p``, ``ring_n``, ``pm_p_deg``, ``pm_n_deg``, ``ugf_p_mhz``, ``ugf_n_mhz``, ``gain_p``, ``gain_n``
     - ``regulator.py``: for each side a Tian probe at the sense regulator's pass gate, with every other loop closed, then a kick of 0.2 uA for 2 ns into that gate under the trapezoidal rule, 2 us in steps of at most 0.1 ns; the ring is the gate's peak-to-peak swing from 1.5 to 2 us over that in the 0.5 us from the kick (see "Sense regulators")
     - 9
     - 14.3

The core-minutes are single-thread ngspice times of one run at each of the CI corners, taken from the decks of the CI-form run of 2026-12-21 on the schematic, times the runs of that form. Those of the startup, absent and hold benches are the summed run times of the CI-form run of 2026-12-22, with eight runs at a time on eight cores. That of the regulator bench is the summed run time of its nine runs in the CI-form run of 2026-12-22, beside the other benches on eight cores. The reach bench's cost is a single run's time at tt, 11 s, times the ten samples. The sweep is there because at tt, -40 C a cold operating point at code 0 fell to ngspice's transient fallback in one sample and returned a state still settling (a crossover current of -0.90 mA), where the sweep reaches 0.88 mA; that run takes 6 min. Sweeping every code from 16 instead failed outright in three of the full form's 270 runs. The CI form also runs six faults, each a deliberate-test-bug patch applied to a copy. ``sense_regulator_pole_removed`` takes the capacitor off AP and must fail ``sense_ring_p`` ("Sense regulators"). ``gate_hold_removed`` takes both gates' hold switches off and must fail ``absent_through`` ("Start-up"). ``integrator_disconnected`` puts the copies on DRVP's pull and DRVN's push inputs back on QR at the size of the copies on Q, as before the integrating stage, and must fail ``trim_reach``. ``minor_injection_8x`` raises the minor loop's injection eight times, which sets it ringing at every output point, and must fail the settle row (it repeats the settle bench's 27 runs). Before the integrating stage the fault raised the injection sixteen times; with the stage in place that netlist had no operating point at ff, -40 C, 1.65 V, -100 mA, which voids the row instead of failing it, while at eight times every one of the 27 runs gives a ratio of 0.63 or more (11.1 at tt, 2.8 V, -100 mA). ``flag_inputs_swapped_threshold`` and ``flag_inputs_swapped_duty`` swap the FLAG comparator's inputs and must fail the flag threshold and the flag duty row. The settle bench's 5 % threshold keeps a ring that is damped within a few cycles from reading as ringing: at tt, 27 C, 0.5 V and zero current, on the netlist with 2 um receiving diodes, the step left a 1.8 % and a 1.0 % peak about a 7.7 % dip, which a 1 % threshold read as a ratio of 0.55.

Results
-------

The full form was run on the schematic with ``signoff run signoff/linamp_full.toml`` on 2026-12-23 (45 min on 8 cores), on the netlist with the PMOS sense regulator's capacitor. Its trim-reach row lost 1 of its 270 runs, sample 15 at ss, -40 C, whose operating point at code 0 or code 31 neither gmin nor source stepping found, and whose transient fallback stopped on a time step too small, so the row stands unmet in ``signoff/pending`` ("Simulation"). In the same run the start-up script found no operating point at ss, -40 C, code 16, from a degree under the corner or from 27 C, which voided 6 of the 162 start-up runs. The script now also starts a degree over the corner, and the start-up rows below come from ``signoff sim signoff/linamp_full.toml startup --schematic --corner tt,ss,ff`` of the same day, in which all 162 runs hold. Each cell gives the worst figure over the row's conditions at that process corner and its three temperatures. Rows with samples are taken at tt, 27 C, over 30 samples, except the trim's reach, which is taken over 30 samples at each corner and temperature. The CI form of 2026-12-22 on the same netlist gave the same worst figures wherever its conditions hold them.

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
     - 10.8 MHz (125 C, 0.5 V, +100 mA)
     - 14.7 MHz (125 C, 0.5 V, +100 mA)
   * - 1, 30 samples
     - >= 10 MHz
     - 35.4 MHz
     -
     -
   * - 2, phase margin
     - >= 45 deg
     - 60.3 deg (-40 C, 1.65 V, 0 mA)
     - 59.8 deg (125 C, 2.8 V, +100 mA)
     - 55.9 deg (-40 C, 1.65 V, 0 mA)
   * - 2, 30 samples
     - >= 45 deg
     - 62.3 deg
     -
     -
   * - 3, source and sink
     - >= 100 mA
     - 150 mA (no move of 50 mV up to 150 mA)
     - 150 mA
     - 150 mA
   * - 5, quiescent
     - <= 4 mA
     - 3.56 mA
     - 3.51 mA
     - 3.61 mA
   * - 5, 30 samples
     - <= 4 mA
     - 3.78 mA
     -
     -
   * - 6, offset 3 sigma
     - <= 15 mV
     - 7.41 mV
     -
     -
   * - 6, nominal offset
     - <= 15 mV
     - 1.12 mV
     - 1.10 mV
     - 1.14 mV
   * - flag threshold
     - <= 1 mA
     - 0.2 mA
     - 0.1 mA
     - 0.2 mA
   * - flag threshold, 30 samples
     - <= 1 mA
     - 0.4 mA
     -
     -
   * - flag duty
     - <= 2 %
     - 0.79 %
     - 0.73 %
     - 0.85 %
   * - minor-loop phase margin (own row)
     - >= 45 deg
     - 51.0 deg (-40 C, 1.65 V, +100 mA)
     - 52.3 deg (-40 C, 1.65 V, +100 mA)
     - 49.6 deg (-40 C, 1.65 V, +100 mA)
   * - minor-loop gain (own row)
     - >= 30
     - 411 (125 C, 2.8 V, 0 mA)
     - 757 (125 C, 2.8 V, 0 mA)
     - 204 (125 C, 2.8 V, 0 mA)
   * - settle ratio (own row)
     - < 0.5
     - 0.29 (-40 C, 1.65 V, 0 mA)
     - 0
     - 0.42 (-40 C, 2.8 V, 0 mA)
   * - sense regulator ring, PMOS side (own row)
     - <= 0.01
     - 5.1e-8
     - 1.2e-7
     - 7.7e-8
   * - sense regulator ring, NMOS side (own row)
     - <= 0.01
     - 4.9e-8
     - 6.3e-8
     - 7.7e-8
   * - trim reach, 30 samples (own row)
     - >= 2 steps
     - 11.0 (-40 C)
     - 10.8 (-40 C), 1 of 90 runs void
     - 11.0 (-40 C)
   * - start-up end (own row)
     - within 10 %
     - +0.32 % at most
     - +0.28 % at most
     - +0.37 % at most
   * - start-up peak (own row), 10 us ramps; 100 us and 1 ms ramps fail it ("Start-up")
     - <= 10 mA
     - 4.00 mA (-40 C, code 31)
     - 4.23 mA (-40 C, code 31)
     - 3.70 mA (-40 C, code 31)
   * - IREF absent (own row)
     - <= 1 mA
     - 0.23 mA (125 C)
     - 0.10 mA (-40 C)
     - 0.42 mA (125 C)
   * - hold switch leakage (own rows)
     - <= 2000 nA
     - 1.39 nA (125 C)
     - 0.64 nA (125 C)
     - 3.51 nA (125 C)
   * - untrimmed spread (stretch)
     - <= 10 %
     - 6.2 %
     -
     -
   * - slew (stretch)
     - >= 50 V/us
     - **7.93 V/us** (125 C)
     - **7.26 V/us** (125 C)
     - **8.75 V/us** (125 C)
   * - PSRR at 1 MHz (stretch)
     - >= 40 dB
     - **26.5 dB** (125 C, VDD)
     - **25.5 dB** (125 C, VDD)
     - **27.7 dB** (125 C, VDD)

The full form of 2026-12-21, on the netlist before the hold-off, gave the same figures to within 1.1 deg of minor-loop margin (52.1, 53.4 and 50.7 deg there; the stack path's quarter copies add gate capacitance on GSP and GSN), 0.4 deg of row 2 and 0.6 MHz of row 1 under mismatch, except the settle ratio at tt, which was 0 and now reads 0.29 at -40 C, 1.65 V, zero current, where the first overshoot is 17.4 % of the step and the second, 5.0 %, now just passes the bench's 5 % threshold. Its mismatch rows read 5.99 mV for row 6, 3.68 mA for row 5 and 5.2 % of untrimmed spread, against 7.41 mV, 3.78 mA and 6.2 % on the present netlist over the same seeds.

Row 4 waits for the trim bench, which comes with the calibration, and a calibration from IMON as built sets the crossover current low. The planned calibration picks the code whose 100 x IMON is nearest 2 mA at 1.65 V and zero current, and because IMON reads high ("Circuits") that code gives 1.51 to 1.58 mA at tt, ss and ff, 27 C, and less than the row's 1.5 mA lower limit in 15 of 30 mismatch samples at tt, 27 C, the least 1.26 mA (probe decks on the schematic, not kept). Without mismatch the untrimmed crossover current at code 16 is 1.94, 1.95 and 1.97 mA at 0.5, 1.65 and 2.8 V (``signoff sim signoff/linamp.toml untrimmed --schematic --corner tt --samples 0 --at vout=0.5,1.65,2.8``, 2026-12-21, on the netlist before the hold-off, which does not move the operating point: without the shunt both netlists give 2.047 mA at 1.65 V), against 2.07 mA by design, and every sample at every corner and temperature of the full form whose operating points converged lies at least 10.8 code steps inside the trim's range (see "Crossover error budget"). Every other row of the specification and every row of the design's own holds on the schematic at every corner, temperature and sample. The flag bench's sine needs 14.4 V/us, more than the amplifier slews, so OUT follows INP late near the rails and the OUT pin current is positive for 26 % and 78 % of the period instead of the planned 32 % and 68 %. The flag is held against that current, so its figure stands.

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

The budget written by the script on the netlist before the hold-off (2026-12-21); it was not run again after the hold-off, whose devices carry no current of the crossover path in operation, and the present netlist's full draw over the same seeds is 6.2 % (the full form of 2026-12-22):

.. include:: linamp_budget.rst

XOVER's own diodes and copies now lead (the group holds Q's and QR's diodes, whose difference the integrating stage holds at zero), with the sense devices next. The drivers' input offsets no longer set the spread.

``benches/linamp/authority.py`` places BIAS, DAC, XOVER and both drivers without the rest, with E tied to VREF and the gates held at VDD - 0.65 V and 0.65 V, and prints the current that XOVER sets into each gate with both sensed currents at the clip's 40 uA (pull-off, where the stack path has not begun) and at zero (push-on), at codes 0, 16 and 31. With no loop around it the integrating stage sits at a rail, so these are the largest currents of the path through Q. At tt, 27 C (``signoff sim signoff/linamp.toml authority --schematic --corner tt``, 2026-12-22):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Code
     - PG pull-off (uA)
     - NG pull-off (uA)
     - PG push-on (uA)
     - NG push-on (uA)
   * - 0
     - 81.8
     - 86.6
     - 235
     - 228
   * - 16
     - 65.1
     - 69.9
     - 301
     - 293
   * - 31
     - 49.4
     - 54.1
     - 358
     - 349

By hand the pull-off is (bias + clip - reference) x 0.5 x 3, the reference side's copy being off: 75, 59 and 44 uA. ``tests/test_linamp_authority.py`` holds the bench within 30 % of that at each code. It reads 9 to 23 % high, mostly because the copies on Q, their drains near 2 V against the diode's 0.9 V, carry 0.57 of its current, not 0.5. The clip sits 11 to 13 uA above the top reference of 30.7 uA. On the netlist before the hold-off, with only XOVER's and the DAC's groups drawing, over the sign-off's 30 seeds at tt, 27 C, the pull-off at code 31 spread by 1.3 uA (PG) and 1.6 uA (NG) in sigma, 0.8 and 0.9 uA of clip less reference, about a fourteenth of the margin (a copy of the authority deck on a netlist masked as in the budget, 2026-12-21, not kept). With every device drawing (``signoff sim signoff/linamp_full.toml authority --schematic --corner tt,ss,ff --at temp=-40,27,125 --samples 30``, 2026-12-22), the drivers' own gate errors at E = VREF spread the pull-off at code 31 by 25 uA in sigma at tt, 27 C, and its least value over those 30 samples is 10.1 uA, at PG.

The same deck then sweeps both sensed currents together from 0 to 6.05 mA at code 31, whose reference leaves the least clipped pull-off, and prints the pull-off at each gate against the through-current (the sensed current times the sense ratio of 100), and its least value from the 4 mA clip to 600 mA. Past the clip the stack path of "Circuits" adds the smaller side's excess. A last sweep holds the NMOS side at 3 mA, so that the stack branch carries the PMOS side's excess alone, and reads its gain between 10 and 30 mA, 15 uA per mA by hand. A second pair of drivers on a BIAS of their own, their XOVER lines open, gives the drivers' own gate error at E = VREF, each gate's current in the on sense. At tt, 27 C (the run of the first table):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Through-current (mA)
     - PG pull-off (uA)
     - NG pull-off (uA)
   * - 2 (under the target: the open integrating stage sits at its high rail)
     - -235
     - -228
   * - 4 (the clip)
     - 49.4
     - 54.1
   * - 5
     - 74.1
     - 79.0
   * - 10
     - 145
     - 150
   * - 30
     - 383
     - 389
   * - 100
     - 1,122
     - 1,124
   * - 600
     - 4,556
     - 3,001
   * - stack gain, NMOS side at 300 mA
     - 15.3 uA per mA
     - 15.3 uA per mA

Over the full form's nine corner runs without mismatch the pull-off reads 48 to 50 uA at the clip, 70 to 85 uA at 5 mA and 137 to 161 uA at 10 mA, and the stack gain 14.7 to 15.9 uA per mA. ``tests/test_linamp_authority.py`` holds the gain within 25 % of the hand value, holds the growth from 4 to 100 mA at more than five times, and applies ``tests/faults/stack_pull_off_removed.patch`` to a copy, in which the growth must stop.

Over tt, ss and ff at -40, 27 and 125 C with 30 samples each (the 270 runs named above), the drivers' own gate error in the on sense has a sigma of 21.1 uA at PG and 11.1 uA at NG at tt, 27 C and reaches 55.2 uA at PG and 25.6 uA at NG (both at ff, -40 C). The least pull-off from the clip up, always at 4 mA, falls to 3.4 uA at PG and 29.1 uA at NG, and the stack gain lies between 14.2 and 16.9 uA per mA. The second pair of drivers draws its own mismatch, so in each run it stands for another sample of the drivers, not for the pair that XOVER drives. At the clip PG's pull-off is under that second pair's PG gate error in 9 of the 270 runs, as before the stack path. From 5 mA it is under it in none: the pull-off at 5 mA is at least 32 uA at PG and 58 uA at NG, and at 10 mA at least 104 and 125 uA, against gate errors of at most 55 and 26 uA. So the second state of design review finding 21 has no through-current above about 5 mA to settle at, and the restart rows of "Start-up" force it and see the stage come back.

Start-up
--------

While IREF is absent every bias line floats, and without a hold the power gates sit wherever leakage and the coupling of the supply ramp put them: on the netlist before the hold-off, with the supplies ramped in 10 us and IREF 1 us later, both output devices carried 5.8 mA before IREF arrived and 334 mA once it did (tt, 27 C, code 16, no shunt, a probe deck not kept). The hold-off of "Circuits" keeps the gates off until the bias is up: the detector in BIAS asserts HOLD while one unit of NBIAS carries less than its pull-up, which takes PG to VDDP and NG to VSS, ties E to VREF, holds XOVER's integrating stage at its less-current end and the DAC's soft start at its full pull-off. HOLD lets go about 4 us after the detector sees NBIAS, and the reference at Q then rises from below zero to the code's value over about 4 us, so the integrating stage follows a slow target and does not wind up. Past the clip the stack path pulls both gates off harder as the through-current grows, so the stage has no second state above the clip. This holds for the start-up bench's 10 us supply ramps, not for slower ones (see below).

By hand the detector trips at an IREF of four times its pull-up current (NBIAS's unit is a quarter of IREF), 4.5 uA at tt, 27 C, 3.2 uA at ss, 125 C and 5.9 uA at ff, -40 C from the pull-up alone at half the supply. ``benches/linamp/hold.sp`` ramps IREF from 0 to 10 uA over 50 us and reads where H falls, where HOLD does and the time between, and places the two gate hold switches alone, off, with the whole supply across them. Over tt, ss and ff at -40, 27 and 125 C (``signoff run signoff/linamp_full.toml``, 2026-12-23):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - IREF at which H falls, -40 / 27 / 125 C
     - 5.07 / 4.20 / 3.33 uA
     - 4.77 / 3.95 / 2.76 uA
     - 5.35 / 4.43 / 3.53 uA
   * - IREF at which HOLD lets go
     - 5.81 / 5.03 / 4.33 uA
     - 5.53 / 4.80 / 3.73 uA
     - 6.08 / 5.23 / 4.49 uA
   * - release delay
     - 3.69 / 4.11 / 5.03 us
     - 3.78 / 4.25 / 4.81 us
     - 3.64 / 3.99 / 4.80 us
   * - leakage of the hold switches, worst
     - 1.39 nA at 125 C (PG)
     - 0.64 nA at 125 C (PG)
     - 3.51 nA at 125 C (PG)

The simulated trip lies 7 % (tt, 27 C) to 15 % (ss, 125 C) under the hand value, and ``tests/test_linamp_hold.py`` holds it within 15 % at tt, 27 C. The leakage rows allow 2,000 nA, 0.2 % of the least crossover current (1 mA at code 0).

``benches/linamp/startup.py`` runs six starts, each at codes 0, 16 and 31. Starts 1 and 2 ramp VDD and VDDP from 0 to 3.3 V in 10 us with IREF rising with them or arriving 1 us after them, from a PMOS mirror that cannot raise its pin above VDD. Starts 3 and 4 are start 2 with both gates, or the node voltages of a state past the clip with the integrating stage wound up (PG 2.2 V, NG 1.1 V, I at VDD, E at VREF), forced through 1 kohm for 200 ns once the supplies are up and before IREF arrives. Starts 5 and 6 force the same two states at 30 us, long after the release, with the bias up and no hold, which is the failing case of design review finding 21. The switching-stage source carries VDDP/40, so OUT sits at 1.65 V with both output devices off. The transients run from every node at 0 V without a shunt, and each run's end (40 us, 60 us for starts 5 and 6) is held against the operating point that the script finds without a shunt at the same code and corner. The through-current is the smaller of the main PMOS current (VDDP less IMON) and the main NMOS current (that less the OUT pin current), and its peak is taken from the last fall of HOLD to the end. ``benches/linamp/absent.sp`` ramps the supplies with IREF absent for 40 us, with PG, NG and the detector's nodes H, HB and DL started at 0 V, at 3.3 V, each at the rail that would turn its device on or release the hold, and each at the other. A node started at 3.3 V sits above both supplies until they rise, which is harder than any state that leakage can reach.

Over tt, ss and ff at -40, 27 and 125 C (162 start-up runs of ``signoff sim signoff/linamp_full.toml startup --schematic --corner tt,ss,ff`` and 36 IREF-absent runs of ``signoff run signoff/linamp_full.toml``, both 2026-12-23):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - Limit
     - Worst
   * - ``startup_end``, the end against the operating point, starts 1 to 6
     - within 10 %
     - +0.25 to +0.37 % in every run
   * - ``startup_peak``, start 1 (IREF with the supplies, 10 us ramps)
     - at most 10 mA
     - 4.23 mA (ss, -40 C, code 31)
   * - ``startup_peak``, starts 2 to 4 (10 us ramps)
     - at most 10 mA
     - 4.00 mA (code 31); at codes 0 and 16 the peak is the end value
   * - through-current peak, 100 us and 1 ms ramps (probe decks, code 16)
     - at most 10 mA
     - **84.9 mA** (ss, -40 C), failing in every case run but ff, 125 C with 1 ms ramps
   * - ``absent_through``, IREF absent
     - at most 1 mA
     - 0.42 mA (ff, 125 C, the releasing rails)

The ends lie 0.25 to 0.37 % over the operating point in every run because the mirror that stands for the bias generator gives IREF a little over 10 uA, where the operating point takes an ideal 10 uA. Every release comes 8.4 to 17.8 us into the run, and in start 1 the hold lets go while the supplies are still rising, at 2.8 to 3.1 V. Starts 5 and 6 print no peak, since the forcing itself sets it, and every one of their runs comes back to the operating point. The CI form runs the same rows at its three corners, and its ``gate_hold_removed`` fault, which takes both gates' hold switches off, must fail ``absent_through``: without them the supply ramp alone carries 3.7 to 5.6 mA through both devices with every node started at 0 V.

The start-up rows hold for supply ramps of 10 us only. With slower ramps the hold lets go while VDD is still low, the loops run at a supply too low to regulate, and both output devices carry a large through-current until VDD nears 3 V. With VDD and VDDP ramped in 100 us, IREF from the bench's PMOS mirror rising with them, INP at 1.65 V, the switching stage at VDDP / 40 and code 16, the hold lets go at VDD 1.50 V (ss, -40 C) and 1.35 V (tt, 27 C), and the through-current peaks at 84.7 mA (ss, -40 C, at VDD 2.0 V) and 30.1 mA (tt, 27 C). From an ideal IREF source the peaks are 30.1, 71.7, 84.9, 55.0 and 19.0 mA at tt 27 C, tt -40 C, ss -40 C, ff -40 C and ff 125 C with 100 us ramps, and 28.4, 70.3, 84.9, 53.0 and 5.2 mA with 1 ms ramps, so every one of these cases but ff, 125 C with 1 ms ramps fails the 10 mA row. The end state is right in every case (probe decks on the schematic, not kept).

An earlier form of the hold (not kept) let go as soon as a copy of IREF passed the pull-up, and left E free: at code 16 with IREF 1 us late it peaked at 97 mA (tt, 27 C), 119 mA (ss, 125 C) and 165 mA (ff, -40 C) just after the release, because NBIAS and PCASD were still rising (NBIAS's 2.5 uA master charges the drivers' tails, about 2 us), the drivers' push mirrors were not yet working, and E sat 0.24 V under VREF. Holding E at VREF, taking the detector from NBIAS and delaying the release brought the peak down to the end value.

Sense regulators
----------------

``benches/linamp/regulator.py`` puts a Tian probe at one sense regulator's pass gate (AP on the PMOS side, AN on the NMOS side) in a copy of the netlist, with every other loop closed, and runs ``benches/linamp/regulator.sp`` for each side at OUT 0.5, 1.65 and 2.8 V with zero OUT current, code 16, IMON held at 1.65 V, DUTY into 1 pF and each TRIM bit through 1 kohm. The operating point is found without a shunt and refused when it came from the transient fallback or is not the working state. After two AC runs for the loop gain the deck kicks the gate with 0.2 uA for 2 ns and runs 2 us under the trapezoidal rule, which does not damp a ring as the Gear method of the other benches does. The rows ``sense_ring_p`` and ``sense_ring_n`` fail when the gate's peak-to-peak swing from 1.5 to 2 us is more than 1 % of that in the 0.5 us from the kick. The margin and unity-gain frequency are printed wherever the loop gain reaches 1.

Over tt, ss and ff at -40, 27 and 125 C (``signoff run signoff/linamp_full.toml``, 2026-12-23):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - PMOS side, margin at 1.65 and 2.8 V
     - 66.1 to 69.3 deg
     - 68.3 to 71.7 deg
     - 63.6 to 66.8 deg
   * - PMOS side, unity gain at 1.65 and 2.8 V
     - 12.7 to 20.0 MHz
     - 11.4 to 18.1 MHz
     - 14.2 to 22.2 MHz
   * - NMOS side, margin at 0.5 and 1.65 V
     - 27.6 to 33.3 deg
     - 28.0 to 33.5 deg
     - 27.2 to 33.1 deg
   * - NMOS side, unity gain at 0.5 and 1.65 V
     - 44.0 to 71.1 MHz
     - 43.7 to 70.4 MHz
     - 44.2 to 71.8 MHz
   * - ring, either side, at every output
     - 5.1e-8 at most
     - 1.2e-7 at most
     - 7.7e-8 at most

At the ends of the output range a sense cascode in saturation holds SX near X by itself and leaves its regulator little loop gain. At 0.5 V the PMOS side's gain at 1 Hz is 0.94 to 1.72, and where it reaches 1 its margin is 119 to 164 deg at 1.3 to 6.7 MHz (no crossing at ss, -40 C). At 2.8 V the NMOS side's gain stays at 0.58 to 0.65 at every frequency: its pass gate AN sits 55 mV under VDD and SX 35 mV under X (tt, 27 C, the operating point of the same deck, 2026-12-23), so that regulator does not regulate there. The NMOS side carries no capacitor on AN, and its margin of 27.2 to 33.5 deg is that of its own poles.

The PMOS side's capacitor is its dominant pole ("Circuits"). By hand the unity-gain frequency is the pair's gm into that capacitor through the follower, gm / (2 pi C): 57.9 uS into 0.497 pF gives 18.6 MHz at tt, 27 C, 1.65 V, where the bench reads 15.8 MHz (the test's own run, 2026-12-23), and ``tests/test_linamp_regulator.py`` holds the two within 25 %. The ``sense_regulator_pole_removed`` fault takes the capacitor off and must fail ``sense_ring_p``: in the CI form of 2026-12-22 the margin then falls to -0.23 deg at 86 MHz at ff, -40 C, 2.8 V, where the ring grows to 3.09 times its first swing. On that faulted copy the same test holds the probe and the transient to the same sense of damping, a negative margin with a growing ring at ff, -40 C, 2.8 V and a margin of a few degrees with a decaying ring at tt, 27 C, 1.65 V.

Plots
-----

The loop gain, its phase and the follower response at tt, 27 C at the nine output points, and the offset over the 30 samples of the full-form run of 2026-12-21, were made by ``python3 benches/linamp/plots.py`` (``make plots``) on 2026-12-21, on the netlist before the hold-off:

.. image:: linamp_loop_tt.png

.. image:: linamp_offset.png

Hand analysis against ngspice
-----------------------------

``timpa.analysis.schematic`` builds the nested loop of ``doc/analysis.rst`` from an operating point of the schematic and holds its unity-gain frequency, phase margin, driver poles and minor-loop gain against the loop bench, an open-loop AC of each driver and the minor-loop bench at every condition of rows 1 and 2 (``make hand``, table in ``doc/analysis.rst``). ``tests/test_linamp_loop.py`` runs one tt and one ss, 125 C condition in CI. In the run of 2026-12-21, on the netlist before the hold-off, the unity-gain frequency, phase margin, NMOS driver pole and minor-loop gain agreed within 1.32 at every one of the 81 conditions; the whole run was not repeated on the present netlist, and ``tests/test_linamp_loop.py`` passes on it at its two conditions. The PMOS driver pole does not at 10 conditions, all at -40 C, which the analysis document lists.

Device sizes
------------

The table is written by ``make sizes`` from the same netlist, and ``tests/test_linamp_loop.py`` compares it with the committed file. Sizes are the total width, length and finger count of each device in the part's cell.

.. include:: linamp_sizes.rst
