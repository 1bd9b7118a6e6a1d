Headroom of the buffer and the pass device
==========================================

The buffer and the pass device are sized at the worst corners of the specification before any layout. The pass gate must swing from at most 0.6 V (VG,min, at VIN 1.62 V) to at least VIN - 50 mV (VG,max, at VIN 1.98 V), and the pass device must meet three conditions there. Every number below names the run that made it. The model probes are the decks in ``sweeps/headroom``, run by ``make headroom`` into ``build/headroom/DECK_CORNER`` at ss_cold (ss, -40 C), ff_hot (ff, 125 C) and tt. The buffer figures come from ``signoff sim signoff/ldo.toml buffer --schematic``, which runs the buffer bench at every corner of the specification.

Input device of the buffer
--------------------------

M1 is a sky130_fd_pr__pfet_01v8_lvt of 50/0.35 (five fingers of 10 um) in an n-well of its own tied to its source, biased at 1 uA. Its VSG sets VG,min, because the pass gate sits one VSG above the buffer input and the amplifier floor is 0.1 V.

.. list-table:: VSG of M1 at 1 uA (run ``m1_vsg``)
   :header-rows: 1

   * - W/L (um)
     - ss_cold
     - tt
     - ff_hot
   * - 20/0.35
     - 0.462 V
     - 0.234 V
     - 0.026 V
   * - 50/0.35
     - 0.423 V
     - 0.193 V
     - 0.012 V
   * - 100/0.35
     - 0.397 V
     - 0.164 V
     - 0.006 V
   * - 50/0.5
     - 0.522 V
     - 0.292 V
     - 0.044 V

With the amplifier floor of 0.1 V, 50/0.35 gives 0.52 V by hand and the buffer bench gives VG,min = 0.548 V at ss_cold and 1.62 V, which meets the limit of 0.6 V. The other corners give 0.27 V to 0.36 V. A length of 0.5 um would leave no margin at ss_cold, and 100/0.35 doubles the input capacitance for 26 mV.

The buffer cannot reach VG,max at ff_hot. With the buffer input at VIN and the source at VIN - 50 mV, M1 of 50/0.35 still conducts 13.4 uA at ff_hot (run ``m1_vsg``, ``leak_ua``), far more than the 2 uA that the fold carries, so the shunt loops hold the gate down. The buffer bench gives VG,max = 1.766 V at ff_hot and 1.98 V, against the limit of 1.93 V, and every other corner reaches at least 1.955 V. On the extracted cells ``signoff run`` gives VG,min = 0.540 V and VG,max = 1.764 V at the same corners. A longer M1 leaks less (1.28 uA at 50/0.5) but misses VG,min at ss_cold, and no size in the probe meets both limits. The vg_max row stays in signoff/pending until the amplifier and the buffer are sized together.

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
     - 23.4 mA, which is 13 mA into 1 uF for the 90 us ramp plus 5 mA of load, with 30% to spare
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

The wake condition sets the width everywhere, by a factor of 3.4 to 3.7 over the drive condition. L = 0.21 um is the shortest length that meets all three, with 24% of leakage margin. The pass device is drawn at L = 0.22 um and 33,600 um, which gives 21.1 mA of drive, 24.6 mA of wake current and 1.05 uA of leakage, with about twice the leakage margin for about 25% more gate area. The leakage condition assumes VG,max = VIN - 50 mV, which the buffer does not reach at ff_hot (see above).

The 33,600 um are 168 fingers of 200 um. A finger has 909 squares of poly at 48.2 Ohm per square (the kit's Magic extraction value), so its gate resistance seen from contacts at both ends is 43.8 kOhm / 12 = 3.65 kOhm. The model's oxide of 4.148 nm gives 8.33 fF/um2 and 0.37 pF of gate per finger, which puts the pole of a finger near 120 MHz. That is 24 times the highest p3 of 5 MHz that the loop can ask for, and longer fingers were not used for that reason. Each finger carries 33 uA at 5.5 mA. The kit's models take at most 1000 um on one instance, so the schematic holds 42 instances of four fingers, written by ``cells/ldo_pass.tcl``. The layout places four devices of 42 fingers side by side, so that no p-diffusion lies more than 15 um from an n-tap.

At 5 mA and VIN 1.62 V the buffer bench gives a pass gate voltage of 0.631 V at ss_cold and 0.815 V at tt (``vg_load_v``).
