Headroom of the buffer and the pass device
==========================================

The buffer and the pass device are sized at the worst corners of the specification before any layout. The pass gate must swing from at most 0.6 V (VG,min, at VIN 1.62 V) to at least VIN - 50 mV (VG,max, at VIN 1.98 V), and the pass device must meet three conditions there. Every number below names the run that made it. The model probes are the decks in ``sweeps/headroom``, run by ``make headroom`` into ``build/headroom/DECK_CORNER`` at ss_cold (ss, -40 C), ss_hot (ss, 125 C), ff_hot (ff, 125 C) and tt. The buffer figures on the extracted cells come from ``signoff run signoff/ldo.toml`` (``make check``), which runs every bench at every corner of the specification. Figures marked "schematic" come from ``signoff sim signoff/ldo.toml buffer --schematic``.

Ceiling of the amplifier
------------------------

In the closed loop the buffer input is the output of the error amplifier, a PMOS-input folded cascode, and the top of its range is set by the cascoded pfet current source of its output branch. The probe ``amp_ceiling`` biases a pfet_01v8 source and cascode of 4/1 at the branch current of 3 uA, with the cascode gate set so that the source device keeps 0.15 V of VSD, and sweeps the output. The ceiling is the output voltage at which the branch's output resistance has fallen to a tenth of its value at mid-rail, so that the amplifier's gain there is about a tenth of its gain in the middle of the range.

.. list-table:: Drop from VIN to the ceiling of the amplifier's output branch (run ``amp_ceiling``)
   :header-rows: 1

   * - VIN
     - ss_cold
     - ss_hot
     - ff_hot
     - tt
   * - 1.62 V
     - 0.339 V
     - 0.378 V
     - 0.375 V
     - 0.355 V
   * - 1.98 V
     - 0.350 V
     - 0.391 V
     - 0.388 V
     - 0.366 V

**The amplifier must keep its output up to VIN - 0.4 V at every corner.** That is the worst drop of the table (0.391 V at ss_hot and 1.98 V), rounded up. The buffer bench drives the buffer input at VIN - 0.4 V for the top of the range (``ceiling_drop`` in ``benches/buffer.sp``), and the rows vg_max and pass_off are measured there. The error amplifier of the next part is sized to this number, and a test (ceiling-knee in tests/all.tcl) checks the knee of the probe against a second simulation, an AC run of the same branch at the reported ceiling.

Why the follower failed
-----------------------

The first buffer was the paper's super source follower: M1, a sky130_fd_pr__pfet_01v8_lvt of 50/0.35 at 1 uA, put the pass gate one VSG above the buffer input, and the two shunt loops M1-M2 and M1-M3-M4 lowered its output resistance.

.. list-table:: VSG of a pfet_01v8_lvt at 1 uA, and its current at VSG = -50 mV (run ``m1_vsg``)
   :header-rows: 1

   * - W/L (um)
     - ss_cold
     - ss_hot
     - tt
     - ff_hot
     - current at -50 mV, ff_hot
   * - 20/0.35
     - 0.462 V
     - 0.153 V
     - 0.234 V
     - 0.026 V
     - 5.4 uA
   * - 50/0.35
     - 0.423 V
     - 0.108 V
     - 0.193 V
     - 0.012 V
     - 13.4 uA
   * - 100/0.35
     - 0.397 V
     - 0.078 V
     - 0.164 V
     - 0.006 V
     - 26.8 uA
   * - 50/0.5
     - 0.522 V
     - 0.189 V
     - 0.292 V
     - 0.044 V
     - 1.3 uA

The VSG of a follower moves by about 0.41 V between ss_cold and ff_hot. To keep VG,min under 0.6 V from the amplifier's floor of 0.1 V it must stay under 0.5 V, and to reach VIN - 50 mV from the ceiling of VIN - 0.4 V it must exceed 0.35 V, a window of 0.15 V. With its input at VIN the follower reached only VG,max = 1.764 V at ff_hot after extraction (the landed design, in the CI run of ``signoff run``), and from the ceiling it would reach less. At that gate the pass device sources about 33 uA against 4 uA of divider current. No size of M1 in the probe meets both ends: 50/0.5 leaks 1.3 uA at ff_hot but puts VG,min near 0.62 V at ss_cold.

The level-shifted buffer
------------------------

The redesigned ``ldo_buffer`` (cells/ldo_buffer.spice, written by ``tool/swelt netlist`` from the sizing of ``tool/swelt size``, doc/tool.rst) replaces the VSG of M1 by the drop across a resistor. M1 is one half of a differential pair of pfet_01v8_lvt of 20/0.5 (four fingers) with their wells tied to the common source and a tail of 4 uA. The other half, M1b, takes its gate from FB_GATE. The output OUT drives FB_DRIVE through eight sky130_fd_pr__res_high_po_0p35 of 54 um in series (about 430 kOhm) that carry 1 uA to a sink, so FB_DRIVE sits about 0.43 V below OUT. The level above joins FB_DRIVE and FB_GATE, and the loop forces FB_GATE to the buffer input. The pass gate therefore sits about 0.43 V above the input at every corner, whatever the VSG of M1. With the input at the floor the sink is in triode and carries about 0.85 uA, so the shift there is smaller than at the ceiling. A 20 x 20 um MIM capacitor across the chain keeps its pole out of the loop. ``tool/swelt size`` would take 56 um segments, which balance the margins of the two ends of the headroom stack over the resistor corners. The chain stays at 54 um as an override of ``spec/regulator.tcl``, because 56 um raised the gate lag at 200 kHz at ss_cold to 11.9 degrees in one of the 20 mismatch samples of the table below (run again with 56 um, not kept), cost the amplifier 14 mV of output headroom and raised the dropout at ss_cold from 86.9 mV to 99.7 mV, while VG,max, which the pull-up holds near VIN, rose by 2 mV (the ``signoff run`` of the 56 um cells, not kept).

The two shunt loops of the paper stay, folded below M1. M1's drain current, about 2 uA, meets four unit sinks of 1 uA at the fold node A and splits between two common-gate pfet_01v8_lvt pairs of 2/2:

* In loop 1 (M1-M2) the branch into D sets the current of a diode-connected nfet of 1/1 against two units from VIN, and D drives the pull-down M2, four nfet of 1/1 on OUT.
* In loop 2 (M1-M3-M4) M3 carries the branch into Y against one unit from VIN, and Y drives the pull-up M4, a pfet_01v8 of 10/0.5 from VIN to OUT. Y is slowed by 2 x 27 x 27 um of MIM to VIN in series with eight res_high_po_0p35 of 110 um, a zero that keeps the loop's phase at its crossover.

The common-gate devices take their gate from a diode nfet of 2/1 at 1 uA, which keeps A near 0.11 V so that the unit sinks stay saturated at the floor. Near the top of the range M1 carries little current, Y falls, and M4 pulls the gate to VIN. That is how the pass device is turned off from the ceiling at ff_hot. EN low pulls OUT, Y and the bias to VIN and turns the sinks off. The buffer draws 13.1 uA to 14.9 uA from VIN at 5 mA of load (the buffer_current row below), within the budget of 15 uA of finding R20.

The shift depends on the resistor corner, because the benches drive IBIAS with an ideal 1 uA. In the product IBIAS must come from a voltage across a resistor of the same kind, so that the shift becomes a ratio of resistors. That bias generator is not built, and signoff/pending holds it as ``todo:bias_generator``. An ideal IBIAS is the pessimistic case for both ends of the range, since the shift then moves with the resistor spread.

Figures on the extracted cells
------------------------------

The table gives the worst figure over the rows' conditions at each corner, from the ``signoff run`` of ``make check`` on the extracted ldo_buffer and ldo_pass (DRC, LVS and PEX clean, buffer area 3,319 um2).

.. list-table:: Buffer rows after extraction (run ``signoff run signoff/ldo.toml``)
   :header-rows: 1

   * - Row (limit)
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
     - ff_hot
   * - vg_min (at most 0.6 V, VIN 1.62 V)
     - 0.488 V
     - 0.429 V
     - 0.446 V
     - 0.415 V
     - 0.440 V
   * - vg_max (at least 1.93 V, VIN 1.98 V, input at VIN - 0.4 V)
     - 1.979 V
     - 1.977 V
     - 1.977 V
     - 1.977 V
     - 1.973 V
   * - pass_off (at most 2 uA, VOUT 0.8 V)
     - 0.0002 uA
     - 0.083 uA
     - 0.0002 uA
     - 0.0002 uA
     - 0.431 uA
   * - p3 (at least 1 MHz, 1 and 5 mA)
     - 25.4 MHz
     - 21.1 MHz
     - 30.5 MHz
     - 38.1 MHz
     - 18.1 MHz
   * - gate_lag at 200 kHz (at most 11.3 deg, 1 and 5 mA)
     - 6.4 deg
     - 7.4 deg
     - 5.2 deg
     - 4.0 deg
     - 7.2 deg
   * - p3_phase (stretch, at least 1 MHz)
     - 1.45 MHz
     - 1.04 MHz
     - 1.35 MHz
     - 1.61 MHz
     - 1.03 MHz
   * - buffer_loop_margin (at least 45 deg, 0.005, 1 and 5 mA)
     - 50.6 deg
     - 61.3 deg
     - 56.9 deg
     - 54.9 deg
     - 69.0 deg
   * - buffer_current (stretch, 5 mA)
     - 13.1 uA
     - 14.2 uA
     - 14.3 uA
     - 14.5 uA
     - 14.9 uA
   * - ro_buf at 10 Hz (stretch, 1 and 5 mA)
     - 224 Ohm
     - 298 Ohm
     - 197 Ohm
     - 148 Ohm
     - 349 Ohm

Every binding row of the buffer is met at every corner. With its input at the floor and VG,min = 0.488 V at ss_cold, the pass cell carries 67 mA at the wake condition (test pass-wake-at-vg-min in tests/all.tcl, run at a gate of 0.49 V), against 23.83 mA needed.

The p3 row measures the 3 dB corner of the impedance of the pass gate node, as the finding asked. The shunt loops bring r_o,buf down to 150 Ohm to 350 Ohm, so that corner lies at 18 MHz or more, and the row would pass even for a buffer whose own loop is slow, because the output impedance of a shunt-feedback stage rises with frequency only where the loop gain falls. What the regulator's loop sees is the lag from the buffer input to the pass gate. The row gate_lag therefore binds that lag at 200 kHz, the lowest unity-gain frequency, to at most 11.3 degrees, which is the lag of a single pole at 1 MHz. The worst is 7.4 degrees at ss_hot and 5 mA, the lag of a single pole at 1.5 MHz. The stretch row p3_phase gives the frequency at which that lag reaches 45 degrees, at least 1.03 MHz.

Hand calculation of p3
~~~~~~~~~~~~~~~~~~~~~~

``make p3-hand`` (benches/p3_hand.tcl) compares p3 at tt and 5 mA with a hand calculation from the same run. C_P is two thirds of the gate area of the pass device times the model's oxide capacitance (toxe of 4.23 nm in the pfet_01v8 bin of L = 0.22 um, 8.16 fF/um2), plus the gate overlap of both edges (cgso = cgdo = 52.5 pF/m) and the extracted capacitance on the gate net of ldo_pass: 40.2 pF + 3.5 pF + 1.6 pF = 45.4 pF. The buffer's output is inductive above the loops' bandwidth, so its impedance stays near or above r_o,buf, and the node impedance falls to r_o,buf / sqrt(2) where the reactance of C_P alone reaches that value, at sqrt(2) / (2 pi r_o,buf C_P). With r_o,buf = 197 Ohm that gives 25.2 MHz against 30.5 MHz measured, a ratio of 1.21 within the check's tolerance of 1.5. A factor of 2 in C_P, or a plain 1 / (2 pi r_o,buf C_P), falls outside it. The tests p3-hand-* in tests/all.tcl hold a case just inside and just outside the tolerance and a missing, garbled or incomplete input, each of which must fail.

Crossings and mismatch
~~~~~~~~~~~~~~~~~~~~~~

The corners of the specification pair process and temperature. Scratch probes of the schematic (not kept in the repository) at the crossings of the fast and slow models with the high and low resistor values at -40 C, 27 C and 125 C gave a floor of at most 0.541 V (ff, high resistance, 125 C) and a ceiling of at least 1.957 V (ss, low resistance, 125 C). The mismatch runs below use the same bench with 20 samples of fixed seeds.

.. list-table:: Range over 20 mismatch samples on the schematic (runs ``signoff sim signoff/ldo.toml buffer --schematic --samples 20`` at ss_cold and 1.62 V, and at ff_hot and 1.98 V, 5 mA)
   :header-rows: 1

   * - Figure (limit)
     - ss_cold, 1.62 V
     - ff_hot, 1.98 V
   * - vg_min (at most 0.6 V)
     - 0.430 V to 0.550 V
     - 0.371 V to 0.493 V
   * - vg_max (at least 1.93 V at 1.98 V)
     - 1.618 V (VIN 1.62 V)
     - 1.945 V to 1.976 V
   * - pass_off (at most 2 uA)
     - under 0.001 uA (VIN 1.62 V)
     - 0.39 uA to 0.76 uA
   * - gate_lag at 200 kHz (at most 11.3 deg)
     - 5.3 deg to 10.3 deg
     - 6.2 deg to 9.5 deg
   * - p3 (at least 1 MHz)
     - 20.4 MHz to 31.6 MHz
     - 14.6 MHz to 23.0 MHz
   * - p3_phase (stretch, at least 1 MHz)
     - 1.24 MHz to 2.28 MHz
     - 0.96 MHz to 1.43 MHz
   * - buffer_current (stretch, budget 15 uA)
     - 11.0 uA to 15.6 uA
     - 13.2 uA to 17.0 uA

Every binding figure holds in every sample. The offset of the pair moves the input at full load by up to 0.05 V (``vin_load_v``), which the amplifier's loop takes up. Two figures do not hold in every sample: p3_phase falls to 0.96 MHz in one sample at ff_hot, and the buffer's current exceeds its budget of 15 uA in some samples at both corners, at most 17.0 uA. Both are stretch rows, and no row of the buffer carries mismatch samples in the specification.

Design attempts
---------------

Each attempt was simulated on the buffer bench with the input at the amplifier's ceiling. The runs of attempts 2 to 4 were scratch runs of the schematic that were not kept, and only the figures recorded at the time are given.

1. The landed follower (above). VG,max = 1.764 V at ff_hot with the input at VIN, on the extracted cells. Missed by construction, since the VSG of M1 moves more than the window allows.
2. A differential pair with the level shift, and a common-gate cascode on the drain of M1b. The bench's operating point settled with the pass gate latched at 0 V. Dropped.
3. The pair with a split fold and narrow mirrors. The pair was unbalanced, with 0.22 uA in one half, and at ss_cold the operating point latched low. Dropped in favour of unit devices of 1 uA everywhere.
4. Unit mirrors and a shift of 0.37 V. All rows met on the schematic at the corners, but a design review found that the ceiling fell under 1.93 V with mismatch at ff and 27 C, that VG,min reached 0.629 V at the crossing of ff with the high resistor at 125 C, and that the p3 row alone could not fail (finding R22). The shift went to 0.43 V, the common-gate bias to a diode of 2/1 at 1 uA, the zero of loop 2 to 8 x 110 um, and the gate_lag row was added. That is the design above.

Pass device
-----------

The pass device is a sky130_fd_pr__pfet_01v8 sized at a gate voltage of 0.55 V, which leaves 50 mV under the VG,min limit for the buffer. The three conditions are the following.

.. list-table::
   :header-rows: 1

   * - Condition
     - Corner and bias
     - Requirement
   * - drive
     - ss_cold, VIN 1.62 V, VG 0.55 V, VSD 150 mV
     - 5.5 mA
   * - wake
     - ss_cold, VIN 1.62 V, VG 0.55 V, VSD 0.42 V (VOUT 1.2 V)
     - 23.83 mA, which is 13.33 mA into 1 uF for the 90 us ramp to 1.2 V plus 5 mA of load, with 30% to spare (the probes below used 23.4 mA, from 13 mA)
   * - leakage
     - ff_hot, VIN 1.98 V, VSG 50 mV, VSD 1.18 V (code 0)
     - at most 2 uA, half of the 4 uA that a 200 kOhm divider draws at 0.8 V

.. list-table:: Width that meets drive and wake, and its leakage (runs ``pass_drive`` at ss_cold and ``pass_leak`` at ff_hot)
   :header-rows: 1

   * - L (um)
     - drive (uA/um)
     - wake (uA/um)
     - width (um)
     - leakage (nA/um)
     - leakage at that width
   * - 0.18
     - 1.665
     - 2.068
     - 11,320
     - 1.088
     - 12.3 uA
   * - 0.20
     - 0.889
     - 1.042
     - 22,460
     - 0.115
     - 2.58 uA
   * - 0.21
     - 0.739
     - 0.860
     - 27,200
     - 0.056
     - 1.52 uA
   * - 0.22
     - 0.629
     - 0.732
     - 31,950
     - 0.031
     - 1.00 uA
   * - 0.25
     - 0.435
     - 0.529
     - 44,270
     - 0.009
     - 0.41 uA

The probes use the finger of the cell (200 um, four fingers on one instance), because a 10 um finger carries 8% to 13% more current per um at these biases. A first sizing from 10 um probes left the cell short of 23.4 mA, which the test that simulates the whole cell at the wake condition (pass-wake-current in tests/all.tcl) showed.

The wake condition sets the width everywhere, by a factor of 3.4 to 3.7 over the drive condition. L = 0.21 um is the shortest length that meets all three, with 24% of leakage margin, but it is not a length of the tables. ``tool/swelt size`` takes the least gate area among the lengths of the 200 um finger table, L = 0.22 um and 33,600 um, which gives 21.1 mA of drive, 24.6 mA of wake current and 1.05 uA of leakage in the probes. The leakage condition assumes VG,max = VIN - 50 mV, which the level-shifted buffer reaches at every corner from the amplifier's ceiling (see above).

The 33,600 um are 168 fingers of 200 um. A finger has 909 squares of poly at 48.2 Ohm per square (the kit's Magic extraction value), so its gate resistance seen from contacts at both ends is 43.8 kOhm / 12 = 3.65 kOhm. The model's oxide of 4.23 nm (toxe of the pfet_01v8 bin of L = 0.22 um) gives 8.16 fF/um2 and 0.36 pF of gate per finger, which puts the pole of a finger near 120 MHz. That is 24 times the highest p3 of 5 MHz that the loop can ask for, and longer fingers were not used for that reason. Each finger carries 33 uA at 5.5 mA. The kit's models take at most 1000 um on one instance, so the schematic holds 42 instances of four fingers, written by ``tool/swelt netlist`` from the sizing. The layout reads the finger count from ``spec/ldo_pass.tcl`` and places four devices of 42 fingers side by side, so that no p-diffusion lies more than 15 um from an n-tap.

At 5 mA the buffer bench holds the pass gate at 0.631 V at ss_cold and 1.62 V, with the buffer input at 0.209 V, and at 1.001 V at tt and 1.8 V, with the input at 0.586 V (``vg_load_v`` and ``vin_load_v`` in the ``signoff run`` of ``make check``). The amplifier's output therefore sits about 0.1 V above the stack's floor of 0.10 V at full load, and in ``ldo_core`` about 45 mV above the knee of its own output branch, 0.166 V at ss_cold with the bias diode of 2/4 (doc/core.rst; 57 mV above 0.154 V with the 2.5/4 diode before).
