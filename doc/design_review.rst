Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it, and a second set of cases was found by reading the plan against the specification. Each finding below has a failing case, a severity, the fix or the reason for none, and the test or run that covers it. A covering test marked "not yet" belongs to a part that is not built, and that part stands in signoff/pending. Severity is serious unless marked.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 28 8

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R1
     - ss_cold, VIN 1.62 V, 5 mA. A regular pfet_01v8 as buffer input M1 puts VG,min at 1.2 V to 1.33 V, where no pass device can carry 5 mA.
     - M1 is pfet_01v8_lvt in its own well tied to its source. Since the repair of R11 the pass gate sits a resistor drop of about 0.43 V above the buffer input, not one VSG. The amplifier floor is at most 0.1 V. ``tool/swelt size`` sizes that drop from the headroom stack over the resistor corners and stops when no length meets both ends.
     - Row vg_min of the buffer bench at every corner (0.488 V at ss_cold on the extracted cells in the ``signoff run`` of ``make check``, see doc/headroom.rst). ``tool/swelt headroom`` on the tables with its tests just past each limit (tests/equations.test), and the headroom bench of ldo_core at ss_cold, 1.62 V, code 31 and 5 mA (rows amplifier_headroom and gate_headroom: the amplifier output at 0.211 V, the pass gate at 0.624 V, 24 mV above VG,min, on the schematic in the ``signoff run`` of ``make check``).
     - yes, the core extracted since its layout
   * - R2
     - ff_hot, VIN 1.98 V, code 0, 0 mA. At L = 0.15 um the pass device leaks 34 nA/um, more than the divider draws, and VOUT climbs at no load.
     - L = 0.22 um from the leakage probe, 1.05 uA at 33,600 um and VSG 50 mV. VG,max of at least VIN - 50 mV.
     - Probe pass_leak in make headroom. Rows vg_max and pass_off, met at ff_hot since the repair of R11. Tests pass-length-short and pass-length-drawn in tests/equations.test, which reject L = 0.15 um and accept L = 0.22 um on the 200 um tables. load_regulation at ff_hot and the project row zero_load_gate: at 1.98 V, code 0 and 0 mA VOUT sits 0.1 mV above target and the pass gate 117 mV under VIN (schematic of ldo_core, ``signoff run`` of the sized core).
     - yes, the core extracted since its layout
   * - R3
     - ss_cold, VIN 1.62 V, code 31. A pfet_01v8 input pair needs about 1.05 V of VSG, and only codes 0 to 2 can regulate.
     - The amplifier's input pair is pfet_01v8_lvt with its well tied to the tail.
     - Tool headroom case, stability and regulation rows at ss_cold and code 31. On the schematic of ldo_core at ss_cold and code 31 the phase margin is at least 60.7 degrees, load regulation 1.86 mV, line regulation 2.12 mV/V and dropout 91.5 mV (``signoff run`` of the sized core with the tool's biases and its pair of 4 x 37/20, doc/core.rst).
     - stability and regulation yes (extracted core), tool case not yet
   * - R4
     - Wake at any corner. An LDO enabled straight at code 0 sees a 0.8 V step and charges 1 uF with the saturated pass current, hundreds of mA.
     - VREF ramps from 0 V, and the pass device meets a third condition of 23.4 mA at ss_cold, 0.55 V of gate and 0.42 V of VSD. That condition sets the width, 3.7 times the drive condition.
     - Probe pass_drive in make headroom. The wake rows with the peak current goal.
     - probe yes, wake rows not yet
   * - R5
     - The planted fault on equation (4). Exchanging the two summands leaves the sum unchanged, so the fault is never caught.
     - The patch moves ro2 from the second term into the first, and a tool test requires the two values to differ by more than 2x.
     - The ``[[fault]]`` entry swap_equation_4, which runs ``tool/swelt predict -corners tt`` on the patched copy, and test swap-equation-4-ratio in tests/predict.test (a factor of more than 50,000 at the sized point).
     - yes
   * - R6
     - Phase margin on the extracted ldo_core. Tian's probe needs a series source inside the loop, which an extracted cell has no place for.
     - ldo_core and ldo_top get a VSENSE pin. The buffer uses the same idea for its own loops (R14).
     - Stability bench on the extracted ldo_core, and the M4 fault there. The bench breaks the loop between VOUT and VSENSE on the extracted core in the ``signoff run`` of ``make check``, and the fault shrink_m4 redraws the layouts with the shrunk pull-up before its run.
     - yes
   * - R7
     - tt, 5 mA, with a loop gain of 400. The unity-gain frequency falls on the 5 MHz resonance of 1 uF with 1 nH.
     - The loop model holds the Cc zero, the folding pole, ESR and ESL, and sizes to 55 degrees.
     - Predicted against simulated margin at tt, 5 mA, code 20 (``tool/swelt loop -compare`` of ``make loop`` on the sized core: 71.3 against 69.4 degrees, f_u 441 kHz against 379 kHz), and phase_margin at both ESR values on the schematic (56.1 degrees at worst, at 1 mOhm, in the ``signoff run`` of the sized core). ``tool/swelt size`` sizes Cc from the model and the pair's width from the spread; the sinks, the mirror, the cascodes, their biases and the tail are not sized by the tool yet (todo:sizing_tool).
     - yes, sizing not yet
   * - R8
     - CI on two cores. A pass device of 1,090 fingers took 2.2 s per simulated us, and the wake runs alone were about 82 minutes.
     - The pass device is 168 fingers of 200 um, as few as its gate resistance allows (doc/headroom.rst).
     - The pass_transient bench on the extracted cells, timed by make bench-times in the CI log.
     - yes
   * - R9
     - code_error_mismatch over 10 samples. An untrimmed 0.5 V reference multiplies its amplifier offset by about 4.6.
     - A budget of 0.4% systematic and 0.2% sigma, with about 1,000 um2 of gate for each bandgap mirror and amplifier input device, in common centroid.
     - The codes bench over 10 samples, beside reference_spread.
     - not yet
   * - R10 (moderate)
     - A unity-gain frequency at p2/2 and p3/3 gives exactly 45 degrees, with nothing left for extraction.
     - A computed margin of 55 degrees and p3 of at least 5 f_u.
     - Tool test at the budget limit with a case just past it. tests/loop.test holds the margin check just inside and outside 5 degrees and the worst margin over corners; the model's least margin is 63.3 degrees (ss_hot, 5 mA) and its least p3 over f_u is 20.4 MHz / 381 kHz (ff_hot). ``tool/swelt size`` chooses Cc and Co with the model and reports a least margin under 55 degrees, and it requires p3 of at least 5 times 1 MHz from equation (3) (tests/size.test and tests/coresize.test).
     - partly

Second review
-------------

R11 was found while the buffer was sized. R12 to R16 were found by reading the plan against the specification. R11 and R14 concern built cells and were simulated, and both were simulated again on the level-shifted buffer. The others concern parts that are not built yet and were entered as read, with their rules in the fix column and their parts in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 28 8

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R11
     - ff_hot, VIN 1.98 V, buffer input at VIN. M1 of 50/0.35 still conducts 13.4 uA with its gate 50 mV above its source, so the buffer holds the pass gate at 1.766 V, and at no load the pass device cannot be turned off.
     - Fixed. No follower can close the window (doc/headroom.rst, Why the follower failed), so the buffer became a differential pair whose second half is driven from the output through a resistor drop of about 0.43 V. The pass gate then sits that drop above the input at every corner, and the pull-up M4 takes it to VIN near the top. The bench drives the input at the amplifier's ceiling of VIN - 0.4 V.
     - Row vg_max of the buffer bench, 1.973 V at ff_hot and 1.98 V on the extracted cells in the ``signoff run`` of ``make check``. Probes m1_vsg and amp_ceiling.
     - yes, met
   * - R12
     - No load, code 31, then EN falls. Nothing discharges 1 uF in sleep, so a wake to code 20 takes about 30 ms, since only the divider's 7 uA discharges 0.21 V.
     - ldo_core gets a discharge switch of about 50 Ohm on VOUT, on while EN_LDO is low. The duty-cycled bench wakes at no load from code 31 to code 20 with VOUT precharged.
     - The duty-cycled bench.
     - not yet
   * - R13
     - Wake at ff_cold. No block holds VREF at 0 V or ramps it, so VREF steps by 0.4 V and the pass device drives hundreds of mA into the capacitor.
     - refsel gets a VREF clamp to VSS and a ramp generator, both under EN_LDO, and refctl holds code 0 for the longest ramp time over corners.
     - The wake rows with the peak current goal.
     - not yet
   * - R14
     - The buffer's own loops, which the probe at VSENSE does not see. The first buffer draft had high-impedance nodes at the shunt gate and at the second loop's node Y, and Tian's probe at the shunt gate gave negative phase margins at ss_cold, tt and ff_hot (a probe of that draft, which was not kept).
     - The loops are closed through two pins, FB_DRIVE and FB_GATE, that the level above joins, so that a probe can break them there (SHUNT_DRIVE and SHUNT_GATE in the first buffer). In the level-shifted buffer a MIM capacitor across the resistor chain keeps its pole out of the loop, and 2 x 27 x 27 um of MIM in series with 8 x 110 um of res_high_po_0p35 at Y set the second loop's crossover.
     - Row buffer_loop_margin of at least 45 degrees at every corner and at 0.005, 1 and 5 mA (worst 50.6 degrees at ss_cold and 0.005 mA on the extracted cells in the ``signoff run`` of ``make check``), and the pass gate undershoot of pass_transient.
     - yes
   * - R15
     - -40 C with the bandgap amplifier's offset of the wrong sign. With both PNP branches off, all current flows in the R2 resistors, start-up may release, and the reference can stay there.
     - Start-up is released only once the PNPs conduct.
     - A start-up transient at -40 C with offsets of plus and minus five sigma.
     - not yet
   * - R16 (moderate)
     - The regulation bench is met on ldo_core with an ideal VREF and never moves to ldo_top. A reference that moves 0.4% over VIN gives 16 mV/V at code 31.
     - From release 3 the regulation, dropout, codes and PSRR benches hold ldo_top with its own reference and selector.
     - Those rows on ldo_top.
     - not yet

Hot corners of the buffer
-------------------------

R17 to R21 were found by a review of the first buffer at the hot corners. They were simulated, and the level-shifted buffer answers them (doc/headroom.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 28 8

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R17
     - ff_hot, VIN 1.98 V, code 0, 0 mA, closed loop. The buffer bench drove the buffer input at VIN, but the amplifier stops near VIN - 0.4 V and M1's VSG is near zero at ff_hot, so the gate reached only about 1.7 V and the pass device sourced far more than the divider's 4 uA.
     - The amplifier's ceiling is probed (VIN - 0.4 V at every corner), the bench drives the input there, and the figure that counts is the pass current there. The level-shifted buffer takes the gate to 1.973 V.
     - Row pass_off of at most 2 uA at every corner, 0.431 uA at ff_hot on the extracted cells in the ``signoff run`` of ``make check``. The load_regulation row at ff_hot, 1.98 V, code 0, 0 mA once ldo_core exists.
     - row yes, load_regulation not yet
   * - R18
     - ff_hot, 1.98 V, with only a larger sink at M1's drain. M4 as an NMOS follower cuts off near VIN - 0.5 V, so the gate stops near 1.84 V and the pass device leaks about 7 uA.
     - M4 is now a pfet_01v8 of 10/0.5 from VIN to the gate, driven by Y, so it pulls the gate to VIN when M1 runs out of current.
     - Row pass_off, as R17.
     - yes
   * - R19
     - Quiescent current at ff_hot, 0 mA. A replica of M1 at VSG = 0 would cost 60 uA to 110 uA in all.
     - No replica. The shift is a resistor drop at 1 uA, and every branch is a unit of 1 uA.
     - Stretch row buffer_current at every corner, 13.1 uA to 14.9 uA on the extracted cells in the ``signoff run`` of ``make check``, then the quiescent_current row.
     - stretch row yes, quiescent_current not yet
   * - R20
     - p3 at ss_hot and ff_hot, 5 mA. With 6.1 kOhm to 8.4 kOhm of r_o,buf and 46 pF, p3 lay at 0.4 MHz to 0.6 MHz.
     - The shunt loops of the new buffer bring r_o,buf to 147 Ohm to 349 Ohm. p3 is measured as the 3 dB corner of the gate-node impedance, and compared once with a hand calculation of C_P. R22 adds the lag from input to gate.
     - Row p3 of at least 1 MHz at 1 and 5 mA at every corner, 18.1 MHz worst at ff_hot and 5 mA on the extracted cells. ``make p3-hand``, ratio 1.21 at tt and 5 mA.
     - yes
   * - R21
     - ss_cold, 1.62 V, 5 mA, wake. Raising the whole bias raises M1's VSG and VG,min, and the wake current falls under 23.4 mA.
     - M1 stays near 2 uA in each half of the pair, and VG,min no longer depends on its VSG.
     - Row vg_min, 0.488 V at ss_cold on the extracted cells. Test pass-wake-at-vg-min at a gate of 0.49 V, 67 mA against 23.4 mA.
     - yes

Review of the level-shifted buffer
----------------------------------

R22 to R27 were found by a review of the level-shifted buffer before its layout was signed off, by simulation of the schematic at the corners of the specification, at crossings of process, temperature and resistor corner, and over 20 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 28 8

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R22
     - Any corner. A buffer whose output resistance is held low by its loops shows a high p3 of the gate-node impedance even when the lag from input to gate at the regulator's unity-gain frequency is large, so the p3 row cannot fail for a slow loop.
     - A binding row gate_lag of at most 11.3 degrees at 200 kHz, the lag of a single pole at 1 MHz, and a stretch row p3_phase, the frequency of 45 degrees of lag. The p3 row stays, as the specification's figure.
     - Rows gate_lag (7.4 degrees worst, ss_hot, 5 mA) and p3_phase (1.03 MHz worst, ff_hot, 5 mA) on the extracted cells in the ``signoff run`` of ``make check``.
     - yes
   * - R23
     - Any corner. The shift is IBIAS times a res_high_po_0p35 chain, so an IBIAS that does not track the resistor moves both ends of the range with the resistor's spread.
     - The benches keep an ideal 1 uA, which gives the full resistor spread. The product needs a bias generator that takes IBIAS from a voltage across the same resistor, and it stands in signoff/pending.
     - todo:bias_generator, then vg_min and vg_max on ldo_top with its bias.
     - not yet
   * - R24
     - ff, 27 C, 1.98 V, with mismatch. With a shift of 0.37 V the ceiling fell under 1.93 V in some samples.
     - The shift went to about 0.43 V.
     - Row vg_max. Mismatch at ff_hot in ``signoff sim ... --samples 20``, 1.945 V worst. The probe at ff, 27 C that found it was a scratch run and was not kept.
     - row yes, mismatch run by hand
   * - R25
     - ff with the high resistor corner at 125 C, 1.62 V. VG,min reached 0.629 V, because the fold node A stood high enough to squeeze the unit sinks.
     - The common-gate devices take their bias from a diode nfet of 2/1, which keeps A near 0.11 V. The crossing then gave 0.541 V.
     - Row vg_min at the corners of the specification. The crossing itself was a scratch probe and was not kept.
     - row yes, crossing not kept
   * - R26 (moderate)
     - Buffer current over its budget of 15 uA, 15.15 uA at one corner.
     - None of its own. After the changes for R24 and R25 the extracted cells draw 14.9 uA at worst. With mismatch it still reaches 17.0 uA at ff_hot and 15.6 uA at ss_cold, which is left open until the quiescent budget of ldo_top is known.
     - Stretch row buffer_current. The quiescent_current row on ldo_top decides.
     - yes, over budget with mismatch
   * - R27 (moderate)
     - pass_transient. The settle measure took the first crossing of the error band, so a gate that rang out of the band again after that read as settled.
     - The measure takes the last crossing.
     - Tests gate-settle-first and gate-settle-last in tests/all.tcl.
     - yes

Sizing tool
-----------

R28 and R29 were found while the device tables and the buffer comparison were built, by ngspice runs beside the tables.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 28 8

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R28
     - ff_hot, VIN 1.98 V, pass device at VSG 50 mV. Tables swept at W = 5 um and scaled to 33,600 um put the leakage of pfet_01v8 at L = 0.22 um 2.27 times too high (2.4 uA against 1.05 uA), and its wake current 19% too high, because the kit bins and shifts its devices by width.
     - pfet_01v8 has a second table at the pass device's finger of 200 um (``pfet_01v8/200``), which the headroom check and the buffer model use.
     - ``tool/swelt headroom``, within 2.7% of the report's probes for the drawn device, and the 200 um tests of tests/tables.test against an ngspice run of a 200 um device.
     - yes
   * - R29 (moderate)
     - tt and ff_hot, buffer input within 0.45 V of VIN. The dual-loop buffer holds its output at the rail through M4 alone, so its r_o,buf rises to about 1 kOhm, above the super source follower, and the ordering of Fig. 4 breaks there.
     - None in the cell. The pass device is off there, so the comparison orders the buffers only where every output lies below VIN - 50 mV, and prints the points it leaves out. At 0 mA the divider's 4 uA holds the gate about 0.1 V below VIN even at ff_hot (1.05 uA at 50 mV from the leakage probe, with about 100 mV per decade), so the closed loop works inside the window.
     - ``tool/swelt buffers`` and tests window-* in tests/buffers.test. The phase_margin row at 0 mA (56.1 degrees at worst) and the project row zero_load_gate (the gate at least 117 mV under VIN) on the schematic of ldo_core, in the ``signoff run`` of the sized core.
     - yes, the core extracted since its layout

Regulation benches
------------------

R30 to R33 were found while the regulation, dropout, PSRR, transient and quiescent benches of ``ldo_core`` were brought into signoff and the core was characterised (doc/core.rst, doc/characterisation.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 28 8

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R30
     - ff_hot, 1.62 V, code 0, 0 mA to 5 mA. Load regulation of 12.3 mV, because the fold sinks and the load mirror of the amplifier sat in triode at 125 C and the amplifier gain was about 80.
     - The common-gate bias comes from a long nfet_01v8_lvt diode whose drop over the common-gate devices grows with temperature, and the mirror's cascode bias from 250 um of drop resistor. Load regulation was 3.96 mV at worst, and the redesign of R34 brought it to 2.92 mV (ss_cold, 1.62 V, code 31), 2.90 mV with the sized divider and 3.02 mV with the sized pair of 4 x 39/20. ``tool/swelt size`` now takes the diode's width so that the fold sinks sit at their knee at every corner (2/4 against 2.5/4), and the resistor's length so that the mirror does (215 um against 250 um), which brought it to 1.86 mV.
     - Row load_regulation on the extracted ldo_core in the ``signoff run`` of ``make check``, and over all codes on the schematic in ``make characterise``.
     - yes, schematic
   * - R31
     - ss_hot, 1.98 V, 0.1 mA. With the gain that R30 needs, the crossing passes the doublet of the amplifier pole and the Cc zero between the two loads of the phase_margin row, and the margin falls under 45 degrees there.
     - The ratio of the zero to the pole is beta A_ea C_EA / Cc. The redesign of R36 adds the shelf at EA, which splits the doublet, and a tail that follows temperature, so that the shelf varies less over the corners.
     - Project row phase_margin_mid at 0.01 mA to 3 mA (60.9 degrees at worst on the schematic in the ``signoff run`` of the sized core), and the load sweep of ``make characterise``.
     - yes, schematic
   * - R32 (moderate)
     - tt, 5 mA, code 20. The loop model put p2 a factor of 1.9 above ngspice, outside the check (``tool/swelt loop -compare`` before the fix), because the 5 um table read the VGS of the 0.7 um bias diode 27 mV low (a scratch operating-point comparison, not kept, doc/tool.rst).
     - A table of nfet_01v8_lvt at 0.7 um and L = 4 um, which the model takes for a device of that width.
     - ``tool/swelt loop -compare``, within a factor of 1.5 at tt and at 40 points over the corners.
     - yes
   * - R33 (moderate)
     - ss_cold, 1.62 V, 5 mA. PSRR at 10 kHz of 31.6 dB against the stretch limit of 40 dB, because the amplifier output sat 8 mV above the knee of its branch and the loop gain was 20 dB lower than at 1.98 V.
     - None yet. After the redesign of R34 the output sits 57 mV above the knee and PSRR is 35.5 dB there, but the loop gain at 10 kHz is now the shelf's, and the other corners give 36.5 dB to 37.9 dB at 5 mA (``signoff run`` of the sized core).
     - Stretch row psrr in the ``signoff run`` of ``make check``, and todo:psrr in signoff/pending.
     - row yes, missed

Review of the amplifier's matching and load range
-------------------------------------------------

R34 to R38 were found by a reviewer who read the plan's sections on matching and load range against the requirements and worked their figures by hand. They led to the redesign of the error amplifier in doc/core.rst. B1 to B6 are faults of the build, the benches, the layout and the docs, numbered apart. R39 to R41 were found afterwards by a reviewer who had no part in the redesign, who read the changed amplifier with the requirements and the plan and simulated its schematic (transients of wake from EN at the corners, 702 stability runs over the corners and the crossings of process and passives, and the margin with added capacitance at EA). The reviewer's decks were scratch runs and are not kept. R42 and R43 were found when ``tool/swelt size`` first sized the level shift and the divider, R48 when it first sized the common-gate devices from the gain, and R49 when it first sized their biases. R44 to R47 belong to the review of the reference plan and wait for the bandgap.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 28 8

   * - ID
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R34
     - tt, 1.8 V, code 20, 20 mismatch samples. The old amplifier's VOUT sigma was 3.6% (21.8 mV at the amplifier input), and the core's share of the accuracy budget is 0.20%.
     - One accuracy budget, with the core's share of 0.20% of VOUT. The pair is 4 x 37/20 of pfet_01v8_lvt per side, its width sized by ``tool/swelt size`` from the core's share, each sink carries three input currents in six nfet_01v8 20/20, the mirror is four pfet_01v8 20/20 per side, and the divider is res_high_po_2p85.
     - Project row core_spread over 20 samples at tt, codes 0 and 31 (0.158% and 0.095% on the schematic in the ``signoff run`` of the sized core, 0.182% and 0.107% on the extracted core in the ``signoff run`` of the drawn core), and the budget of ``tool/swelt mismatch -samples 40``, whose largest share (the mirror) agrees with the hand calculation within 18%.
     - yes
   * - R35
     - Quiescent current at 125 C. 160 uS of gm_ea with the common-gate rule needs 34 uA to 46 uA against the amplifier's 20 uA.
     - gm_ea follows from the budget: a tail of 2.8 uA to 4.8 uA and 6 uA in each sink. The amplifier draws 15.5 uA to 16.7 uA with its bias at 125 C (the scratch runs of the review of R39 to R41). ``tool/swelt size`` now takes the tail's count from the budget, with the sinks at 3/2 of it: 4 units, 16.1 uA at ff_hot in its model, where 6 units would draw 21.3 uA.
     - Project row core_quiescent, 40.2 uA at worst against 42 uA (ff_hot, 1.98 V, code 31, ``signoff run`` of the sized core), and the counts of the sizing report.
     - schematic yes
   * - R36
     - ss_hot, 1.8 V, 0.05 mA to 0.1 mA. Margins of 38.7 to 40 degrees between the two loads of the phase_margin row.
     - The shelf at EA splits the doublet of the amplifier pole and the Cc zero in two, and a tail that follows temperature keeps the shelf within 1.2 times over the corners. The lever that R36 names, a higher tail, widened the doublet in the runs (attempt 1 of doc/core.rst), because its spacing follows beta gm_ea r_o,ea C_EA / Cc.
     - Project row phase_margin_mid at 0.01, 0.03, 0.1, 0.3, 1, 2 and 3 mA, both supplies, codes 0 and 31, every corner (60.9 degrees at worst on the schematic in the ``signoff run`` of the sized core). ``tool/swelt loop -compare`` of ``make check`` at ss_hot and 0.1 mA (84.0 against 82.5 degrees on the sized core).
     - schematic yes
   * - R37 (moderate)
     - Any load regulation run. Load regulation is a DC figure and sets no floor on f_u.
     - f_u at 5 mA and 1 mOhm lies between 282 kHz and 506 kHz (``signoff run`` of the sized core), inside the plan's 0.1 MHz to 1 MHz, bounded below by the load step and the wake ramp.
     - Stretch row undershoot, 7.12 mV at worst in the ``signoff run`` of the sized core. The wake rows wait for ldo_top.
     - undershoot yes, wake not yet
   * - R38 (moderate)
     - 5 mA with a pair sized for matching. The pair's gate on the 54 kOhm of the divider tap (50 kOhm since the divider was sized) makes a pole near 0.5 MHz.
     - cap_mim_m3_2 across the upper half of the divider, 3.6 pF at first and now one unit of 1.8 pF, the count that ``tool/swelt size`` takes by the loop model. The loop model holds the tap with half the gate of one side of the pair.
     - ``tool/swelt loop -compare`` of ``make check`` at tt and 5 mA (71.3 against 69.4 degrees on the sized core) and tests tap-compensated, tap-pole and tap-overcompensated in tests/loop.test.
     - yes
   * - B1
     - ``make`` on a clean clone. Its figures target ran ``signoff sim`` of the buffer bench at tt, where pass_off_ua is 8e-5 uA, and signoff refused the figure as one that seems to lack its unit's prefix.
     - The buffer bench declares pass_off_ua as printed, because tens of pA is the true leakage of the pass device at tt. .ci/run runs ``make`` before ``make check``.
     - The CI log of .ci/run.
     - yes
   * - B2
     - ``signoff run`` of the core with the tool's biases. The transient bench at ss_hot and at ss_cold, 1.62 V and code 20 ran for more than ten minutes without ending under the ngspice settings of signoff (ngbehavior=hsa), while the same decks ended in 5 s to 15 s without those settings or with any one size moved back. The circuit sat still: a run of the first 0.6 us printed every node flat to 1e-9 V, and the run of 2 us stalled.
     - The transient bench, written by ``tool/swelt benches``, ties every node to ground through 1 TOhm (``.option rshunt=1e12``, at most 2 pA). Both decks then ended in 6 s and 8 s with the undershoot of the Gear method within 1 uV. ``.option gmin=1e-10`` did as well, and a longer ``trtol`` or a smaller step did not.
     - The transient items of the ``signoff run`` of ``make check``, and scratch runs of the two decks (not kept).
     - yes
   * - B3
     - First extraction of the drawn ldo_core. X1, X2, VFB and VREF were shorted to each other and to VSS, and LVS failed. Where the two rows of a channel hold the same devices, a drop of the upper row and one of the lower row stood at the same x and ran past each other's track, and the short-channel switches of two fingers took a gate contact at each end, where the drops run.
     - The lower row stands 2 um or more right of the upper one, at the first offset that a trial drawing finds clear, ``check_drops`` stops the script where two drops of different nets meet, the tracks of the upper row's nets lie above those of the lower row's, and the short switches are one finger each.
     - LVS of ldo_core in the ``signoff run`` of ``make check``.
     - yes
   * - B4
     - First extraction of the drawn ldo_core. The capacitor columns were not joined to their lanes. The via4 of ``layout/lib.tcl`` was drawn 0.8 um wide, and Magic writes no cut for a via4 contact under 1.18 um (via4.1 with its enclosure), so the GDS held no via and Magic's DRC of the cell found nothing.
     - The via4 contact is drawn 1.18 um wide.
     - LVS of ldo_core in the ``signoff run`` of ``make check``.
     - yes
   * - B5
     - First run of the current-density check on the drawn ldo_core. The VIN and VOUT pins were labels of 0.2 um on the metal3 buses of ``ldo_pass``, with no metal drawn to take the 5 mA, and 23.8 mA of the wake condition, out of the cell, and the check refused them because no cell of its mesh lies under such a pin.
     - VIN and VOUT leave on metal4 straps of 40.5 um at the bottom edge of the core, each over a band of via3 at the foot of its bus, with the pin across the strap's end (doc/layout.rst). The worst margin is then 2.96, at a via3 of the VIN band at the wake condition.
     - ``make density`` of ``make check``, and the fault narrow_source_strap.
     - yes
   * - B6
     - Docs called the sizing's wake condition of 23.83 mA the wake peak; signoff/pending gave wake_unloaded as unbuilt only.
     - Words corrected; wake_unloaded and todo:core_bias_enable cite R39.
     - signoff/pending, printed by ``make check``.
     - yes
   * - R39
     - Wake from EN at ff_cold, 1.98 V, code 20 and 0 mA, with the ramp of VREF starting at EN. The IBIAS line now carries about 6,000 um2 of gate and settles 9 us to 13 us after EN, against under 1 us before. Meanwhile the buffer is enabled, the pass gate falls to 0.72 V, VIN draws up to 0.54 A and VOUT ends at 1.331 V, outside the band of 1.188 V to 1.212 V. With the bias given 30 us before the ramp, VOUT still ends at 1.215 V, because at no load the loop tracks the ramp in bursts of up to 0.14 A and only the divider brings an overshoot down. The old amplifier ended at 1.2149 V in the same case.
     - ldo_core must take the bias enable of ldo_top apart from EN, so that its bias settles in the bias phase of the wake sequence before the buffer is released, and the ramp and the VOUT discharge of R12 and R13 must bring the no-load wake into the band. The core's ports stay as they are until ldo_top and refctl are built.
     - The wake rows on ldo_top, and todo:core_bias_enable, todo:vref_ramp and todo:vout_discharge in signoff/pending.
     - not yet
   * - R40
     - Wake after a long sleep at ff_hot, 1.98 V, code 20 and 0 mA. In sleep nothing held the tail and the fold nodes, so leakage took T, X1 and X2 to 1.96 V and EA to 1.77 V. At EN the 6 uA sinks took 27 us to discharge them, the amplifier lost the start of the ramp, VIN drew 0.87 A and VOUT ended at 1.414 V.
     - In sleep the tail's gate and the PB line are pulled to VIN, X1 and X2 to VSS and EA to VIN (a switch long enough that its leakage in operation stays within 1 nA; ``tool/swelt size`` takes 0.5 um, 3.1 pA at ff_hot, against 186 nA at 0.15 um). The same case now ends at 1.196 V with no overshoot.
     - The reviewer's deck of this case run again on the changed cell (a scratch run, not kept), and the wake rows on ldo_top.
     - scratch run yes, wake rows not yet
   * - R41 (moderate)
     - ff_hot, 1.98 V, code 0, 2 mA to 3 mA. EA carries only 53 fF of Co, so wiring decides its capacitance. 0.1 pF more at EA takes the margin from 59.6 to 50.8 degrees, and 0.2 pF to 44.8 degrees. Junction areas, the fringe of the shelf resistor and 50 fF of wiring gave 46.0 degrees.
     - None in the schematic, because a larger Co with a larger Cc lowers the folding pole by the same factor. The layout must keep the wiring of EA short (the buffer's input, the drains of the two cascodes, Co and the head of the shelf resistor), and 3 mA joins the loads of phase_margin_mid.
     - The rows phase_margin and phase_margin_mid on the extracted ldo_core: 54.7 and 50.5 degrees with 85 fF of wiring on EA, and 47.3 and 44.5 degrees with the 163 fF of a first drawing, whose margin came back to 61.7 degrees at ff_hot, code 31, 5 mA and 1.62 V with EA's parasitic capacitors taken out of the extracted netlist (doc/core.rst, scratch runs not kept).
     - yes
   * - R42 (moderate)
     - ss_cold, 1.62 V, code 31, 5 mA, and 20 mismatch samples of the buffer bench at ss_cold. ``tool/swelt size`` centres the level shift in the window of the headroom stack and chose 56 um segments. On those cells the amplifier output at full load fell from 0.211 V to 0.197 V, 43 mV above the knee of its output branch (todo:amp_floor), the dropout at ss_cold rose from 86.9 mV to 99.7 mV, and the gate lag at 200 kHz reached 11.9 degrees in one sample, over the 11.3 degrees of the gate_lag row, which carries no samples. VG,max, which the pull-up holds near VIN, gained 2 mV.
     - The chain stays at 54 um as an override in ``spec/regulator.tcl``, which the report prints beside the tool's 56 um. The tool's rule sees neither the amplifier's real floor nor the gate lag, so the sizing of the amplifier must check its floor against the buffer's shift, and the gate lag needs a model before the override can go.
     - The ``signoff run`` and the mismatch runs of the 56 um cells (not kept), test choices-override of tests/size.test, and the rows amplifier_headroom, dropout and gate_lag of the ``signoff run`` of ``make check``.
     - yes
   * - R43 (moderate)
     - ff_cold, 1.98 V, code 31, no load. The plan budgets the divider at 200 kOhm, 4 uA to 7 uA, but res_high_po_2p85 spans 166 kOhm at ff_cold to 241 kOhm at ss_hot for one length, so no length holds 4 uA at code 0 and 7 uA at code 31 at every corner. ``tool/swelt size`` takes 200 kOhm at tt, which draws 8.5 uA at code 31 at ff_cold and 3.3 uA at code 0 at ss_hot. The drawn 470 um drew 8.0 uA and 3.1 uA.
     - None in the divider. The current budget holds as a whole in row core_quiescent, and the pass device's leakage is checked against half the divider current at code 0 with 200 kOhm, where it leaks most at ff_hot with 4.4 uA of divider current.
     - Row core_quiescent (40.2 uA at ff_hot, code 31, against 42 uA, on the schematic in the ``signoff run`` of the sized core) and the divider table of the sizing report.
     - yes
   * - R48 (moderate)
     - ss_cold, 1.62 V, code 31, 5 mA, and ff_hot at 5 mA. The architecture asks the DC loop gain to hold the pass gate's swing with 2x margin on 5 mV of load regulation. ``tool/swelt size`` meets that goal in its loop model only with common-gate devices of 4 um (2.45 mV against 4.93 mV at 2 um) and keeps 57 degrees of margin there in the model. On the stability bench the 4 um devices left 40.1 degrees at ss_cold and 5 mA with 8 units of Cc, and 48.6 degrees at ff_hot and 5 mA with 7. The model holds the common-gate gate CN still. With four times the gate area on the same capacitor of 3 units it is not: with 12 units the margin at ss_cold and 5 mA came back to 52.0 degrees, still 9.6 degrees under the 2 um devices (a ``signoff sim`` of the stability bench at ss_cold and ff_hot, not kept).
     - The common-gate length was kept at 2 um by an override in ``spec/regulator.tcl`` until the tool sized the biases of the common-gate devices and its model took each corner's resistors and capacitors (R49). Since then the model gives 4.48 mV at 2 um and 2.56 mV at 4 um, no length meets the goal, and the tool takes 2 um, the least that meets the row, itself; the override is gone. With the fold sinks at their knee the regulation bench gives 1.87 mV at ss_cold and code 31, within the goal. The cause is not mended: the model still holds CN still, so a specification whose goal 4 um meets in the model would get devices that fail on the bench. The loop model needs the node CN, with its capacitor and the common-gate devices' gate capacitance, and the 4 um devices would need a larger capacitor on CN as well.
     - The ``signoff run`` of the 4 um cells on the schematic and a ``signoff sim`` of their stability bench with 7 units (scratch runs, not kept), the cascode table of the sizing report, and the rows phase_margin and load_regulation of the ``signoff run`` of ``make check``.
     - 2 um by the tool yes, model not yet
   * - R49
     - Every corner, found by reasoning when the tool's new rule for the p bias resistor measured res_high_po_0p35 with each corner's models and disagreed with the loop model's passives by 12% at ss_cold. The loop model measured its resistors and capacitors, and its stability and poles decks ran, with the kit's process section alone, whose resistors and capacitors are the typical ones, while the specification's corners and ``signoff run`` take res high and cap high at ss and res low and cap low at ff. At ss_cold the model took 250 um of the p bias resistor as 235 kOhm against 267 kOhm, the line regulation at ss_cold, 5 mA and code 31 was predicted at 1.03 mV/V against 2.48 mV/V on the bench, and the amplifier's headroom at 190 mV against 111 mV. With the corner's resistors, the model's p bias failed at ss_cold and 1.62 V, where the drop and the pfet diode leave the unit sink under CP in triode.
     - The model's passives and its decks take the corner's model files, as the sizing's resistor lines and ``signoff run`` do. The p bias is solved by bisection on CP, with the sink's current at its VDS, so that a sink in triode carries less than its unit as in ngspice.
     - Test stability-deck of tests/loop.test and bench-deck of tests/predict.test (the corner's model files in the decks), test p-bias-second-simulation of tests/coresize.test (CP at ss_cold against ngspice within 20 mV), and the comparison of ``tool/swelt size -compare`` (line regulation 2.02 against 2.13 mV/V, headroom 143 against 111 mV).
     - yes
