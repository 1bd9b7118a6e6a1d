Regulator core
==============

``ldo_core`` closes the loop of the regulator: a PMOS-input folded-cascode error amplifier after the paper "LDO Linear Regulator Using Efficient Buffer Frequency Compensation" (Section IV, Fig. 5), the current-buffer compensation, ``ldo_buffer``, ``ldo_pass`` and the divider. ``tool/swelt netlist`` writes ``cells/ldo_core.spice`` from the sizing of ``tool/swelt size`` (doc/tool.rst), which sizes the divider, the tail's resistor, the counts of the tail, the sinks and the mirror, the biases of the common-gate devices and their length, the input pair, the capacitor on CN, the long sleep switches, Cc, Co and the divider's capacitor, and takes the rest from the design's choices in ``spec/regulator.tcl``. Its layout is described in doc/layout.rst.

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

The bias is a set of unit mirrors of 1 uA from IBIAS. The nfet units are nfet_01v8 20/20, so that the fold sinks, which are units too, match well. The pfet units are pfet_01v8 2/2.

The tail of the input pair is not a unit mirror. An nfet_01v8 of 20/2 (``xtg``) takes its gate from the IBIAS diode and has 68 um of res_high_po_0p35 in its source, the length that ``tool/swelt size`` takes for one unit at tt (doc/tool.rst, section Sizing of the core). The difference between the VGS of the diode and that of the wider device falls across the resistor, so the current rises with temperature and falls with the resistor's corner. A pfet unit takes it as a diode, and four pfet units mirror it into the tail. The tool's model gives the generator 1.00 uA at tt, 0.80 uA at ss_cold, 1.10 uA at ss_hot, 1.30 uA at ff_hot and 0.95 uA at ff_cold, and the tail four times that. With the 77 um drawn before, the tail carried 3.65 uA at tt and 1.8 V, 2.83 uA at ss_cold, 4.05 uA at ss_hot, 4.84 uA at ff_hot and 3.44 uA at ff_cold, each at its corner's supply, code 20 and 1 mA (a scratch run of the accuracy bench that printed the tail's current, not kept). The pair works near weak inversion, where gm is close to the current over n kT/q. With a fixed tail, gm times a resistor of the same kind, which sets the shelf below, would move by 1.95 times over the corners. With this tail it moved by 1.22 times with 77 um (a scratch probe of the generator alone, not kept, whose ratio of current to absolute temperature was multiplied by the resistance of res_high_po_0p35 at each corner).

The input pair is pfet_01v8_lvt, four devices of 37/20 on each side, with their wells on the tail. The tool sizes their width from the core's share of VOUT spread (doc/tool.rst, section Sizing of the core); they were 39/20 before the biases were sized, and 48/20 before the tool sized them. VFB drives the half whose drain X1 feeds the mirror side, and VREF the half whose drain X2 is the output side, so that a rise of VOUT raises the amplifier output EA, the buffer and the pass gate. Each fold node carries six unit sinks, 6 uA, about three times the current of an input device. nfet_01v8_lvt common-gate devices of 64/2 lead from X1 to the mirror input and from X2 to EA. Their gate CN comes from a diode of nfet_01v8_lvt 2/4 at 1 uA and is held by four 30 x 30 um sky130_fd_pr__cap_mim_m3_2 to VSS, four times the gate capacitance of the two common-gate devices; the tool sizes both (the diode from the sinks' knee, the capacitor from that ratio). The diode was 2.5/4 and the capacitor three units before. Without that capacitor CN follows the fold nodes above about 1 MHz, and the margin at 5 mA was up to 9 degrees lower (attempt 7 below). At ss_cold, 1.62 V, code 31 and 5 mA the amplifier output sits at 0.211 V, the fold node at 0.100 V and the common-gate device keeps 0.111 V (``ea_v``, ``sink_vds_mv`` and ``cg_vds_mv`` of the headroom bench in the ``signoff run`` of the sized core, a scratch run of the committed cell). With the 2.5/4 diode the fold node sat at 0.087 V and the common-gate device kept 0.124 V: the sinks were a little below their knee, on purpose, because the common-gate device needed the room more (see Design attempts). The tool now puts them at their knee, 2 ID / gm from the tables, at every corner, which cost the common-gate device 13 mV at ss_cold and brought load regulation from 3.02 mV to 1.86 mV. The load is a cascoded mirror of four pfet_01v8 20/20 on each side with pfet_01v8 cascodes of 8/2, whose gate sits one VSG below a drop of 215 um of res_high_po_0p35 at 1 uA from VIN, the least length that keeps the mirror at its knee at every corner (250 um before). At ss_cold and 1.62 V that drop and the diode leave the unit sink under CP in triode, so it carries less than its unit there. Each branch of the fold carries about 4 uA.

The compensation is eight 30 x 30 um cap_mim_m3_2 (Cc, 14.5 pF) from VSENSE into X2, with no nulling resistor, and one 5 x 5 um (Co) from EA to VSS. The amplifier output also carries the shelf, 24 segments of res_high_po_0p35 of 250 um (about 6 MOhm) in series with sixteen 30 x 30 um cap_mim_m3_2 (29 pF) to VSS. The divider is res_high_po_2p85, two segments of 438 um in each half (200 kOhm at tt), switched off by an nfet at its foot when EN is low. One 30 x 30 um cap_mim_m3_2 (1.8 pF) lies across its upper half; the tool takes that count by the loop model, and two units before gave 1.5 to 1.6 degrees more at 1 mA and 2.0 to 3.6 degrees less at 5 mA (the ``signoff run`` of each). EN low also shorts IBIAS, and ``ldo_buffer`` then pulls the pass gate to VIN.

Loop
----

With the loop broken at VSENSE, the loop gain is

   T(s) = (beta(s) gm_ea + s Cc H_fold(s)) Z_EA(s) H_buf(s) gm_p Z_OUT(s)

The two paths into EA are the pair (beta gm_ea, through the mirror) and Cc (through the common-gate device, whose node X2 adds the folding pole). At the frequencies that count, Z_OUT is the 1 uF capacitor and gm_p grows with the load by about 1,000 times between 0 mA and 5 mA, so the crossing sweeps from about 1 kHz to about 0.5 MHz. The phase margin at a load is 90 degrees less the lag of (beta gm_ea + s Cc) Z_EA at the crossing. That product starts at the DC gain beta A_ea, which load regulation and accuracy need high (several hundred), and ends at Cc / C_EA, which the unity-gain frequency at 5 mA must keep low. Between the two it must fall without a steep step, because every frequency in between is a crossing at some load.

The amplifier pole r_o,ea C_EA and the Cc zero beta gm_ea / Cc form such a step, a doublet whose ratio is beta A_ea C_EA / Cc. With the old amplifier that ratio was about 7 at ss_hot and 1.98 V, the ratio whose lag a margin of 38.7 degrees implies, and the margin fell to 38.7 degrees near 0.1 mA. The shelf splits the step in two. Above its corner 1 / (2 pi R C), about 1 kHz, EA sees the shelf resistance R in parallel with r_o,ea, so the gain falls from beta A_ea to a shelf of beta gm_ea (R || r_o,ea), about 50 at tt and 5 mA (a scratch AC run of the amplifier's gain, not kept), near the lightest crossing, and from the shelf to Cc / C_EA near 0.1 MHz. Each step is then shallow enough. Because the tail follows temperature, the shelf holds within about 1.2 times over the corners, and the DC gain for load regulation and accuracy is untouched. The capacitor across the upper half of the divider cancels the pole of the pair's gate on the tap (about 6 pF on 50 kOhm, near 0.5 MHz, in the loop model at tt), the fault R38 of the design review.

``tool/swelt loop`` holds this model (doc/tool.rst), and its least margin over every corner and load from 0 mA to 5 mA at code 20 is 64.4 degrees (ss_hot, 0 mA, ``make loop`` on the sized core). ``tool/swelt loop -compare`` holds it to the stability bench within 5 degrees at tt and 5 mA and at ss_hot and 0.1 mA.

Benches
-------

Each bench holds ``ldo_core`` with an ideal VREF of (0.80 V + code x 20 mV) / 2 and an ideal 1 uA into IBIAS. The stability, PSRR and transient benches hold the 1 uF capacitor with 1 nH of ESL and the row's ESR (1 mOhm unless the row names it). Every row is measured on the netlist that signoff extracts from the layout of ``ldo_core`` (doc/layout.rst), the buffer and the pass device included.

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
     - DC sweep of the load from 0 mA to 5 mA in steps of 0.5 mA at the row's VIN, then of VIN from 1.62 V to 1.98 V in steps of 36 mV at the row's load
   * - ``dropout``
     - dropout_mv
     - VOUT at 1.98 V, then a DC sweep of VIN from 1.67 V (50 mV above the edge that the row's limit allows) down to 1.36 V in 5 mV steps at code 31 and 5 mA, VIN - VOUT where VOUT first falls 1% below its value at 1.98 V
   * - ``psrr``
     - psrr_10k_db
     - AC from VIN to VOUT
   * - ``transient``
     - undershoot_mv
     - load step from 0.1 mA to 5 mA with a 1 us edge at 5 us, 70 us at a 10 ns step, every node tied to ground through 1 TOhm so that ngspice does not stall (B2 of doc/design_review.rst)
   * - ``core_quiescent``
     - core_iq_ua
     - operating point at no load, the bench's IBIAS fed from a separate source
   * - ``headroom``
     - ea_margin_mv, vg_margin_mv
     - operating point at VIN 1.62 V, code 31 and 5 mA
   * - ``accuracy``
     - vout_error_pct
     - operating point at 1 mA, VOUT against 0.80 V + code x 20 mV

The regulation bench steps its sweeps because one step of 5 mA let the solver settle on a false point with VOUT far below ground, on a design of the scratch runs below, while ten steps found the true one.

The locked quiescent_current row needs ``ldo_top``. Until then the project row core_quiescent holds the core's share against 42 uA, the sum of the budgets of the architecture for the amplifier (20 uA), the buffer (15 uA) and the divider (7 uA). The project row zero_load_gate requires the pass gate at 0 mA to sit at least 50 mV under VIN, below the buffer's reach of VIN - 50 mV, so that the loop and not the pass leakage holds VOUT at no load. The rows amplifier_headroom and gate_headroom hold the amplifier output above the 0.10 V floor of the headroom stack and the pass gate above the buffer's VG,min of 0.6 V at the least headroom (ss_cold, 1.62 V, code 31, 5 mA). The row phase_margin_mid holds the limit of the phase_margin row at 0.01 mA, 0.03 mA, 0.1 mA, 0.3 mA, 1 mA and 2 mA. The row core_spread holds the sigma of the VOUT error of 20 fixed-seed mismatch samples at tt, 1.8 V and 1 mA, at codes 0 and 31, against the core's share of 0.20% in the accuracy budget of the architecture.

.. list-table:: Worst value of each row over the corners of the specification, on the schematic (``signoff run`` of the sized core, a scratch run of the committed cell) and on the extracted layout (``signoff run`` of the drawn core, before its CI run)
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Where, extracted
   * - phase_margin
     - at least 45 deg
     - 55.2 deg, ff_hot, code 0, 0 mA, 1.98 V
     - 54.7 deg
     - ff_hot, code 31, 1 mOhm, 5 mA, 1.62 V
   * - phase_margin_mid
     - at least 45 deg
     - 56.9 deg, ff_hot, code 0, 2 mA, 1.62 V
     - 50.5 deg
     - ff_hot, code 0, 2 mA, 1.62 V
   * - load_regulation
     - at most 5 mV
     - 1.86 mV
     - 1.91 mV
     - ss_cold, code 31, 1.62 V
   * - line_regulation
     - at most 10 mV/V
     - 2.12 mV/V
     - 2.14 mV/V
     - ss_cold, code 31, 5 mA
   * - dropout
     - at most 200 mV
     - 91.5 mV
     - 92.1 mV
     - ss_cold, code 31
   * - psrr (stretch)
     - at least 40 dB
     - 36.4 dB, missed
     - 36.4 dB, missed
     - ss_cold, code 20, 5 mA, 1.62 V
   * - undershoot (stretch)
     - at most 30 mV
     - 6.77 mV
     - 7.57 mV
     - ff_hot, code 20, 1.62 V
   * - zero_load_gate
     - at least 50 mV
     - 117 mV
     - 117 mV
     - ff_hot, code 0, 1.98 V
   * - core_quiescent
     - at most 42 uA
     - 40.2 uA
     - 40.2 uA
     - ff_hot, code 31, 1.98 V
   * - amplifier_headroom
     - at least 0 mV
     - 111 mV
     - 111 mV
     - ss_cold, code 31, 5 mA, 1.62 V
   * - gate_headroom
     - at least 0 mV
     - 24.4 mV
     - 24.4 mV
     - ss_cold, code 31, 5 mA, 1.62 V
   * - core_spread
     - at most 0.2 %
     - 0.158 % (0.095 % at code 31)
     - 0.182 % (0.107 % at code 31)
     - tt, code 0

Extraction costs margin at ff_hot and the high loads, and little elsewhere. The drawn EA carries 85 fF of wiring, 1.6 times Co, and with it the least margin at 5 mA fell from 63.9 degrees on the schematic (``tool/swelt size -compare``) to 54.7 degrees, and at 2 mA from 56.9 to 50.5 degrees. A first drawing with the mirror at the top and its cascodes at the far end of the mirror row gave EA 163 fF and 47.3 degrees at ff_hot, code 31, 5 mA and 1.62 V, and 44.5 degrees at 3 mA, under the row. The same stability deck with every parasitic capacitor of EA taken out of the extracted netlist gave 61.7 degrees, and with those of X2, VFB, T, VSENSE or the pass gate taken out instead 46.3 to 48.4 degrees (scratch runs of the extracted deck, not kept), so EA's wiring is the cause, as R41 of doc/design_review.rst expected. The larger share of the 85 fF left is the buffer's input pin line, 88 um of metal2 between the lines of VIN and FB_GATE (21 fF to VIN and 19 fF to FB in the extracted netlist).

Load regulation at ff_hot, where the old amplifier came within 1.3 times of the limit, is now at most 1.23 mV (code 0, 1.62 V), 4.1 times inside it, and at worst 1.86 mV at ss_cold, within the 2.5 mV that the architecture's 2x margin asks (3.02 mV with the biases drawn before). At ff_hot, 1.98 V, code 0 and 0 mA, where the pass device leaks most, the pass gate sits 117 mV under VIN, so the loop and not leakage holds VOUT there. The divider of 438 um (200 kOhm at tt) draws about 7% more than the 470 um of the runs below, which raised the margin at no load by about 0.8 degrees and the core's current at ff_hot by 0.5 uA.

At the headroom point the amplifier output is 0.211 V and the pass gate 0.624 V. The knee of the amplifier's output branch at ss_cold is 0.166 V with the bias diode of 2/4 (``amp_floor`` in ``make headroom``, the output where the branch's output resistance falls to a tenth of its value at 0.6 V; 0.154 V with 2.5/4), so the output sits 45 mV above the knee, against 8 mV before the redesign. The floor of 0.10 V that the headroom stack of doc/headroom.rst assumes is still not reached (todo:amp_floor).

PSRR at 10 kHz is at least 36.4 dB, at ss_cold, 1.62 V and 5 mA, and 37.1 dB to 38.6 dB at 5 mA at the other corners and supplies (the ``signoff run`` of the sized core, a scratch run of the committed cell; 35.5 dB and 36.5 dB to 37.9 dB with the pair of 4 x 39/20 and the biases drawn before). It was 31.6 dB at ss_cold before and 39.8 dB to 43.5 dB elsewhere. At 10 kHz the loop gain is the shelf's, not the DC gain, which costs a few dB at the corners where the old amplifier had more. The stretch row stands in signoff/pending as todo:psrr.

Stability
---------

.. list-table:: Least phase margin over both supplies and codes 0 and 31 at 1 mOhm, by load in mA (``signoff run`` of the sized core, a scratch run of the committed cell, rows phase_margin and phase_margin_mid, 220 runs)
   :header-rows: 1

   * - Corner
     - 0
     - 0.01
     - 0.03
     - 0.1
     - 0.3
     - 1
     - 2
     - 3
     - 5
   * - tt
     - 61.5
     - 77.0
     - 82.2
     - 81.6
     - 74.2
     - 63.8
     - 63.0
     - 65.3
     - 67.3
   * - ss_cold
     - 66.8
     - 79.7
     - 83.2
     - 81.1
     - 72.3
     - 62.4
     - 60.8
     - 60.8
     - 60.7
   * - ss_hot
     - 61.0
     - 78.4
     - 82.4
     - 79.1
     - 68.5
     - 59.9
     - 60.9
     - 63.1
     - 63.4
   * - ff_hot
     - 55.2
     - 71.9
     - 79.7
     - 80.9
     - 73.4
     - 60.0
     - 56.9
     - 58.2
     - 62.2
   * - ff_cold
     - 59.3
     - 72.9
     - 80.2
     - 82.4
     - 76.3
     - 64.2
     - 62.6
     - 65.2
     - 67.8

With the biases drawn before (the fold sinks under their knee, and the pair of 4 x 39/20), the least margins were 1.4 to 7.4 degrees higher at 0.1 mA to 2 mA, up to 3.1 degrees higher at 5 mA, and within 1 degree at 0 mA to 0.03 mA. That margin paid for the gain of the sinks at their knee, which halved the load regulation; the rows phase_margin and phase_margin_mid still hold 55.2 and 56.9 degrees, above the design's 55 degrees and the rows' 45.

At 5 mA and 1 mOhm f_u lies between 286 kHz and 529 kHz (the same runs). The least margin is at 0 mA at ff_hot, where the crossing (about 1 kHz) lies closest to the shelf's corner, and at 2 mA to 3 mA at ff_hot, where it lies closest to the Cc zero. At every point of the phase_margin row an ESR of 100 mOhm gives a margin at least as high as 1 mOhm does (the same runs), and the row's worst value is at 1 mOhm, so the design does not rely on ESR.

The planted fault ``tests/faults/shrink_m4.patch`` shrinks M4 of ``ldo_buffer`` from 10/0.5 to 0.42/0.5, which collapses the second shunt loop. The ``[[fault]]`` entry shrink_m4 of ``signoff/ldo.toml`` requires the phase_margin row to fail. The patch shrinks M4 in the committed sizing, which ``tool/swelt netlist -sizing spec`` reads, because ``tool/swelt size`` refuses that pull-up on the p3 row (test pulldown-weak-pullup of tests/size.test), and in the device table of the buffer's layout, and the entry's build redraws the layouts, so that the extracted core carries the fault. On the schematic the margin fell to 39.5 degrees at ff_hot, code 31, 5 mA and 1.62 V, with 11 of 80 values under 45 degrees (fault gate of the ``signoff run`` of the sized core). On the extracted core it fell to 31.1 degrees at the same point, with 26 of 80 values under 45 degrees (the entry's build and run by hand on a copy of the drawn core, as the fault gate runs them).

Accuracy under mismatch
-----------------------

The spread of VOUT comes from the threshold mismatch of the amplifier's matched groups and the resistor mismatch of the divider, each reaching VOUT through the loop. The pair reaches the input one to one. A sink or a mirror device reaches it multiplied by its gm over the gm of one input device, so those groups run at long channels and in moderate inversion, and each sink carries three input currents rather than five. The divider's ratio reaches VOUT directly, so it is res_high_po_2p85 with 1,250 um2 in each segment (1,340 um2 in the runs of the budget below, at 470 um), where 0.35 um wide segments of 50 um alone gave 0.22%.

``tool/swelt mismatch`` (``make mismatch``, doc/tool.rst) varies one group at a time with the kit's own mismatch models, 40 samples at tt, 1.8 V and 1 mA, with the same seeds in every group. The table below is its run on the core with the pair of 4 x 38/20, the divider of 438 um and one unit across it (289 s of ngspice on four workers). The groups outside the pair, the sinks and the mirror give 0.513 mV (0.064%) in root sum of squares, the figure that ``spec/regulator.tcl`` takes as spread_other, from which the tool then took the pair of 4 x 39/20; the run before, on the pair of 4 x 48/20 and the divider of 470 um, gave 0.061%. Each group's share is its variance over the sum of the groups' variances.

.. list-table:: Sigma of VOUT by matched group (``tool/swelt mismatch -samples 40`` of ``make mismatch`` on the sized core)
   :header-rows: 1

   * - Group
     - Devices
     - Code 0, mV
     - Code 0, share
     - Code 31, mV
     - Hand calculation, mV
   * - mirror
     - xpm1a to xpm2d
     - 0.786
     - 0.424
     - 0.792
     - 0.669
   * - fold sinks
     - xns1a to xns2f
     - 0.615
     - 0.260
     - 0.618
     - 0.740
   * - input pair
     - xe1a to xe2d
     - 0.445
     - 0.136
     - 0.445
     - 0.559
   * - cascodes
     - xcn1, xcn2, xpc1, xpc2
     - 0.414
     - 0.117
     - 0.418
     -
   * - divider
     - xrd1 to xrl2, xnd
     - 0.210
     - 0.030
     - 0.373
     -
   * - buffer
     - every device of ldo_buffer
     - 0.163
     - 0.018
     - 0.165
     -
   * - bias and tail
     - xnb, xnp, xpb, xpbuf, xtg, xtr, xtp, xpt1 to xpt4, xpcn, xncn, xrcp, xpcb, xncp
     - 0.144
     - 0.014
     - 0.140
     -
   * - shelf, enable and sleep switches, pass device
     - xrs1 to xrs24, the switches, ldo_pass
     - 0.000
     - 0.000
     - 0.000
     -
   * - root sum of squares
     -
     - 1.207 (0.151%)
     -
     - 1.252 (0.088%)
     -
   * - every device at once
     -
     - 1.039 (0.130%)
     -
     - 1.088 (0.077%)
     -

The groups' root sum of squares lies 16% above the sigma of all devices at once, which is within the scatter of 40 samples. The cascodes matter because the sinks sit near their knee at tt, so a common-gate device's threshold moves its fold node and with it the sink current. The divider's share grows with the code, because its error is a fraction of VOUT while the amplifier's is a voltage at its input.

The hand calculation takes gm of each device from an operating point at tt and sigma_VT = A_VT / sqrt(W L) from the kit's matching constants (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8, 10.89 mV um for pfet_01v8_lvt). For the largest share, the mirror, it gives 0.669 mV against the runs' 0.786 mV (a ratio of 1.18 at code 0 and 1.18 at code 31), and for the sinks and the pair ratios of 0.83 and 0.80. The test ngspice-budget of tests/mismatch.test repeats the comparison with 16 samples and requires both the root sum of squares and the hand calculation to lie within a factor of 2.

The row core_spread takes its own 20 fixed-seed samples in ``signoff run``. With the pair of 4 x 48/20 they gave 0.161% at code 0 and 0.097% at code 31, 1.3 times above the 40 samples of that design's run. The sigma of 20 samples scatters by about 16% of the true figure. The tool now sizes the pair so that the pair, the sinks and the mirror stay within 0.137% by the hand calculation, which leaves twice that scatter and the 0.064% of the other groups in the table inside the core's 0.2% (doc/tool.rst, section Sizing of the core). With the tool's pair of 4 x 37/20 and its biases the row gives 0.158% at code 0 and 0.095% at code 31, 21% inside its limit on this draw (the ``signoff run`` of the sized core, a scratch run of the committed cell); with 4 x 39/20 and the biases drawn before it gave 0.171% and 0.103%, and 0.172% with 4 x 38/20. The run of ``make mismatch`` in the table was not repeated on the cell with the tool's biases, so the other groups' 0.064% in the sizing is that of the cell before them. The draw follows the netlist's instances as well as the seeds: a scratch ``signoff run`` of the same core with 32 segments of the shelf resistor in place of 24, which no DC figure sees, gave 0.158%.


Design attempts
---------------

The old amplifier had a VOUT sigma of 3.6% at code 20 (20 samples) and margins of 38.7 to 42 degrees between 0.03 mA and 0.3 mA. Its attempts 1 to 9, which set the gain and the compensation of that amplifier, are in the history of this file. The redesign took the following steps. Each was run on the schematic at the five corners, 1.62 V and 1.98 V, codes 0 and 31 and loads of 0 mA to 5 mA on the stability bench, with load regulation, headroom and a sensitivity analysis of the mismatch at tt. These were scratch runs of the same circuits as the benches, and they are not kept.

1. Matching alone. Pair of 4 x 40/16, a tail of 2 uA, five sinks and a mirror of four devices, all 20/20, cascodes of 8/2 and a divider of res_high_po_1p41: the mismatch fell to 0.23% at code 0, but the amplifier gain rose 2.5 times and the least margin fell to 9 degrees near 1 mA, the doublet made wider.
2. Shorter cascodes to lower the gain: the gain did not fall, because the long sinks and mirror set r_o,ea. The margin stayed under 20 degrees.
3. The shelf, 6 MOhm to 9 MOhm in series with 29 pF at EA: the margins at 0.01 mA to 0.3 mA rose to 70 to 85 degrees. A resistor of res_xhigh_po was tried first and failed to converge at some corners, because its model is nonlinear. With res_high_po the shelf left 38.8 degrees at ss_cold, 1.62 V and 5 mA, where the fold is compressed and the Cc path weak, and 44 degrees to 51 degrees at 0 mA at the hot corners.
4. Lower fold nodes (a wider common-gate device, 64/2, and a wider diode) to give the common-gate device room at ss_cold: the margin there rose to 55 degrees, but the lowest setting cost load regulation (4.7 mV at ff_hot), because the sinks left saturation at 125 C as well.
5. The tail that rises with temperature: the shelf's gain now held within 1.22 times over the corners, against 1.95 times, so the fold nodes could stay high enough at 125 C and low enough at -40 C. Load regulation came back to 1.7 mV to 2.9 mV, and the least margin was 46.9 degrees, at ff_hot and 5 mA.
6. The tap capacitor across the upper half of the divider, Cc of eight units and a 5 x 5 um Co: the least margin rose to 52.8 degrees over the whole grid, and to 50.4 degrees with 0.1 pF added at EA for the wiring to come.
7. The capacitor on CN: the least margin rose to 56.0 degrees, and the loop model, which takes CN as a quiet node, came within 2.1 degrees of the bench at tt and 5 mA, where it had been 10.6 degrees optimistic. This was the cell until ``tool/swelt size`` sized the pair, the divider and the counts, and then its biases.
8. The tool's biases and the sizes that follow them (doc/tool.rst, section Sizing of the core): the tail's resistor of 68 um for one unit at tt, the fold sinks at their knee with a diode of 2/4, the p bias resistor of 215 um, four units on CN, the pair of 4 x 37/20 and sleep switches of 0.5 um. Load regulation fell from 3.02 mV to 1.86 mV, and the least margins to 55.2 degrees at 0 mA and 56.9 degrees at 2 mA (the ``signoff run`` of each, scratch runs). This is the cell above.

Open figures
------------

The output branch keeps its gain down to 0.166 V at ss_cold, against the floor of 0.10 V that the headroom stack of doc/headroom.rst assumes. The miss stands in signoff/pending (todo:amp_floor) and as the case amp-floor-limit of tests/misses.tcl. The PSRR stretch row stands as todo:psrr. The sizes of attempts 1 to 7 were chosen by the runs above. ``tool/swelt size`` now sizes the divider, the tail's generator and counts, the biases, length and gate capacitor of the common-gate devices, the pair, the long sleep switches, Cc, Co and the divider's capacitor; the unit devices, the mirror's size, the tail's source, the common-gate ratios, the p bias diode, the shelf and the short switches are still the design's choices in ``spec/regulator.tcl`` (todo:sizing_tool).
