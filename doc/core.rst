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

Every bias is a unit mirror of 1 uA from IBIAS. The tail (one unit) feeds a pair of pfet_01v8_lvt of 2/2 with their wells on the tail. VFB, the midpoint of the divider, drives the half whose drain X1 feeds the mirror side, and VREF the half whose drain X2 is the output side, so that a rise of VOUT raises the amplifier output EA, the buffer and the pass gate. Each fold node carries three unit sinks. nfet_01v8_lvt common-gate devices of 5/2 lead from X1 to the mirror input and from X2 to EA, and their gate comes from a unit diode of nfet_01v8 2/2, which keeps the sinks saturated. The load is a cascoded mirror of pfet_01v8 5/2, whose cascode gate sits one VSG below a 150 kOhm drop from VIN. Each branch of the fold carries 2.5 uA.

The compensation is four 30 x 30 um sky130_fd_pr__cap_mim_m3_2 (Cc) from VSENSE into X2, with no nulling resistor, and one 10 x 10 um (Co) from EA to VSS. The divider is four segments of res_high_po_0p35 of 50 um (about 200 kOhm), switched off by an nfet at its foot when EN is low. EN low also shorts IBIAS, and ``ldo_buffer`` then pulls the pass gate to VIN.

With the loop broken at VSENSE, the loop gain is

   T(s) = (beta gm_ea + s Cc H_fold(s)) Z_EA(s) H_buf(s) gm_p Z_OUT(s)

The two paths into EA are the pair (beta gm_ea, through the mirror) and Cc (through the common-gate device, whose node X2 adds the folding pole gm_cg / (2 pi Cc)). Their sum gives the zero beta gm_ea / (2 pi Cc). Above it the loop falls at 20 dB per decade with f_u = Cc gm_p / (2 pi C_EA C_L), so Co sets f_u at full load. At 0 mA the pass device's gm is small, the output pole is dominant, and f_u lies at a few kHz.

Stability
---------

The bench ``benches/stability.sp`` holds ``ldo_core`` with the 1 uF capacitor (1 nH of ESL, the row's ESR), an ideal VREF set from the code and an ideal load current, and breaks the loop with Tian's probe between VOUT and VSENSE. The phase_margin row holds on the schematic (item phase_margin/schematic), because ``ldo_core`` has no layout. The layout item stays in signoff/pending.

.. list-table:: Worst phase margin per corner over both loads, both supplies, codes 0 and 31 and both ESR values (80 runs of ``signoff sim signoff/ldo.toml stability --schematic``)
   :header-rows: 1

   * - Corner
     - Worst margin
     - Where
   * - tt
     - 59.3 deg
     - code 31, 1 mOhm, 5 mA, 1.62 V
   * - ss_cold
     - 56.3 deg
     - code 31, 1 mOhm, 5 mA, 1.98 V
   * - ss_hot
     - 61.4 deg
     - code 31, 1 mOhm, 5 mA, 1.98 V
   * - ff_hot
     - 61.5 deg
     - code 31, 1 mOhm, 5 mA, 1.62 V
   * - ff_cold
     - 55.6 deg
     - code 31, 1 mOhm, 5 mA, 1.62 V

The row's limit is 45 degrees. At 5 mA f_u lies between 263 kHz and 466 kHz and the DC loop gain between 56.5 dB and 74.8 dB. At 0 mA every margin is at least 78.8 degrees, with f_u between 0.4 kHz and 3.5 kHz. An ESR of 100 mOhm adds a zero at 1.6 MHz and raises the worst margin to 70.5 degrees, so the design does not rely on ESR.

The planted fault ``tests/faults/shrink_m4.patch`` shrinks M4 of ``ldo_buffer`` from 10/0.5 to 0.42/0.5, which collapses the second shunt loop. On the schematic it gave 41.8 degrees at tt and 37.3 degrees at ss_cold and code 31, both at 5 mA (scratch runs of the stability bench with the patched netlist), and the ``[[fault]]`` entry shrink_m4 of ``signoff/ldo.toml`` requires the phase_margin row to fail.

Design attempts
---------------

Each attempt was run on the stability bench at tt, 5 mA, code 20 and 1 mOhm, and the last two at eight conditions over the corners (scratch runs in ``build/core_run``).

1. Tail of 2 uA, pair 2 x 5/1 per side, Cc of 4 x 30 x 30 um, no Co: f_u 1.73 MHz and a margin of -31 degrees. A quarter of the Cc left f_u at 1.25 MHz to 1.41 MHz, so f_u was set by the pair's path, not by Cc.
2. Tail of 1 uA, pair 2/2, three sinks, Co of 10 x 10 um: 73.8 degrees at 233 kHz, but a DC loop gain of 54.9 dB, because the mirror and the common-gate devices carried 2.5 uA at the sizes of 1 uA and left saturation.
3. Mirror, cascode and common-gate devices widened to 5 um for the same current density: 62.3 degrees and 63.6 dB.
4. The common-gate bias diode lengthened from 1 um to 2 um, which lifts X1 and X2 and saturates the sinks: 59.6 degrees and 67.1 dB. This is the cell above.

Open figures
------------

The output branch keeps its gain only down to 0.197 V at ss_cold (``amp_floor`` in ``make headroom``, the output where the branch's output resistance falls to a tenth of its value at 0.6 V), against the floor of 0.10 V that the headroom stack of doc/headroom.rst assumes. The fold stacks a sink and a common-gate device under the output, and at these current densities the two need about 0.2 V together at -40 C. With the buffer's VG,min of 0.488 V at an input of 0.1 V, a floor of 0.2 V leaves VG,min near 0.59 V. The miss stands in signoff/pending (todo:amp_floor) and as the case amp-floor-limit of tests/misses.tcl.

The DC gain of the amplifier is lowest near the top of its range. The operating points of the stability runs at 1.98 V and code 0 give VOUT of 0.811 V at 0 mA and 0.800 V at 5 mA at ff_hot, and 0.803 V and 0.798 V at tt, so VOUT moves by 10.6 mV and 4.9 mV with the load, against the 5 mV of the load_regulation row. The load_regulation and code_error rows have no bench yet and stand in signoff/pending.

The sizes in ``spec/ldo_core.tcl`` were chosen by these runs, not by the tool. The tool's loop model (``tool/swelt loop``) computes the margin of this cell and compares it with the bench (doc/tool.rst), and sizing from the model is pending (todo:sizing_tool).
