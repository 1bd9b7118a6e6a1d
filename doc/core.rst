Regulator core
==============

``ldo_core`` closes the loop of the regulator: a PMOS-input folded-cascode error amplifier after the paper "LDO Linear Regulator Using Efficient Buffer Frequency Compensation" (Section IV, Fig. 5), the current-buffer compensation, ``ldo_buffer``, ``ldo_pass`` and the divider. ``tool/swelt netlist`` writes ``cells/ldo_core.spice`` from the sizes in ``spec/ldo_core.tcl``. The cell has no layout yet.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Use
   * - VIN, VSS
     - supply, 1.62 V to 1.98 V
   * - VOUT
     - drain of the pass device, to the 1 uF capacitor and the load
   * - VSENSE
     - top of the divider and of Cc, joined to VOUT at the level above
   * - VREF
     - reference, VOUT / 2 (0.40 V to 0.71 V)
   * - EN
     - enable, high to run
   * - IBIAS
     - 1 uA into the cell

Circuit
-------

Every bias is a unit mirror of 1 uA from IBIAS. The tail (one unit) feeds a pair of pfet_01v8_lvt of 2/2 with their wells on the tail. VFB, the midpoint of the divider, drives the half whose drain X1 feeds the mirror side, and VREF the half whose drain X2 is the output side, so that a rise of VOUT raises the amplifier output EA, the buffer and the pass gate. Each fold node carries three unit sinks. nfet_01v8_lvt common-gate devices of 5/2 lead from X1 to the mirror input and from X2 to EA. Their gate comes from a diode of nfet_01v8_lvt 0.7/4 at 1 uA, whose current density is about six times that of the common-gate devices, so the fold nodes sit higher at 125 C, where the sinks need more to stay saturated, than at -40 C (0.111 V at ss_cold, 1.62 V, code 31 and 5 mA, ``sink_vds_mv`` of the headroom bench in the ``signoff run`` of ``make check``). The load is a cascoded mirror of pfet_01v8 5/2, whose cascode gate sits one VSG below a drop of 250 um of res_high_po_0p35 at 1 uA from VIN. Each branch of the fold carries about 2.5 uA, three units less half the tail.

The compensation is four 30 x 30 um sky130_fd_pr__cap_mim_m3_2 (Cc) from VSENSE into X2, with no nulling resistor, and one 10 x 10 um (Co) from EA to VSS. The divider is four segments of res_high_po_0p35 of 50 um (about 200 kOhm), switched off by an nfet at its foot when EN is low. EN low also shorts IBIAS, and ``ldo_buffer`` then pulls the pass gate to VIN.

With the loop broken at VSENSE, the loop gain is

   T(s) = (beta gm_ea + s Cc H_fold(s)) Z_EA(s) H_buf(s) gm_p Z_OUT(s)

The two paths into EA are the pair (beta gm_ea, through the mirror) and Cc (through the common-gate device, whose node X2 adds the folding pole gm_cg / (2 pi Cc)). Their sum gives the zero beta gm_ea / (2 pi Cc). Above it the loop falls at 20 dB per decade with f_u = Cc gm_p / (2 pi C_EA C_L), so Co sets f_u at full load. At 0 mA the pass device's gm is small, the output pole is dominant, and f_u lies at a few kHz, below the amplifier pole p2 = 1 / (2 pi r_o,ea C_EA).

Benches
-------

Each bench holds ``ldo_core`` with an ideal VREF of (0.80 V + code x 20 mV) / 2 and an ideal 1 uA into IBIAS. The stability, PSRR and transient benches hold the 1 uF capacitor with 1 nH of ESL and the row's ESR (1 mOhm unless the row names it). Every row is measured on the schematic of ``ldo_core``, because the cell has no layout yet, and each binding and project row stands in signoff/pending with that reason.

.. list-table:: Benches of ldo_core
   :header-rows: 1

   * - Bench
     - Figures
     - Analysis
   * - ``stability``
     - pm_deg
     - two AC runs of Tian's probe between VOUT and VSENSE
   * - ``regulation``
     - load_mv, line_mv_per_v, gate_room_mv
     - DC sweep of the load (0 mA and 5 mA at the row's VIN), then of VIN (1.62 V and 1.98 V at the row's load)
   * - ``dropout``
     - dropout_mv
     - DC sweep of VIN from 1.98 V down to 1.36 V in 5 mV steps at code 31 and 5 mA, VIN - VOUT where VOUT first falls 1% below its value at 1.98 V
   * - ``psrr``
     - psrr_10k_db
     - AC from VIN to VOUT
   * - ``transient``
     - undershoot_mv
     - load step from 0.1 mA to 5 mA with a 1 us edge at 5 us, 70 us at a 10 ns step
   * - ``core_quiescent``
     - core_iq_ua
     - operating point at no load, the bench's IBIAS fed from a separate source
   * - ``headroom``
     - ea_margin_mv, vg_margin_mv
     - operating point at VIN 1.62 V, code 31 and 5 mA

The locked quiescent_current row needs ``ldo_top``. Until then the project row core_quiescent holds the core's share against 42 uA, the sum of the budgets of the architecture for the amplifier (20 uA), the buffer (15 uA) and the divider (7 uA). The project row zero_load_gate requires the pass gate at 0 mA to sit at least 50 mV under VIN, below the buffer's reach of VIN - 50 mV, so that the loop and not the pass leakage holds VOUT at no load. The rows amplifier_headroom and gate_headroom hold the amplifier output above the 0.10 V floor of the headroom stack and the pass gate above the buffer's VG,min of 0.6 V at the least headroom (ss_cold, 1.62 V, code 31, 5 mA).

.. list-table:: Worst value of each row over the corners of the specification (``signoff run`` of ``make check``, schematic of ldo_core)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - phase_margin
     - at least 45 deg
     - 53.7 deg
     - ss_hot, code 31, 1 mOhm, 5 mA, 1.62 V
   * - load_regulation
     - at most 5 mV
     - 3.96 mV
     - ff_hot, code 0, 1.62 V
   * - line_regulation
     - at most 10 mV/V
     - 4.84 mV/V
     - ss_cold, code 31, 5 mA
   * - dropout
     - at most 200 mV
     - 141 mV
     - ss_cold
   * - psrr (stretch)
     - at least 40 dB
     - 31.6 dB, missed
     - ss_cold, code 20, 5 mA, 1.62 V
   * - undershoot (stretch)
     - at most 30 mV
     - 7.46 mV
     - ff_hot, code 20, 1.62 V
   * - zero_load_gate
     - at least 50 mV
     - 115 mV
     - ff_hot, code 0, 1.98 V
   * - core_quiescent
     - at most 42 uA
     - 32.9 uA
     - ff_hot, code 31, 1.98 V
   * - amplifier_headroom
     - at least 0 mV
     - 119 mV
     - ss_cold
   * - gate_headroom
     - at least 0 mV
     - 24.4 mV
     - ss_cold

At ff_hot, 1.98 V, code 0 and 0 mA, where the pass device leaks most, VOUT sits 2.0 mV above its target of 0.80 V and 3.2 mV above its value at 5 mA, and the pass gate is 115 mV under VIN. The gate is therefore still under the control of the loop, and the divider's 4 uA exceeds what the pass device passes there. At the headroom point the amplifier output is 0.219 V and the pass gate 0.624 V. The common-gate device keeps 108 mV and the sinks 111 mV there, so the output sits only about 8 mV above the knee of its branch (0.211 V at ss_cold, ``amp_floor`` in ``make headroom``), and the margin of 119 mV to the stack's floor of 0.10 V overstates what is left. That is why line regulation and PSRR are worst at ss_cold and 1.62 V.

PSRR at 10 kHz and 5 mA is 39.8 dB to 43.5 dB at every other corner at 1.62 V, and 40.6 dB to 44.5 dB at 1.98 V. At ss_cold and 1.62 V it falls to 31.6 dB, already 32.5 dB at 1 kHz, because the loop gain there is 20 dB lower than at 1.98 V (56.8 dB against 76.8 dB at DC on the stability bench). The stretch row stands in signoff/pending as todo:psrr.

The benches of ldo_core run 236 times in ``signoff run`` (stability 140, regulation 40, psrr 20, core_quiescent 20, transient 10, dropout 5, headroom 1). In the ``make check`` run on six cores (``make bench-times``) the runs of every AC, DC and operating-point bench, the buffer's included, lasted 795 s in all, and the two transient benches 90 s in all. On the two cores of CI that is about 6.6 minutes against the 8 minutes that the architecture budgets for AC, DC and operating points, and under a minute of transients against the 10 minutes that it keeps for the wake and undershoot runs. The dropout bench is the longest operating-point bench, at about 52 s a run for its sweep of 125 points. ``make characterise`` is not part of CI.

Stability
---------

.. list-table:: Worst phase margin per corner over both loads, both supplies, codes 0 and 31 and both ESR values (80 runs in the ``signoff run`` of ``make check``)
   :header-rows: 1

   * - Corner
     - Worst margin
     - Where
   * - tt
     - 55.9 deg
     - code 31, 1 mOhm, 5 mA, 1.62 V
   * - ss_cold
     - 55.0 deg
     - code 31, 1 mOhm, 5 mA, 1.98 V
   * - ss_hot
     - 53.7 deg
     - code 31, 1 mOhm, 5 mA, 1.62 V
   * - ff_hot
     - 53.8 deg
     - code 31, 1 mOhm, 5 mA, 1.62 V
   * - ff_cold
     - 55.2 deg
     - code 31, 1 mOhm, 5 mA, 1.62 V

At 5 mA f_u lies between 239 kHz and 465 kHz and the DC loop gain between 56.8 dB and 79.5 dB. At 0 mA every margin is at least 62.0 degrees, with f_u between 1.1 kHz and 5.1 kHz. An ESR of 100 mOhm adds a zero at 1.6 MHz and raises the worst margin to 62.1 degrees, so the design does not rely on ESR.

Between the two loads of the row the margin dips. The crossing moves up with the load through the doublet of the amplifier pole p2 and the Cc zero, and the phase there depends on their ratio, z / p2 = beta A_ea C_EA / Cc. The DC gain that load regulation needs at ff_hot makes that ratio large at the corners where the gain is highest (ss and 1.98 V), and the margin falls under 45 degrees near 0.1 mA there. The project row phase_margin_mid holds the row's limit at 0.1 mA, 0.3 mA and 1 mA, fails on the present design, and stands in signoff/pending with its worst figure. doc/characterisation.rst gives the sweep over the load.

The planted fault ``tests/faults/shrink_m4.patch`` shrinks M4 of ``ldo_buffer`` from 10/0.5 to 0.42/0.5, which collapses the second shunt loop. The ``[[fault]]`` entry shrink_m4 of ``signoff/ldo.toml`` requires the phase_margin row to fail, and in the ``signoff run`` of ``make check`` it fell to 33.4 degrees at ff_hot, code 31, 5 mA and 1.62 V, with 23 of 80 values under 45 degrees.

Design attempts
---------------

The first four attempts set the margin, each run on the stability bench at tt, 5 mA, code 20 and 1 mOhm, and the last two at eight conditions over the corners (scratch runs in ``build/core_run``).

1. Tail of 2 uA, pair 2 x 5/1 per side, Cc of 4 x 30 x 30 um, no Co: f_u 1.73 MHz and a margin of -31 degrees. A quarter of the Cc left f_u at 1.25 MHz to 1.41 MHz, so f_u was set by the pair's path, not by Cc.
2. Tail of 1 uA, pair 2/2, three sinks, Co of 10 x 10 um: 73.8 degrees at 233 kHz, but a DC loop gain of 54.9 dB, because the mirror and the common-gate devices carried 2.5 uA at the sizes of 1 uA and left saturation.
3. Mirror, cascode and common-gate devices widened to 5 um for the same current density: 62.3 degrees and 63.6 dB.
4. The common-gate bias diode lengthened from 1 um to 2 um, which lifts X1 and X2 and saturates the sinks: 59.6 degrees and 67.1 dB.

The next attempts set the DC gain for load regulation. Each was run at the five corners, at 1.62 V and 1.98 V, codes 0 and 31, and 0 mA and 5 mA, on operating points for load regulation and on the stability bench at 1 mOhm (scratch runs of the same circuits as the benches, not kept).

5. Attempt 4 as it stood: load regulation up to 12.3 mV at ff_hot and 1.62 V. The amplifier gain was about 80 there, because the sinks (0.11 V against a saturation voltage of 0.12 V) and the mirror (0.14 V against 0.18 V) sat in triode at 125 C.
6. Common-gate bias from nfet_01v8 1/4 and the mirror's cascode bias from pfet_01v8 1/4: load regulation at most 3.8 mV, but margins of 33 degrees at 0 mA. The gain rose at every corner, and at 0 mA the crossing passed the amplifier pole. At ss_cold and 1.62 V the mirror's cascode bias ran out of headroom, its sink fell to 0.08 V, and the cascode gate sat near ground.
7. A wider pair (6/2) with twice the Cc, and in a second run also a tail of 2 uA: 2.3 mV to 2.9 mV, but 31 degrees at 0 mA and 31 degrees to 33 degrees at 5 mA.
8. Common-gate bias from nfet_01v8_lvt 0.7/4, whose drop over the common-gate devices grows with temperature, and the mirror's cascode bias from a longer drop resistor (150 um, 220 um, 250 um, 280 um of res_high_po_0p35): 4.6 mV, 4.0 mV and 3.6 mV at 220 um to 280 um, with margins of at least 60 degrees at 0 mA and 54 degrees at 5 mA. 250 um keeps the cascode's sink out of the deepest triode at ss_cold and 1.62 V. This is the cell above.
9. Against the dip at light load of attempt 8: Co of 3 x 3 um to 8 x 8 um with one or two Cc, which raises f_u at 5 mA, gave at best 47 degrees at light load, with 36 degrees at 5 mA (Co of 3 x 3 um and one Cc), and four sinks per fold node (3.5 uA in the common-gate devices) gave 51 degrees at light load but 7.4 mV of load regulation.

Attempts 6 to 9 show the bound of this amplifier. With f_u at 5 mA fixed by Cc / C_EA and the folding pole gm_cg / (2 pi Cc) kept well above it, the ratio of the Cc zero to the amplifier pole is beta A_ea C_EA / Cc, so the gain that load regulation needs at ff_hot also sets the depth of the dip at light load at the corners where the gain is highest. A margin of 45 degrees at every load needs the gain to vary less over the corners, or a compensation whose zero tracks the load.

Open figures
------------

The output branch keeps its gain only down to 0.211 V at ss_cold (``amp_floor`` in ``make headroom``, the output where the branch's output resistance falls to a tenth of its value at 0.6 V), against the floor of 0.10 V that the headroom stack of doc/headroom.rst assumes. The fold stacks a sink and a common-gate device under the output, and the two need about 0.2 V together at -40 C. At the least headroom the amplifier output sits at 0.219 V, so the loop still regulates there, but with 20 dB less loop gain than at 1.98 V. The miss stands in signoff/pending (todo:amp_floor) and as the case amp-floor-limit of tests/misses.tcl, and it sets the PSRR miss (todo:psrr).

The margin at light load is the row phase_margin_mid in signoff/pending. The sizes in ``spec/ldo_core.tcl`` were chosen by the runs above, not by the tool. The tool's loop model (``tool/swelt loop``) computes the margin of this cell and compares it with the bench (doc/tool.rst), and sizing from the model is pending (todo:sizing_tool).
