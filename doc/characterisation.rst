Characterisation of the regulator core
======================================

``make characterise`` runs the benches of ``ldo_core`` (doc/core.rst) on its schematic outside CI, as ``signoff sim`` runs of ``signoff/characterise.toml``. That configuration is the sign-off configuration with five more corners, the crossings of the requirements. ``benches/characterise.tcl`` names the jobs, writes each job's log and values to ``build/characterise/`` and collects the row lines of ``signoff sim`` in ``build/characterise/summary.txt``. The whole run of 73 jobs took 889 s on six cores. Every figure below comes from that run, except the dropout at two crossings, which was run again after the bench declared its figure as printed (see below).

``signoff sim`` judges every row of a bench at the points it is given, so a row's line in the summary may cover loads or codes outside the row's own conditions. The tables below give the figures, and the rows that gate sign-off are in doc/core.rst.

.. list-table:: Jobs
   :header-rows: 1

   * - Job
     - Bench
     - Points
   * - codes_regulation
     - regulation
     - the five corners, all 32 codes, 1.62 V and 1.98 V, 0 mA and 5 mA
   * - codes_stability
     - stability
     - the five corners, all 32 codes, 1.62 V and 1.98 V, 0 mA and 5 mA, 1 mOhm
   * - loads_stability
     - stability
     - the five corners, loads of 0, 0.01, 0.03, 0.1, 0.3, 0.5, 1, 2, 3, 4 and 5 mA, codes 0, 20 and 31, both supplies, 1 mOhm
   * - loads_psrr
     - psrr
     - the five corners, the same loads, code 20, both supplies
   * - temps
     - stability, regulation, dropout, psrr, transient, core_quiescent
     - the models and passives of tt, ss_cold and ff_hot at -40, -20, 0, 27, 50, 85, 105 and 125 C
   * - crossing
     - all seven benches
     - ss with low passives at -40 C and 125 C (1.62 V), ff with high passives at -40 C and 125 C (1.98 V), ff at 125 C and 1.62 V with low passives

Codes
-----

Over all 32 codes the worst figures are those of the rows' own codes 0 and 31.

.. list-table:: Worst figure over the 32 codes (codes_regulation, codes_stability)
   :header-rows: 1

   * - Corner
     - load regulation
     - line regulation
     - phase margin, 0 mA and 5 mA
     - VOUT - target at 0 mA
     - VOUT - target at 5 mA
   * - tt
     - 2.68 mV
     - 1.49 mV/V
     - 55.9 deg
     - -0.9 mV to +0.8 mV
     - -3.4 mV to -1.7 mV
   * - ss_cold
     - 3.44 mV
     - 4.84 mV/V
     - 55.0 deg
     - -1.3 mV to +0.1 mV
     - -4.6 mV to -1.9 mV
   * - ss_hot
     - 2.24 mV
     - 1.74 mV/V
     - 53.7 deg
     - -1.9 mV to 0.0 mV
     - -4.1 mV to -2.0 mV
   * - ff_hot
     - 3.96 mV
     - 2.05 mV/V
     - 53.8 deg
     - +0.3 mV to +2.8 mV
     - -3.0 mV to -1.1 mV
   * - ff_cold
     - 3.51 mV
     - 2.31 mV/V
     - 55.2 deg
     - 0.0 mV to +1.9 mV
     - -2.9 mV to -1.4 mV

With the ideal VREF of these benches VOUT lies within 4.6 mV of 0.80 V + code x 20 mV at every code, corner and load, which is at most 0.58% even at code 0. The code_error row itself needs the reference selector and stays pending.

Load
----

.. list-table:: Least phase margin over codes 0, 20 and 31 and both supplies, by load in mA (loads_stability)
   :header-rows: 1

   * - Corner
     - 0
     - 0.01
     - 0.03
     - 0.1
     - 0.3
     - 0.5
     - 1
     - 2
     - 5
   * - tt
     - 67.0
     - 54.3
     - 46.3
     - 42.1
     - 45.9
     - 50.1
     - 57.2
     - 62.3
     - 55.9
   * - ss_cold
     - 63.7
     - 51.2
     - 43.6
     - 39.8
     - 44.6
     - 49.5
     - 57.4
     - 62.2
     - 55.0
   * - ss_hot
     - 62.0
     - 47.0
     - 39.9
     - 38.7
     - 45.6
     - 50.8
     - 57.8
     - 61.4
     - 53.7
   * - ff_hot
     - 81.5
     - 70.5
     - 58.9
     - 49.3
     - 49.7
     - 52.8
     - 58.2
     - 61.8
     - 53.8
   * - ff_cold
     - 77.9
     - 69.0
     - 59.4
     - 49.8
     - 49.2
     - 52.3
     - 58.5
     - 63.1
     - 55.2

The margin dips between the two loads of the phase_margin row, to 38.7 degrees at ss_hot, code 0, 1.98 V and 0.1 mA. Every margin under 45 degrees lies between 0.03 mA and 0.3 mA at tt and the ss corners, at every code, and all but the ss_hot ones at 1.98 V. The code hardly matters (38.7 to 38.9 degrees at ss_hot, 0.1 mA and 1.98 V over codes 0, 20 and 31), and the ff corners keep 49 degrees. This is the miss of the project row phase_margin_mid and finding R31 of doc/design_review.rst, and it stands in signoff/pending.

.. list-table:: Least PSRR at 10 kHz over both supplies, code 20, by load in mA (loads_psrr)
   :header-rows: 1

   * - Corner
     - 0
     - 0.01
     - 0.03
     - 0.1
     - 0.5
     - 1
     - 2
     - 5
   * - tt
     - 51.2
     - 42.7
     - 40.2
     - 40.5
     - 41.3
     - 41.5
     - 41.6
     - 41.6
   * - ss_cold
     - 50.7
     - 42.5
     - 40.3
     - 40.7
     - 41.5
     - 41.2
     - 39.4
     - 31.6
   * - ss_hot
     - 53.3
     - 42.0
     - 37.2
     - 38.3
     - 39.6
     - 39.7
     - 39.8
     - 39.8
   * - ff_hot
     - 55.8
     - 46.9
     - 42.0
     - 40.6
     - 41.3
     - 41.6
     - 41.7
     - 41.9
   * - ff_cold
     - 53.3
     - 46.8
     - 43.2
     - 42.2
     - 42.9
     - 43.2
     - 43.4
     - 43.5

PSRR falls under the stretch limit of 40 dB at ss_cold from 2 mA up (the amplifier at its floor, 1.62 V) and at ss_hot from 0.03 mA up. Both are in todo:psrr.

Temperature
-----------

.. list-table:: Worst figure over temperature with the models and passives of three corners (temps jobs; margin and PSRR least, the others greatest)
   :header-rows: 1

   * - Figure
     - tt, -40 C to 125 C
     - ss, high passives
     - ff, low passives
   * - phase margin, 0 mA and 5 mA
     - 54.1 deg (125 C)
     - 53.7 deg (125 C)
     - 53.8 deg (125 C)
   * - load regulation
     - 2.99 mV (-40 C)
     - 3.44 mV (-40 C)
     - 3.96 mV (125 C)
   * - line regulation
     - 2.07 mV/V (-40 C)
     - 4.84 mV/V (-40 C)
     - 2.31 mV/V (-40 C)
   * - zero_load_gate
     - 150 mV (125 C)
     - 182 mV (125 C)
     - 115 mV (125 C)
   * - dropout
     - 75.9 mV (-40 C)
     - 141 mV (-40 C)
     - 23.4 mV (-40 C)
   * - PSRR at 10 kHz, 0 mA and 5 mA
     - 40.8 dB (125 C)
     - 31.6 dB (-40 C)
     - 41.9 dB (125 C)
   * - undershoot
     - 7.34 mV (125 C)
     - 7.33 mV (125 C)
     - 7.46 mV (125 C)
   * - core_quiescent
     - 31.9 uA (125 C)
     - 31.2 uA (125 C)
     - 32.9 uA (105 C)

Every figure is worst at one end of the range, so the two temperatures of the specification's corners bound it. Dropout grows fast towards -40 C (ss: 54 mV at 27 C, 141 mV at -40 C), because the amplifier floor and the buffer's VG,min rise there. PSRR at ss recovers to 39.1 dB at 0 C and 40.1 dB at 27 C.

Crossings
---------

.. list-table:: Worst figure at the crossings of the requirements (crossing jobs)
   :header-rows: 1

   * - Figure
     - ss, low passives, -40 C
     - ss, low passives, 125 C
     - ff, high passives, -40 C
     - ff, high passives, 125 C
     - ff, 125 C, 1.62 V
   * - phase margin
     - 53.1 deg
     - 51.1 deg
     - 57.1 deg
     - 56.0 deg
     - 53.8 deg
   * - load regulation
     - 2.34 mV
     - 2.93 mV
     - 4.24 mV
     - 3.48 mV
     - 3.96 mV
   * - line regulation
     - 1.76 mV/V
     - 1.81 mV/V
     - 3.52 mV/V
     - 1.37 mV/V
     - 2.05 mV/V
   * - zero_load_gate
     - 641 mV
     - 195 mV
     - 558 mV
     - 102 mV
     - 115 mV
   * - dropout
     - 23.3 mV
     - 6.2 mV
     - 114 mV
     - 13.6 mV
     - 5.4 mV
   * - PSRR at 10 kHz
     - 43.7 dB
     - 41.9 dB
     - 35.7 dB
     - 39.9 dB
     - 41.9 dB
   * - undershoot
     - 5.96 mV
     - 7.03 mV
     - 6.53 mV
     - 7.79 mV
     - 7.46 mV
   * - core_quiescent
     - 32.6 uA
     - 33.2 uA
     - 30.3 uA
     - 31.0 uA
     - 32.9 uA
   * - amplifier_headroom
     - 219 mV
     - 550 mV
     - 137 mV
     - 437 mV
     - 570 mV
   * - gate_headroom
     - 24.4 mV
     - 400 mV
     - 80.5 mV
     - 462 mV
     - 462 mV

Every binding row holds at the crossings on the schematic. PSRR misses its stretch limit with high passives (35.7 dB at -40 C, 39.9 dB at 125 C), which todo:psrr lists. The passives move the buffer's level shift, because IBIAS is an ideal 1 uA across a res_high_po_0p35 chain (R23), so dropout at -40 C is 23 mV with low passives and 114 mV to 141 mV with high ones. The bias generator of todo:bias_generator is to remove that spread.

At ss with low passives at 125 C and at ff, 125 C and 1.62 V the dropout is 6.2 mV and 5.4 mV, because the buffer pulls the pass gate close to ground there. ``signoff sim`` first took figures that small for a missing unit prefix and did not judge them. The dropout bench now declares dropout_mv as printed (``as_printed`` in ``signoff/ldo.toml``), and the two crossings were run again (``tclsh benches/characterise.tcl 'crossing_dropout_*'``) with the same figures.
