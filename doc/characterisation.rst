Characterisation of the regulator core
======================================

``make characterise`` runs the benches of ``ldo_core`` (doc/core.rst) on its schematic outside CI, as ``signoff sim`` runs of ``signoff/characterise.toml``. That configuration is the sign-off configuration with five more corners, the crossings of the requirements. ``benches/characterise.tcl`` names the jobs, writes each job's log and values to ``build/characterise/`` and collects the row lines of ``signoff sim`` in ``build/characterise/summary.txt``. The whole run of 73 jobs on the redesigned amplifier took 41 minutes on six cores (``taskset -c 2-7 make characterise``), most of it in the 640 runs of the regulation bench, whose sweeps now take ten steps. Every figure below comes from that run, which was made on the divider of 470 um and the pair of 4 x 48/20 before ``tool/swelt size`` took them to 438 um and 4 x 39/20 (doc/tool.rst). It was not run again on the sized core. The sign-off rows of the sized core are in doc/core.rst.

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
     - 2.27 mV
     - 1.30 mV/V
     - 62.0 deg
     - -0.8 mV to +0.7 mV
     - -3.0 mV to -1.4 mV
   * - ss_cold
     - 2.92 mV
     - 2.33 mV/V
     - 61.6 deg
     - -0.8 mV to +0.6 mV
     - -3.5 mV to -1.8 mV
   * - ss_hot
     - 2.06 mV
     - 1.55 mV/V
     - 61.5 deg
     - -1.6 mV to +0.1 mV
     - -3.6 mV to -1.7 mV
   * - ff_hot
     - 1.87 mV
     - 1.26 mV/V
     - 56.0 deg
     - -1.4 mV to +0.4 mV
     - -3.1 mV to -1.3 mV
   * - ff_cold
     - 2.38 mV
     - 1.42 mV/V
     - 60.1 deg
     - -0.4 mV to +1.1 mV
     - -2.5 mV to -1.1 mV

With the ideal VREF of these benches VOUT lies within 3.6 mV of 0.80 V + code x 20 mV at every code, corner and load, at most 0.28% of the target at any code. The code_error row itself needs the reference selector and stays pending.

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
     - 3
     - 4
     - 5
   * - tt
     - 62.0
     - 77.0
     - 82.7
     - 83.5
     - 78.3
     - 73.9
     - 68.4
     - 66.5
     - 66.6
     - 66.4
     - 65.4
   * - ss_cold
     - 67.0
     - 79.9
     - 84.1
     - 84.1
     - 78.3
     - 74.0
     - 69.5
     - 65.8
     - 64.0
     - 62.6
     - 61.6
   * - ss_hot
     - 61.5
     - 78.5
     - 83.2
     - 81.7
     - 73.4
     - 68.5
     - 64.3
     - 63.6
     - 63.7
     - 63.1
     - 61.7
   * - ff_hot
     - 56.0
     - 71.9
     - 80.0
     - 82.0
     - 75.9
     - 70.5
     - 63.0
     - 59.4
     - 59.6
     - 60.5
     - 60.9
   * - ff_cold
     - 60.1
     - 73.1
     - 80.5
     - 83.7
     - 79.7
     - 75.1
     - 68.5
     - 66.0
     - 66.3
     - 66.4
     - 65.6

Every margin is at least 56.0 degrees, at ff_hot, 1.98 V, code 0 and 0 mA, where the crossing lies nearest the corner of the shelf. Between the two loads of the phase_margin row the least is 59.4 degrees (ff_hot, 2 mA), where the crossing nears the Cc zero. The dip of the old amplifier near 0.1 mA (38.7 degrees at ss_hot) is gone, and the margin now peaks there.

.. list-table:: Least PSRR at 10 kHz over both supplies, code 20, by load in mA (loads_psrr)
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
     - 3
     - 4
     - 5
   * - tt
     - 56.1
     - 47.9
     - 42.4
     - 38.7
     - 37.9
     - 37.7
     - 37.6
     - 37.6
     - 37.5
     - 37.4
     - 37.4
   * - ss_cold
     - 57.0
     - 48.9
     - 43.4
     - 39.5
     - 38.6
     - 38.5
     - 38.3
     - 37.6
     - 37.0
     - 36.4
     - 35.8
   * - ss_hot
     - 59.3
     - 49.6
     - 43.4
     - 39.5
     - 38.8
     - 38.7
     - 38.6
     - 38.5
     - 38.4
     - 38.3
     - 38.3
   * - ff_hot
     - 57.0
     - 48.8
     - 42.9
     - 38.7
     - 37.8
     - 37.7
     - 37.7
     - 37.6
     - 37.6
     - 37.5
     - 37.5
   * - ff_cold
     - 54.9
     - 48.0
     - 42.6
     - 38.3
     - 37.3
     - 37.2
     - 37.2
     - 37.1
     - 37.1
     - 37.0
     - 37.0

PSRR falls under the stretch limit of 40 dB at every corner from 0.1 mA up, to 35.8 dB at ss_cold and 5 mA. At 10 kHz the loop gain is the shelf's, about beta gm_ea R, not the amplifier's DC gain. The old amplifier reached 39.8 dB to 43.5 dB at 5 mA at the corners other than ss_cold, and 31.6 dB there. The stretch row stands in todo:psrr.

Temperature
-----------

.. list-table:: Worst figure over temperature with the models and passives of three corners (temps jobs; margin and PSRR least, the others greatest)
   :header-rows: 1

   * - Figure
     - tt, -40 C to 125 C
     - ss, high passives
     - ff, low passives
   * - phase margin, 0 mA and 5 mA
     - 58.9 deg (125 C)
     - 61.5 deg (125 C)
     - 56.0 deg (125 C)
   * - load regulation
     - 2.60 mV (-40 C)
     - 2.92 mV (-40 C)
     - 2.38 mV (-40 C)
   * - line regulation
     - 1.44 mV/V (-40 C)
     - 2.33 mV/V (-40 C)
     - 1.42 mV/V (-40 C)
   * - zero_load_gate
     - 147 mV (125 C)
     - 178 mV (125 C)
     - 114 mV (125 C)
   * - dropout
     - 30.7 mV (-40 C)
     - 86.9 mV (-40 C)
     - 11.0 mV (-40 C)
   * - PSRR at 10 kHz, 0 mA and 5 mA
     - 37.3 dB (-40 C)
     - 35.8 dB (-40 C)
     - 36.7 dB (27 C)
   * - undershoot
     - 6.58 mV (125 C)
     - 6.32 mV (125 C)
     - 6.99 mV (125 C)
   * - core_quiescent
     - 38.2 uA (125 C)
     - 37.3 uA (125 C)
     - 39.4 uA (105 C)

Every figure but the PSRR of the fast models is worst at one end of the range, so the two temperatures of the specification's corners bound it. PSRR with the fast models is least at 27 C, 36.7 dB, against 37.5 dB at 125 C, and the stretch row misses at every temperature. Dropout grows towards -40 C, because the amplifier floor and the buffer's VG,min rise there.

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
     - 60.0 deg
     - 54.6 deg
     - 65.4 deg
     - 62.6 deg
     - 56.0 deg
   * - load regulation
     - 1.98 mV
     - 1.51 mV
     - 3.38 mV
     - 2.55 mV
     - 1.87 mV
   * - line regulation
     - 1.48 mV/V
     - 1.85 mV/V
     - 1.86 mV/V
     - 1.16 mV/V
     - 1.26 mV/V
   * - zero_load_gate
     - 639 mV
     - 191 mV
     - 557 mV
     - 100 mV
     - 114 mV
   * - dropout
     - 6.1 mV
     - 3.6 mV
     - 65.1 mV
     - 7.2 mV
     - 3.4 mV
   * - PSRR at 10 kHz
     - 37.2 dB
     - 37.1 dB
     - 36.3 dB
     - 38.8 dB
     - 37.5 dB
   * - undershoot
     - 5.72 mV
     - 6.65 mV
     - 5.80 mV
     - 6.65 mV
     - 6.99 mV
   * - core_quiescent
     - 38.5 uA
     - 39.4 uA
     - 36.5 uA
     - 37.3 uA
     - 39.4 uA
   * - amplifier_headroom
     - 212 mV
     - 549 mV
     - 129 mV
     - 438 mV
     - 570 mV
   * - gate_headroom
     - 24.4 mV
     - 400 mV
     - 80.4 mV
     - 462 mV
     - 462 mV

Every binding row holds at the crossings on the schematic. PSRR misses its stretch limit at all of them, as at the corners (todo:psrr). The passives move the buffer's level shift, because IBIAS is an ideal 1 uA across a res_high_po_0p35 chain (R23), so dropout at -40 C is 6.1 mV with low passives and 65 mV to 87 mV with high ones. The bias generator of todo:bias_generator is to remove that spread. Dropout figures of a few mV are declared as printed in ``signoff/ldo.toml``, because the buffer pulls the pass gate close to ground there.
