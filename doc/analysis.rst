Loop analysis
=============

``timpa.analysis`` is the small-signal hand analysis with which ``linamp`` is sized. It has two forms. The reference form evaluates the two-stage Miller loop of the reference design (Efficiency Optimization for Dynamic Supply Modulation of RF Power Amplifiers, Section 4.3) from that design's stated values and reproduces its printed figures. The nested form is the loop of ``linamp``: the same error amplifier and drivers, with the power stage as a third stage, nested Miller capacitors and the crossover minor loop.

Nested form
-----------

The model has four nodes: E (the error amplifier's output), the two power gates PG and NG, and OUT. A fifth node, XS, carries the sensed current through the minor loop's pole when the minor loop is active. Every figure of the amplifier enters as a transconductance, a conductance or a capacitance.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Value
     - Meaning
   * - ``gm_ea``, ``g_e``, ``c_e``
     - error amplifier transconductance into E, and the output conductance and capacitance at E
   * - ``gd_p``, ``g_pg``, ``c_pg``
     - PMOS driver transconductance from E into PG with its 1:3 mirror gain, and the conductance and capacitance at PG (the power gate included)
   * - ``gd_n``, ``g_ng``, ``c_ng``
     - the same for the NMOS driver and NG
   * - ``gm_p``, ``go_p``, ``gm_n``, ``go_n``
     - each output stack's transconductance from its gate into OUT and its output conductance
   * - ``c_out``, ``r_load``, ``c_load``
     - the stacks' capacitance at OUT, and the load (20 ohm parallel 50 pF)
   * - ``cm1``, ``cm2p``, ``cm2n``
     - Cm1 from OUT to E, and Cm2 from OUT to PG and from OUT to NG
   * - ``a_p``, ``a_n``
     - the minor loop's current gain from the sensed main current into PG and out of NG (sense ratio, XOVER gain and driver mirror gain together)
   * - ``w_p``, ``w_n``
     - the shares of the PMOS and NMOS currents that XOVER senses: the NMOS alone while sourcing, the PMOS alone while sinking, half of each at zero output current
   * - ``minor_hz``
     - one pole in the sensed-current path

E to PG and E to NG are non-inverting, and each gate to OUT is inverting, so Cm1 and Cm2 are both Miller capacitors and INN to E must be non-inverting for negative feedback. With the admittances

.. math::

   Y_E &= g_e + s(c_e + C_{m1}) \\
   Y_P &= g_{pg} + s(c_{pg} + C_{m2p}), \qquad Y_N = g_{ng} + s(c_{ng} + C_{m2n}) \\
   Y_O &= 1/R_L + g_{op} + g_{on} + s(C_L + c_{out} + C_{m1} + C_{m2p} + C_{m2n}) \\
   F &= 1 + s / \omega_x

and the sensed current :math:`i_s = -w_p(g_{mp} v_{PG} + g_{op} v_O) + w_n(g_{mn} v_{NG} + g_{on} v_O)`, which reaches XS as :math:`F v_{XS} = i_s` and drives :math:`a_p v_{XS}` into PG and :math:`a_n v_{XS}` out of NG, the gates solve with E and OUT as sources:

.. math::

   \Delta &= F Y_P Y_N + w_p g_{mp} a_p Y_N + w_n g_{mn} a_n Y_P \\
   \Delta\, v_{PG} &= \left[g_{dp} F Y_N + w_n g_{mn}(g_{dp} a_n + a_p g_{dn})\right] v_E \\
     &\quad + \left[s C_{m2p} F Y_N + w_n g_{mn} s (a_n C_{m2p} + a_p C_{m2n}) + a_p (w_n g_{on} - w_p g_{op}) Y_N\right] v_O \\
   \Delta\, v_{NG} &= \left[g_{dn} F Y_P + w_p g_{mp}(a_p g_{dn} + a_n g_{dp})\right] v_E \\
     &\quad + \left[s C_{m2n} F Y_P + w_p g_{mp} s (a_p C_{m2n} + a_n C_{m2p}) - a_n (w_n g_{on} - w_p g_{op}) Y_P\right] v_O

Writing these as :math:`\Delta v_{PG} = P_E v_E + P_O v_O` and :math:`\Delta v_{NG} = N_E v_E + N_O v_O`, with :math:`k_P = s C_{m2p} - g_{mp}` and :math:`k_N = s C_{m2n} - g_{mn}`, OUT and E follow:

.. math::

   D_O &= Y_O \Delta - k_P P_O - k_N N_O, \qquad N_{OE} = k_P P_E + k_N N_E + s C_{m1} \Delta \\
   A(s) &= \frac{v_O}{v_{INP} - v_{INN}} = \frac{-g_{m,ea} N_{OE}}{Y_E D_O - s C_{m1} N_{OE}}

The denominator is the determinant of the network with the loop open, so its roots are the open-loop poles. With INN tied to OUT the follower's response is :math:`A / (1 + A)`, whose denominator gives the closed-loop poles. The unity-gain frequency and phase margin are taken at the first 0 dB crossing of :math:`|A|`, with the phase unwrapped from 1 Hz, and the follower bandwidth where the closed-loop response falls 3 dB below its low-frequency value. Without the minor loop, :math:`F = 1` and the shares are zero, and the gates reduce to :math:`v_{PG} = (g_{dp} v_E + s C_{m2p} v_O) / Y_P`.

The minor loop's own gain is taken with E and OUT held, because the major loop holds OUT and a change of both currents together does not move it:

.. math::

   T_{minor}(s) = \frac{w_p a_p g_{mp} / Y_P + w_n a_n g_{mn} / Y_N}{F}

At low frequency each side gives the reference design's product of attenuation, current gain, driver output resistance and output transconductance. The driver pole of an open-loop AC of one driver is :math:`g_{pg} / 2\pi(c_{pg} + C_{m2p})`, and the unity-gain frequency is near :math:`g_{m,ea} / 2\pi C_{m1}`, which the model also prints as a first estimate.

The equations are held against a nodal analysis of the same network, which stamps each element into a conductance and a capacitance matrix and solves them with numpy at each frequency. ``tests/test_analysis.py`` compares the two at six points, from the first-cut stack of the design review (gm 25 mS, conductance 0.16 S) through the bound of 50 mS and 0.1 S to gm of 0.8 S, with the minor loop off, on either side, on both sides, and behind a slow pole. The transfer functions agree within 1e-7 and the unity-gain frequency, phase margin, bandwidth and poles within 1e-5.

Fed with the values of the architecture's loop budget (one output device, C_PG 15 pF, driver 5 mS with 30 kohm, gm_EA 200 uS, Cm1 2 pF, Cm2 4 pF, no minor loop), the model gives 44.6 deg at gm 50 mS with 0.1 S of output conductance, 29.2 deg at the first-cut 25 mS and 0.16 S, and 65.8 and 83.2 deg at 60 mS and 0.8 S, against the 46, 31, 54 and 83 deg that the budget quotes from an earlier model.

Without the minor loop the follower keeps a slow closed-loop pole at the driver pole (near 0.4 MHz for the first choice below). It belongs to the mode in which PG and NG move so that the two stacks' currents change together, which OUT does not see, so the major loop does not control it. The minor loop closes that mode and moves the pole to tens of megahertz. A step at idle therefore settles through the minor loop, which the schematic's ``settle`` bench is to measure.

Reference form
--------------

The reference design's loop has an error amplifier (Gm_err 533 uS, output resistance 1 Mohm), a driver for each power device (5.6 mS, current gain 3, output resistance 5 kohm) and a Miller capacitor Cc of 0.5 pF with a zero resistor across each driver, so node E carries two of them. The main PMOS has 20 pF of gate capacitance and a transconductance of 2 S at full load and 200 mS at crossover, the load is 4 ohm, the feedback attenuation alpha is 1/2, and the current sense is 1:100. ``python3 -m timpa.analysis.reference`` gives these figures, which ``tests/test_analysis.py`` holds within 5 % of the printed ones:

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed
     - Computed
   * - GBW, Gm_err / 2Cc x Gmp_max RL alpha / 2 pi
     - 340 MHz
     - 339.3 MHz
   * - Second pole, Gm_dr x current gain / Cgs / 2 pi
     - 130 MHz
     - 133.7 MHz
   * - Rz that puts the zero on the second pole
     - 2.5 kohm
     - 2.44 kohm (2.51 kohm on the printed 130 MHz)
   * - Minor-loop gain, attenuation x current gain x Rout_driver x Gmp_min
     - 30
     - 30
   * - Least R_F, a crossover loop gain of 10 over Gmp_min
     - 50 ohm
     - 50 ohm
   * - Least A_V for a tracking loop gain of 100
     - 1300
     - 1250
   * - Major-loop gain at crossover
     - 560
     - 597

The least A_V follows from A_V RL Gmp_min / (1 + Gmp_min R_F) > 100. The text drops the 1 because R_F Gmp_min is above 10 and then gives 1300, which lies between the 1250 of that form and the 1375 of the full one. The major-loop gain printed as 560 does not follow from its own values: Gm_err Rout_err (Gm_dr / attenuation) RL alpha is 0.533 mS x 1 Mohm x 0.56 S x 4 ohm x 1/2 = 597, and the test holds 597. That form takes the minor loop's gain as infinite. With its gain of 30 the major-loop gain is 578.

Output stage
------------

The stacks' figures below were made by ``python3 benches/devices/stack.py`` (``make characterise``) on 2026-12-21. They are device figures without wiring, whose 0.25 ohm on each side of a power array lowers gm and raises the drop further. At the row 3 end point at ss and 125 C the planned PMOS stack (MP and MPC of 8 mm) gives gm of 146 mS, but 105 mS of output conductance against the bound of 100 mS, and its cascode drops 134 mV against 100 mV. The NMOS stack meets all three bounds there (233 mS, 74 mS and 85 mV). The smallest PMOS stack that meets gm and conductance is 840 fingers (8.4 mm), and 1,080 fingers (10.8 mm) also meet the drop. The bound on conductance came from the earlier model of the loop budget. With the first choice below, the model keeps 61.9 deg at that point on the measured 146 mS and 105 mS and 48.2 deg at exactly 50 mS and 0.1 S. The size is therefore left to the sizing study on the schematic, where the drop also enters row 3 directly.

.. include:: output_stage.rst

First choice over rows 1 and 2
------------------------------

The first choice of the loop is kept in ``designs/linamp/loop.toml``: gm_EA 200 uS, 5 mS from E into PG and 2.5 mS into NG (each with its 1:3 mirror), Cm1 2 pF, Cm2 4 pF on each gate, driver output resistances of 30 and 50 kohm, and a minor-loop gain of 0.045 from the sensed main current into each gate (1:100 sense, XOVER gain 1.5 and the 1:3 mirrors) behind a pole at 30 MHz. The EA's output resistance (10 Mohm) and the capacitances that the drivers add to their gates (1 and 0.5 pF) are estimates until the schematic gives operating points. The PG and NG capacitances are the stacks' gate capacitances plus those, and the capacitance at OUT is the two stacks' own plus the 50 pF load.

The table was made by ``python3 -m timpa.analysis.grid designs/linamp/loop.toml doc/output_stage.csv doc/loop_grid.rst`` (``make grid``) on 2026-12-21, from the stack figures above. ``tests/test_loop_grid.py`` rebuilds it from the same inputs and compares it with the committed file. The minor loop's bounds (a gain of at least 30 and a phase margin of at least 45 deg at every condition) are the design's own, not rows of the specification. Every figure here comes from the model. The comparison with ngspice on the ``linamp`` schematic is in the next section.

.. include:: loop_grid.rst

Against ngspice on the schematic
--------------------------------

``timpa.analysis.schematic`` feeds the nested form with an operating point of the ``linamp`` schematic instead of the first choice. gm_EA is the sum of the input devices' gm on INN, the drivers' transconductances are three times their input devices' gm, the gate conductances are the cascoded mirror outputs, and the gate capacitances are the power devices' cgg with their overlaps. The kit's cgg leaves the overlaps out (a 4 mm NMOS at 92 mA shows 6.68 pF of cgg and 9.01 pF in an AC test), and the gate-drain overlap of a main device is taken a second time by the gain from its gate to X. The sign-off's 100 Mohm shunt is added to every node. The minor loop's injection is the design's 0.015 into each gate, and its pole stays at the first choice's 30 MHz. At DC, XOVER's integrating stage adds a second path from Q: the hand minor-loop gain is the proportional one below times one plus the stage's DC gain (its input device's gm over its output conductance) times the gm of the copies that it drives over that of the injection copies on Q. The output conductance counts the sign-off shunt five times, because ngspice puts it on I and on the inner node of each of the two gates and two MIM units there.

Four figures are held against ngspice within a factor of 1.5:

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Figure
     - Model
     - ngspice
   * - Unity-gain frequency and phase margin
     - first 0 dB crossing of the open-loop gain
     - the loop bench (Tian probe in the INN wire)
   * - PMOS and NMOS driver poles
     - g_PG / 2 pi (c_PG + Cm2), and the same at NG
     - ``benches/linamp/driver.sp``: each driver's E input behind a source of its own, OUT held by 1 F and the minor loop held at AC at Q and at the integrating stage's output, the 3 dB point of the gate's response
   * - Minor-loop gain
     - at DC with OUT held and E free (below)
     - the minor bench (Tian probe between XOVER's Q and every gate on it), at 1 Hz

The minor bench runs with the major loop closed. Holding OUT holds the difference of the two output currents, so E moves both gates until the currents change alike, and the loop gain no longer depends on which side is sensed:

.. math::

   T_{minor} = \frac{k_P k_N (a_P g_{dN} + a_N g_{dP})}{k_P g_{dP} + k_N g_{dN}}, \qquad k_P = g_{mp} / g_{pg}, \; k_N = g_{mn} / g_{ng}

With equal sides this is the held-E form's k a. At 100 mA each way the strong side's k is far larger, and the gain becomes the weak side's k a times one plus the ratio of the weak side's driver transconductance to the strong side's, which the held-E form leaves out. DRVP has twice the tail current of DRVN, so the gain at the sinking end is about three times the held-E figure. ``tests/test_analysis.py`` holds the formula against a nodal solution of the same constraint.

``python3 -m timpa.analysis.schematic build/linamp/linamp.spice build/hand doc/loop_schematic.rst`` (``make hand``) runs the four decks at every condition of rows 1 and 2 and writes the table below, and ``tests/test_linamp_loop.py`` runs one condition at tt and one at ss and 125 C in CI. The driver bench starts from the follower's own operating point by ``.nodeset``, because its 1 F and 1 GH would make a transient operating point meaningless.

The unity-gain frequency, the phase margin, the NMOS driver pole and the minor-loop gain hold within the factor at every condition of the run of 2026-12-21 on the netlist with XOVER's integrating stage. The PMOS driver pole misses it at 10 conditions, all at -40 C, which the table names. At tt and ff, -40 C, at -100 mA and at zero current (9 conditions) the bench reads 1.5 to 1.65 times the model, where the overlaps are the larger share of PG's capacitance, and at ss, -40 C, 1.65 V, +100 mA it reads 0.61 of the model. These are the listed misses. In the run before the integrating stage the NMOS pole at -100 mA read about half the model's at 14 conditions, about twice the capacitance at NG; with the stage in place and the driver bench holding I as well as Q, it agrees within 1.13 at every condition. The old difference was not traced. The model's phase margin reads 4 to 18 deg above the bench's, because it has no poles inside the drivers, the folded cascode or the minor loop's mirrors.

.. include:: loop_schematic.rst
