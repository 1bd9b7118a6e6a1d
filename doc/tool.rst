Sizing tool
===========

``tool/swelt`` is a tclsh program with one subcommand for each step. It reads the corners and limits of the specification from ``signoff/ldo.limits.toml``, the design's own choices from ``spec/regulator.tcl``, and the device tables that it sweeps from the kit's models, and it runs ngspice with one thread per run and one folder per run, spread over the cores (``SWELT_JOBS``, or every core).

.. list-table::
   :header-rows: 1

   * - Subcommand
     - Reads
     - Writes or prints
   * - ``tables``
     - the kit's models, the corners
     - ``build/tables/CORNER/DEVICE.tbl``
   * - ``headroom``
     - the tables
     - the figures of the headroom report, and the verdict of the headroom stack and of the three pass-device conditions
   * - ``size``
     - the limits, ``spec/regulator.tcl``, the tables
     - ``build/sizing/ldo_pass.tcl``, ``ldo_buffer.tcl``, ``ldo_core.tcl``, ``buffers.tcl``, ``report.txt`` and, with ``-compare``, ``core_compare.txt``; ``-compare`` checks the predicted figures against the benches
   * - ``buffers``
     - the tables, ``build/sizing/buffers.tcl``, ``cells/ldo_buffer.spice``
     - the three buffers at one bias current and their r_o,buf over the buffer input voltage, ``build/buffers/ro_buf.png``
   * - ``benches``
     - the limits, ``spec/regulator.tcl``, ``tool/templates/``
     - the seven benches of ldo_core in ``benches/`` (``-out DIR`` writes elsewhere)
   * - ``netlist``
     - ``build/sizing/`` (``-sizing DIR``)
     - ``cells/ldo_buffer.spice``, ``cells/ldo_pass.spice`` and ``cells/ldo_core.spice`` (``-out DIR`` writes elsewhere)
   * - ``predict``
     - the tables, the sizes, ``benches/buffer.sp``
     - predicted against simulated r_o,buf and p3 at every corner and load, ``build/predict/points.tcl``
   * - ``loop``
     - the tables, the sizes, ``benches/stability.sp``
     - p1, p2, p3, the Cc zero, the folding pole, f_u and the phase margin of the regulator for every corner and load; ``-compare`` checks them against ngspice, ``-bode DIR`` writes the Bode plots
   * - ``mismatch``
     - the cells, ``benches/accuracy.sp``, the kit's matching constants
     - the share of VOUT sigma of each matched group of ``ldo_core`` and a hand calculation of the pair, sinks and mirror, ``build/mismatch/report.txt``

``make`` builds the tables, sizes the output stage and the core, writes the netlists and the layouts, prints the buffer comparison, the prediction check and the loop model, and runs the benches at tt. ``make bode`` writes the Bode plots of doc/. ``make check`` adds the tests and ``signoff run``, and ``make sizing-wide`` sizes the second specification outside CI. ``spec/ldo_pass.tcl`` and ``spec/ldo_buffer.tcl`` are copies of the sizing, the cells in ``cells/`` are written by ``tool/swelt netlist``, and all of them are committed. ``signoff run`` compares each with a fresh build (the ``[[rebuilt]]`` entries).

Sizing
------

``tool/swelt size`` sizes the pass device and the buffer. From the limits it reads the corners, the range of VIN (every corner's supply and every row's ``vdd``), the full load (the greatest ``load_ma`` of any row), VOUT of a code (from the row on ``codes.vout_error_pct``), the dropout limit and the wake row with the greatest load. From ``spec/regulator.tcl`` it reads the budgets of the architecture: the headroom stack of the pass gate, the range of the unity-gain frequency and the p3 ratio, the output capacitor, the VOUT ramp of the wake and its spare current, the divider, the pass finger and its margins, and the buffer's unit devices, current shares and current budget. Sizes that the tool does not choose (the unit devices, the pair, the pull-up, the chains of the second loop and the switches) are the design's choices in that file, and the report prints them with their operating points. An override of a size that the tool chooses goes under ``overrides`` with its reason, and the report prints it beside the tool's value.

.. list-table:: What the tool chooses
   :header-rows: 1

   * - Size
     - Rule
   * - pass device length and finger count
     - For each length of the 200 um finger table, the width that carries the drive condition (1.1 times the full load at VSD = dropout limit - 50 mV) and the wake condition (1.3 times the load plus 1 uF times VOUT of the wake code over the 90 us ramp, at VSD = VIN - VOUT of that code), both with the gate at VG,min - 50 mV and at the worst corner, raised 3% for the table's error and rounded up to a multiple of four fingers. Of the lengths whose leakage at ff_hot (VG = VIN - 50 mV, VSD = VIN - VOUT of code 0) stays within half the divider current, the least gate area wins.
   * - segment length of the level shift
     - The chain carries the current of a unit sink whose drain is held at the buffer input, so at the floor the sink is in triode. The shift at the floor (at most 0.6 V - 0.1 V) and at the ceiling (at least 0.4 V - 50 mV) is found at every corner from the segment resistance that a short ngspice run measures with the corner's resistor models, and the length in whole micrometres that balances the two margins is taken.
   * - pull-down count
     - Both terms of equation (4) grow with the current of the output branches, so the count is the largest whose buffer current (from the operating point of ``swelt::model``) stays within the 15 uA budget at every corner at the full load. p3 from equation (3), with r_o,buf of (4) and C_P of the sized pass device, must then reach 5 times the highest unity-gain frequency at every corner.

The pass device comes out at 168 fingers of 200/0.22 um, as drawn before the tool existed, with the wake condition binding. Its sizing file also names the two currents of its source and drain metal, the full load (5 mA) and the current of the wake condition (23.83 mA), which ``make density`` holds against the kit's limits (doc/layout.rst). The pull-down count comes out at four, as drawn. The level shift comes out at 56 um a segment, 71 mV inside both ends of the window (ss_hot at the floor, ff_cold at the ceiling), where the 54 um of the drawn chain leave 87 mV at the floor and 63 mV at the ceiling. The chain stays at 54 um as the one override of ``spec/regulator.tcl``. On cells with 56 um, the gate lag at 200 kHz reached 11.9 degrees at ss_cold in one of 20 mismatch samples, against 10.3 degrees at 54 um and the 11.3 degrees of the gate_lag row. The amplifier's output at full load lost 14 mV of headroom, and the dropout at ss_cold rose from 86.9 mV to 99.7 mV. VG,max, which the pull-up holds near VIN, gained 2 mV. Those were a ``signoff run`` and ``signoff sim`` runs with 20 samples of the 56 um cells, which are not kept (finding R42 of doc/design_review.rst). A single pull-down would meet p3 alone (6.3 MHz at ff_hot from equation (3)), and four give 14.1 MHz. The report lists every device with its drain current, gm/ID and VDS against VDSsat (2 ID / gm) at the corner where that margin is least. It flags the fold sinks of the buffer, whose VDS of 0.109 V at ss_hot lies under that estimate of VDSsat (0.155 V). The followers of the buffer comparison are sized at the bias of M1 (2 uA) from the sized pair, and the report gives their r_o from the tables in the order of Fig. 4 at tt: 28.7 kOhm for the source follower, 472 Ohm for the super source follower and 187 Ohm for the dual-loop buffer.

Bad input stops the command with a message and removes the files of an earlier sizing from the output folder: a missing or unreadable limits file or ``spec/regulator.tcl``, a section or key missing from it, a negative load or a full load of zero, a VOUT range that the lowest VIN and the dropout limit do not allow, an override of a size the tool does not choose or without a reason, and a specification that no size meets, whose message names the binding row (pass_off for the pass device, vg_min and vg_max for the shift, buffer_current and p3 for the pull-downs). Each is a test in tests/size.test.

``-compare`` writes the netlists of the sizing and runs the buffer bench and the dropout bench with the corner's models at the corner and supply that set each predicted figure. ``-corners LIST`` runs instead the buffer, dropout and pass_transient benches once at each corner of the list. The command fails where a prediction and ngspice differ by more than a factor of 1.5.

.. list-table:: Predicted against simulated at the sizing points (``tool/swelt size -compare``, schematic)
   :header-rows: 1

   * - Figure
     - Point
     - Predicted
     - ngspice
     - Ratio
   * - vg_min
     - ss_hot, 1.62 V
     - 0.514 V
     - 0.429 V
     - 0.835
   * - vg_max
     - ss_hot, 1.98 V
     - 1.979 V
     - 1.977 V
     - 0.999
   * - pass_off
     - ff_hot, 1.98 V
     - 0.369 uA
     - 0.419 uA
     - 1.133
   * - ro_buf
     - ff_hot, 1.98 V, 5 mA
     - 328 Ohm
     - 356 Ohm
     - 1.086
   * - p3
     - ff_hot, 1.98 V, 5 mA
     - 20.4 MHz
     - 18.8 MHz
     - 0.919
   * - buffer_current
     - ff_hot, 1.98 V, 5 mA
     - 14.4 uA
     - 14.9 uA
     - 1.032
   * - dropout
     - ss_cold, 5 mA, code 31
     - 98.2 mV
     - 87.3 mV
     - 0.889

The figures are those of the sizing with its override, 54 um. VG,min is the floor plus the shift at the floor, and the bench's gate sits 30 mV to 85 mV lower. VG,max is the lesser of the ceiling plus the shift and VIN less the drop of the pull-up in triode carrying the chain's current. pass_off is the leakage of the pass device at that gate. The dropout is the drop at which the pass device carries the full load with its gate at VG,min and VOUT 1% low at the top code. A scratch study of the dropout bench found that the gate's floor sets the edge at every corner, not the amplifier's tail, which leaves its saturation some 55 mV earlier at ss_cold and costs about 9 mV there.

The second specification, ``tests/cases/sizing/wide_load.limits.toml``, is the project's limits file with a load of 0 mA to 10 mA in every row that names one, and with the dropout and wake rows at 10 mA. ``make sizing-wide`` sizes it into ``build/sizing_wide`` and runs its benches at tt and ss_cold on the schematic, with ldo_core as it is. It runs outside CI, and took 6 to 8 minutes on two cores in the runs of ``make sizing-wide`` beside a ``make sizing`` on two other cores. The table below is from its run before the core's biases were sized; since then the tool stops at the core's Cc for this specification (below, and todo:second_specification), and ``make sizing-wide`` writes no files.

.. list-table:: The second specification (``make sizing-wide``, schematic)
   :header-rows: 1

   * - Figure
     - tt predicted
     - tt ngspice
     - ss_cold predicted
     - ss_cold ngspice
   * - vg_min (at most 0.6 V)
     - 0.472 V
     - 0.443 V
     - 0.504 V
     - 0.488 V
   * - ro_buf
     - 187 Ohm
     - 195 Ohm
     - 166 Ohm
     - 227 Ohm
   * - p3 (at least 5 MHz)
     - 25.9 MHz
     - 24.7 MHz
     - 27.5 MHz
     - 20.2 MHz
   * - buffer_current (at most 15 uA)
     - 14.1 uA
     - 14.2 uA
     - 13.8 uA
     - 13.1 uA
   * - dropout at 10 mA (at most 200 mV)
     - 16.2 mV
     - 16.5 mV
     - 119 mV
     - 107 mV

The tool gives it 212 fingers at L = 0.22 um (42,400 um), again set by the wake row, with 1.36 uA of leakage at ff_hot, and the buffer of the first specification with the same override. Every figure lies within a factor of 1.5, the worst being r_o,buf at ss_cold (1.36), and every bound is met. The pass_transient bench, with its buffer input at 0.5 V and a load of 120 Ohm, gives a gate undershoot of 97 mV at tt and 154 mV at ss_cold, which the sizing does not predict.

The sizing of the output stage takes 24 s, of which the table loads and the five passive runs take most, and one run of the buffer bench on the schematic takes 2.1 s to 2.8 s in the same command (``tool/swelt size -compare`` on this machine, with no other simulation running). With the comparison the output stage takes 33 s.

Sizing of the core
~~~~~~~~~~~~~~~~~~

After the output stage the command sizes the divider, the resistor of the tail's generator, the counts of the error amplifier, the biases of its common-gate devices, their length, the width of its input pair, the capacitor on their gate, the length of the long sleep switches, Cc, Co and the divider's capacitor of ``ldo_core``, and writes ``build/sizing/ldo_core.tcl``, whose committed copy is ``spec/ldo_core.tcl``. The other sizes of the core are the design's choices in the section core of ``spec/regulator.tcl``, beside the core's budgets: the widths and lengths of the unit devices (the sinks and the bias mirrors) and of the mirror, the tail's source device, the ratios of width to length of the common-gate devices, the p bias diode, the shelf and the short switches (todo:sizing_tool). No size of the core is an override.

.. list-table:: What the tool chooses in the core, in the order it chooses
   :header-rows: 1

   * - Size
     - Rule
   * - divider segment length
     - The whole divider takes the design's 200 kOhm at tt, from the segment resistance that short ngspice runs measure at two lengths with each corner's resistor models. The report gives the divider current at codes 0 and 31 at every corner.
   * - resistor of the tail's generator
     - The generator's source, an nfet whose gate is the IBIAS diode, carries the current that the resistor in its source leaves, and each unit of the tail mirrors it. The whole length of res_high_po_0p35 that brings that current nearest one unit (1 uA) at tt wins, from a bisection on the length with the resistor's segment line of each corner (test tail-resistor-nearest, and test generator-second-simulation against a deck of the generator in ngspice). It is 68 um, with 1.002 uA at tt, 0.80 uA at ss_cold, 1.10 uA at ss_hot, 1.30 uA at ff_hot and 0.95 uA at ff_cold. The 77 um drawn before gave 0.92 uA at tt.
   * - counts of the tail, the sinks and the mirror
     - The architecture (section Current budget) gives the amplifier 20 uA at 125 C, with each fold sink at about three times the current of an input device. So the sinks are 3/2 of the tail's unit count, the tail's count is even, and the mirror has one device a side for each unit of the fold's current, which is the tail's count again. The greatest count of ``tail_counts`` whose amplifier current at no load (the bias diodes, the tail's generator and mirror, the common-gate biases and both branches of the fold, from the model's operating point) stays within the budget at every corner wins: 4 units, 16.1 uA at ff_hot, where 6 units draw 21.3 uA. These are the drawn counts.
   * - biases of the common-gate devices
     - Each bias puts the device under its common-gate device at its knee, 2 ID / gm from the tables: the fold sinks' VDS and the mirror's VSD must reach it at every corner at the full load and the top code. The n bias is a diode of nfet_01v8_lvt at L = 4 um that takes one unit, and the widest on a grid of 0.05 um wins, so that the fold nodes sit no higher than the sinks need and the output keeps its floor. The p bias is a resistor of res_high_po_0p35 from VIN above the pfet diode at CP, and the least whole length wins, so that the output keeps its ceiling. The two meet through the sinks, whose current at their knee sets the mirror's, so the tool finds them in turn until neither moves (tests biases-edges and biases-unsettled). The diode comes out at 2/4, with the sinks 0.8 mV above their knee at ss_cold and 0.5 mV under it one step wider, and the resistor at 215 um, with the mirror 0.6 mV above its knee at ff_hot and 0.5 mV under it one um shorter. The 2.5/4 diode drawn before kept the fold nodes 19 mV to 30 mV under the sinks' knee, and 250 um left the mirror 11 mV above its knee at ff_hot (scratch probes of the model, not kept). Where the diode and the resistor leave the unit sink under CP too little room, as at ss_cold and 1.62 V, that sink carries less than its unit, and the model finds CP by bisection on the branch (test p-bias-second-simulation, against ngspice within 20 mV at ss_cold with 250 um).
   * - common-gate length
     - Both common-gate devices keep their ratio of width to length (32 for nfet_01v8_lvt, 4 for pfet_01v8), so that their VGS and the fold nodes stay where the biases put them. The least length of ``cascode_lengths`` (1, 2 and 4 um) at which the model's worst load regulation over the corners and end codes meets the row's 5 mV over the design's gain margin of 2 (the architecture's DC loop gain, 2x margin on 5 mV) wins. When no length meets the goal, the least that meets the row is taken and the shortfall printed, and when none meets the row, the row binds. The model gives 11.0 mV at 1 um, 4.48 mV at 2 um and 2.56 mV at 4 um, so no length meets the 2.5 mV goal and the tool takes 2 um, the least that meets the row, as drawn. The regulation bench gives 1.87 mV at 2 um (the comparison below), so the goal is met on the bench and the model is pessimistic by a factor of 2 there. Before the biases were sized the model gave 2.45 mV at 4 um, the tool took 4 um, and 2 um stood as an override, because on the stability bench the 4 um devices left 40.1 degrees at ss_cold, 1.62 V, code 31 and 5 mA (R48 of doc/design_review.rst). The model still holds the gate CN still, so a specification whose goal 4 um meets in the model would get devices that fail on the bench.
   * - width of the input pair
     - The core's share of VOUT sigma is 0.2% (architecture, section Matching) on the 20 fixed-seed samples of row core_spread. A sigma of 20 samples scatters by 1 / sqrt(38) = 16.2% of itself, so the core is held at 0.2% / (1 + 2 x 0.162) = 0.151%. The groups outside the pair, the sinks and the mirror (cascodes, divider, buffer, bias) took 0.064% in the run of ``tool/swelt mismatch`` on the sized core in doc/core.rst, and the three matched groups get sqrt(0.151^2 - 0.064^2) = 0.137% (test matched-target-hand works the same sum with the 0.061% of the run before). Their sigma at tt, 1 mA and code 0 is the hand calculation below at the model's operating point, with the sinks and the mirror referred to the input by their gm over the pair's, so their part falls too as the pair grows. The least whole width at the design's length and count that meets it wins, found by doubling and bisection (tests pair-width-*): 4 x 37/20 um, 0.136%. Before the biases were sized and the model took each corner's resistors and capacitors it was 39/20, the 4 x 48/20 before that was drawn by hand, and with the 0.061% of the run before it was 38/20.
   * - capacitor on CN
     - The gate capacitance of the two n common-gate devices couples the fold nodes onto CN, and above the corner of the bias diode only the capacitor holds CN still. It takes ``cn_cap_ratio`` (4) times that gate capacitance, cgg from the tables, greatest over the corners at the full load and the top code, in whole units of 30 x 30 um cap_mim_m3_2 rounded up, so that the fold nodes move CN by a fifth of their swing at most (test cn-units-hand). The gate is 1.22 pF at ff_cold, where a unit is 1.61 pF with the kit's low capacitor corner, so 4.9 pF take 4 units, one more than the 3 drawn before.
   * - length of the long sleep switches
     - The pfet_01v8 switches of 1 um that hold EA, the tail's gate and PB at VIN in sleep are open while the amplifier runs, and each nA into EA is about 0.04 mV of offset at the amplifier's input. The least length of ``switch_lengths`` (0.15, 0.5, 1 and 2 um) whose off current, gate, source and well at the highest VIN and drain at the window's floor of 0.10 V, stays within ``leakage`` (1 nA) at every corner wins, from short ngspice runs (tests switch-least-within, and leakage-second-simulation against the current at VIN). 0.15 um leaks 186 nA at ff_hot and 0.5 um 3.1 pA, so 0.5 um wins, against the 1 um drawn before.
   * - Cc count
     - The loop model (``swelt::loop``) at every corner, both end codes and the design's loads (0 to 1 times the full load in eight steps), for each count from 4 to 12 units. The count with the greatest least margin over the loaded points wins. The margin at no load, which the shelf sets and Cc hardly moves, counts with the rest against the design's 55 degrees, and a best count under the 45 degrees of row phase_margin stops the command with that row named. Eight units win (62.9 degrees with load at ff_hot, 1 mA and code 31, against 61.8 degrees with 7), as drawn.
   * - Co count
     - The same rule over 1, 2, 4 and 8 units of 5 x 5 um cap_mim_m3_2, with Cc in place. One unit wins (62.9 degrees with load, 44.4 degrees at 8 units), as drawn.
   * - count of the divider's capacitor
     - The same rule over 1 to 4 units of 30 x 30 um cap_mim_m3_2 across the upper half of the divider, with Cc and Co in place. The count starts at the middle of the list for the choice of Cc and Co, and when it ends elsewhere Cc and Co are chosen once more with it. One unit wins (62.9 degrees with load against 59.8 degrees with 2 units). The count that makes the divider compensated, C_ff = c_tap R_lower / R_upper, would be 3 units (c_tap of 4.99 pF at tt), and the model gave it 60.1 degrees, because a flat tap carries more loop gain to f_u. A ``signoff run`` of the core with one unit met every ldo_core row on the schematic, with 2.0 to 3.6 degrees more at 5 mA and 1.5 to 1.6 degrees less at 1 mA than two units (doc/core.rst).
   * - spread check
     - The VOUT sigma of the three matched groups at the chosen sizes, against their 0.137%. It is 1.09 mV, 0.136%, with the pair of 4 x 37/20.
   * - headroom check
     - At every corner the amplifier output of the model at the full load and the top code must stay above the floor of its output branch, VDSsat (2 ID / gm from the tables) of the output-side sinks and the n cascode, and at no load and the lowest code below the ceiling, VIN less that of the mirror and the p cascode. A violation stops the command with row amplifier_headroom named. At ss_cold the floor is 0.176 V, within a factor of 1.06 of the 0.166 V knee of the probe amp_floor of ``make headroom`` with the 2/4 bias diode (test branch-floor-probe), and the model's output lies 67 mV above it. The least room under the ceiling is 101 mV at ff_hot.
   * - load regulation check
     - The pass gate's swing between no load and the full load at each corner and end code, over beta times the amplifier's DC gain gm_ea r_o,ea from the model. A worst figure over the load_regulation row stops the command with the row named, as a specification of 0.1 mV does (test infeasible-regulation of tests/coresize.test).
   * - line regulation check
     - The mirror's gate and, with the pass gate, the amplifier's output follow VIN, so to first order the amplifier keeps its balance as VIN rises. Two terms remain, each a current over gm_ea and beta: the pass gate moves by gds / gm of the pass device more than VIN, which the output conductance takes, and the n cascode at EA draws g_n2 a volt against g_n1 on the mirror's side, which the mirror returns at gm_m2 / gm_m1. Each is taken at the lowest and the highest VIN and averaged, at every corner, at no load and the full load and both end codes (test line-terms-hand). A worst figure over the line_regulation row stops the command. The worst is 2.02 mV/V at ss_cold, 5 mA and code 31.

The operating points do not depend on Cc, so one set of 80 serves every count. The whole sizing took 554 s in ``tool/swelt size`` on two cores with no other simulation running, output stage included, most of it in the operating points of the loop model (the 80 points for the counts of Cc, Co and the divider's capacitor, four times, the 5 points of each of 82 trials of the biases, the 20 points of each common-gate length, the pair's trials and the 40 points of line regulation) and the frequency sweeps of the loop gain for the counts. In a run of the tool with each procedure timed, before the change below, the core took 1085 s, of which 692 s went to 556 operating points and 284 s to 2,810 sweeps. One run of the stability bench in ngspice at tt, 5 mA and code 20 takes 3.2 s on one core. Before ``swelt::tables::vgs_at`` read the drain currents of a row of the grid in one scan, the same sizing took 1075 s in a CI run on a clean clone, with the same output (test currents-row of tests/tables.test holds the row equal to the lookups). The tool gives the divider 438 um a segment, against the 470 um (215 kOhm at tt) drawn before it, and the divider then draws 4.0 uA at code 0 and 7.1 uA at code 31 at tt, and 8.5 uA at code 31 at ff_cold. Every size of the core that the tool chooses is the committed one, with no override: a ``signoff run`` of the core with the tool's generator, biases, pair, capacitor on CN and switches met every ldo_core row on the schematic (doc/core.rst), and its load regulation fell from 3.02 mV to 1.87 mV, because the fold sinks now sit at their knee. The tool's Cc of 8 units and common-gate length of 2 um, which were overrides before, are its own choices since its model takes each corner's resistor and capacitor models (R49 of doc/design_review.rst): the model's load regulation is 3.73 mV at ss_cold and code 31, and the bench gives 1.87 mV there.

The shelf is not sized by the loop model, because the model ranks its sizes against the bench at the mid loads, where it is 7 to 8 degrees optimistic at ff_hot (the comparison below). Before the model took each corner's resistors and capacitors, and before the biases were sized, over 16 to 40 segments of the shelf resistor and 8 to 24 units of its capacitor the model's least margin is 64.1 degrees with 32 segments and 12 units against 60.2 degrees with the drawn 24 and 16. A ``signoff run`` of the core with the pair of 4 x 38/20 and 32 and 12 (a scratch run, not kept) gave 58.6 degrees at worst on the phase_margin row against 56.0 degrees with 24 and 16, but 54.5 degrees on phase_margin_mid at ff_hot, 2 mA and 1.98 V against 61.2 degrees, and 37.2 dB of PSRR against 35.5 dB, so it was not taken.

With ``-compare`` the command writes the benches of the specification into ``build/sizing/benches`` and runs, with the sizing's netlists, the stability bench at every load of the design at the corner and code of the least loaded margin, the poles deck there at the full load, the regulation bench at the corner of the worst load regulation, the headroom bench, 20 mismatch samples of the accuracy bench with the kit's ``tt_mm`` models, and the quiescent bench at the corner of the greatest current. The rows go to ``build/sizing/core_compare.txt``. A row outside a factor of 1.5, or 5 degrees for a margin, is printed and listed (case core-predictions of tests/misses.tcl, todo:core_predictions) and does not stop the command.

.. list-table:: The core predicted against simulated (``tool/swelt size -compare`` of ``make sizing``, schematic of the sized core)
   :header-rows: 1

   * - Figure
     - Point
     - Predicted
     - ngspice
     - Ratio or difference
   * - pm
     - ff_hot, code 31, 0 mA to 0.3 mA
     - 63.2 deg to 82.1 deg
     - 63.3 deg to 81.0 deg
     - -3.5 deg to +0.1 deg
   * - pm
     - ff_hot, code 31, 1 mA and 2 mA
     - 67.5 deg and 65.6 deg
     - 60.2 deg and 57.6 deg
     - -7.3 deg and -8.0 deg, outside
   * - pm
     - ff_hot, code 31, 5 mA
     - 62.9 deg
     - 63.9 deg
     - +1.0 deg
   * - f_u
     - ff_hot, code 31, 0 mA to 5 mA
     - 1.71 kHz to 364 kHz
     - 1.79 kHz to 307 kHz
     - 0.84 to 1.07
   * - p2
     - ff_hot, code 31, 5 mA
     - 199 Hz
     - 166 Hz
     - 0.837
   * - p3
     - ff_hot, code 31, 5 mA
     - 20.3 MHz
     - 18.9 MHz
     - 0.932
   * - load_regulation
     - ss_cold, code 31
     - 3.73 mV
     - 1.87 mV
     - 0.500, outside
   * - line_regulation
     - ff_cold, 0 mA, code 0 (the worst predicted at no load)
     - 0.872 mV/V
     - 0.671 mV/V
     - 0.770
   * - line_regulation
     - ss_cold, 5 mA, code 31 (the worst predicted)
     - 2.02 mV/V
     - 2.13 mV/V
     - 1.06
   * - amplifier_headroom
     - ss_cold, code 31, 5 mA
     - 143 mV
     - 111 mV
     - 0.774
   * - gate_headroom
     - ss_cold, code 31, 5 mA
     - 25.1 mV
     - 24.4 mV
     - 0.970
   * - VOUT sigma
     - tt, code 0, 1 mA, 20 samples
     - 1.09 mV
     - 1.16 mV
     - 1.06
   * - core current
     - ff_hot, code 31, no load
     - 39.0 uA
     - 40.3 uA
     - 1.03

p1 is printed (333 Hz at that point) but not measured, because no bench separates it. The stability runs go to the corner and code of the least loaded margin, which is now ff_hot and code 31. Line regulation runs on the regulation bench at the worst predicted point with no load and with the full load. Before the model took each corner's resistors and capacitors, the line regulation at ss_cold, 5 mA and code 31 was predicted at 1.03 mV/V against 2.48 mV/V and the amplifier's headroom at 190 mV against 111 mV; both now lie within the factor. Load regulation is now the one figure outside it besides the margins at 1 mA and 2 mA: the model gives half the gain that the bench shows at ss_cold, where the fold sinks sit at their knee and gds changes fastest, and the cause was not measured further. VOUT sigma is the root sum of squares of the pair, the fold sinks and the mirror, each referred to the input by its gm from the tables and A_VT of the kit, over beta. The amplifier's headroom is the model's EA less the floor of 0.10 V; the buffer's model puts its input 32 mV high at the full load. The ldo_core part of the comparison took 31.1 s for 15 runs, two at a time.

The second specification is sized with ``tests/cases/sizing/wide_load.regulator.tcl``, the project's choices with the one override of the level shift. With the biases sized and the model on each corner's resistors and capacitors, the tool no longer sizes it whole: it sizes the core's divider, generator, counts, biases, common-gate length, pair, capacitor on CN and switches, and then no count of Cc keeps the loop model's least margin with load at the 45 degrees of row phase_margin (42.2 degrees at best, with 5 units, at ff_hot, 10 mA and code 31), so the command names that row and stops, and ``make sizing-wide`` writes no netlists or benches and runs none (todo:second_specification). Before, the model's best margin was 50.0 degrees with 4 units of Cc, and the benches of that sizing gave the figures below; with the model's optimism of 7 to 15 degrees at mid loads and at 5 mA at ss_cold (todo:loop_model_mid_load), the bench's 43.0 degrees at ss_hot is in line with the model's finding that this core does not hold 10 mA.

.. list-table:: The second specification's core before the biases were sized (a run of ``make sizing-wide`` of the earlier tool, schematic, 10 mA, code 0)
   :header-rows: 1

   * - Corner
     - pm predicted
     - pm ngspice
     - f_u predicted
     - f_u ngspice
     - load_regulation predicted
     - load_regulation ngspice
   * - tt
     - 58.7 deg
     - 54.0 deg
     - 534 kHz
     - 434 kHz
     - 3.42 mV
     - 2.29 mV
   * - ss_cold
     - 59.9 deg
     - 47.0 deg
     - 595 kHz
     - 437 kHz
     - 4.60 mV
     - 3.36 mV
   * - ss_hot
     - 50.2 deg
     - 43.0 deg
     - 422 kHz
     - 351 kHz
     - 3.12 mV
     - 2.42 mV

The margin at ss_hot was under the 45 degrees of the row, and at ss_cold and ss_hot the bench lay 12.9 and 7.2 degrees under the model.

Benches
-------

``tool/swelt benches`` writes the seven benches of ldo_core (stability, regulation, dropout, psrr, transient, core_quiescent and headroom) from templates in ``tool/templates/``. It fills in the specification's nominal supply (corner tt), the VIN range and its tenth as the sweep step, the full load, the wake code and the top code, VOUT of a code and beta, the least ESR of the rows, the load step of the undershoot row (0.1 mA to the full load with a 1 us edge), and from ``spec/regulator.tcl`` the output capacitor and its series inductance, the unit bias current, the floor of the headroom stack and VG,min. Every bench names its generator on its first line. The committed benches are its output, and ``signoff run`` compares each with a fresh build (``[[rebuilt]]``). A limits file without the load step or the ESR, a load step that does not end at the full load, and a placeholder without a value stop the command before it writes anything (tests/benches.test).

Device tables
-------------

``tool/swelt tables`` sweeps sky130_fd_pr__nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt (deck ``sweeps/tables/mosfet.sp``) at each corner of the specification and at the lengths 0.15, 0.18, 0.2, 0.22, 0.25, 0.35, 0.5, 1, 2, 4 and 20 um. pfet_01v8_lvt has no model bin below L = 0.35 um, and the command prints the lengths it leaves out. The reference width is 5 um with nf = 1. pfet_01v8 is swept a second time at W = 200 um and L = 0.18 um to 0.25 um, the finger of the pass device, and the package reads that table under the name ``pfet_01v8/200``.

.. list-table:: Grid and contents
   :header-rows: 1

   * - Item
     - Value
   * - VGS
     - 0 V to 1.98 V in 22 mV steps
   * - VDS
     - 0 V to 1.98 V in 55 mV steps
   * - VSB
     - 0 V to 0.99 V in 99 mV steps
   * - columns
     - ID, gm, gds, gmb at the terminals, with the kit's series resistance of source and drain, and the capacitances cgg + cgso + cgdo + cgbo, cdd + cgdo + capbd and css + cgso + capbs of the BSIM4 operating point
   * - pfets
     - magnitudes of VGS, VDS, VSB and ID

Each deck includes the files of its model section directly, because loading the kit through its ``.lib`` line takes 4.3 s per run in ngspice 45 against 0.2 s. A test runs one deck through the kit's own ``.lib`` line and finds the same point. The whole sweep is 225 runs since L = 20 um joined the lengths for the long devices of the error amplifier, and took 56 s with six workers (``SWELT_JOBS=6 tool/swelt tables``, with other simulations on the remaining cores). Before that it was 205 runs in 121 s on two cores. The tables take 1.2 GB under ``build/``.

The package ``swelt::tables`` interpolates trilinearly and scales linearly with the width asked for. A missing table or corner, a garbled or short line, a grid that is not regular, a length that is not in the table and a point outside the grid are errors, never an extrapolation. Between grid points the interpolation stays within 3.5% in ID and 3.2% in gm in strong and moderate inversion, and within 9.5% in weak inversion at ss_cold. gds reaches 10% at the knee of VDS. The width scaling is the larger error: a 5 um table scaled to 200 um overstates the leakage of pfet_01v8 at L = 0.22 um by 2.27x and its wake current by 19%, which is why the pass device has its own table. Against a 200 um device in ngspice the 200 um table gives the leakage exactly and the wake current 1.6% high. At L = 0.15 um a 5 um nfet_01v8 lies in another bin than a 20 um one, and near threshold the two differ by up to 37% per um.

Equations
---------

The package ``swelt::equations`` holds the equations of "LDO Linear Regulator Using Efficient Buffer Frequency Compensation" (Sections II and III) in SI units:

.. list-table::
   :header-rows: 1

   * - Figure
     - Form
   * - p1, equation (1)
     - 1 / (2 pi R_OUT C_L), with R_OUT = r_o,mp || (R_FB1 + R_FB2) || R_load
   * - p2, equation (2)
     - 1 / (2 pi r_o,ea C_i,buf)
   * - p3, equation (3)
     - 1 / (2 pi r_o,buf C_P)
   * - r_o,buf of the dual-loop buffer, equation (4)
     - 1 / (gm1 gm2 ro1 + gm1 gm3 gm4 ro1 ro2)
   * - plain source follower
     - 1 / (gm1 + gmb1 + gds1)
   * - super source follower
     - 1 / (gm1 gm3 ro1)
   * - headroom stack
     - VG,min = 0.10 V + shift at most 0.6 V, VG,max = VIN - 0.4 V + shift at least VIN - 50 mV
   * - pass device
     - drive 5.5 mA, wake 23.4 mA, leakage at most 2 uA (doc/headroom.rst)

``tool/swelt headroom`` reproduces the tables of doc/headroom.rst from the device tables. The pass device's currents per um at L = 0.18 um to 0.25 um agree with the report's probes within 1.6% in drive and wake and 5% in leakage, and the drawn device (L = 0.22 um, 33,600 um) gives 21.4 mA of drive, 25.0 mA of wake current and 1.08 uA of leakage against 21.1 mA, 24.6 mA and 1.05 uA. The VSG of pfet_01v8_lvt at 1 uA agrees within 6% at ss_cold, ss_hot and tt. At ff_hot the VSG is 6 mV to 44 mV and agrees within 4 mV. Every follower of the report misses VG,max by 0.31 V or more, and the level-shifted buffer with its shift of 0.43 V passes both ends. The shift is an input of the command (``-shift``), not computed from the resistor.

Prediction of the buffer
------------------------

Equation (4) is written for the paper's buffer, in which M1's drain is a high-impedance node that drives both M2 and M3. In ``ldo_buffer`` M1 is one half of a pair, its signal current is folded at node A, and the two common-gate pairs split it into node D (a diode that mirrors into M2) and node Y (which drives M4). The tool maps the cell onto (4) term by term:

.. list-table::
   :header-rows: 1

   * - Term of (4)
     - In ldo_buffer
   * - gm1
     - gm1 gm1b / (gm1 + gm1b + g_tail), the pair's transconductance from FB_GATE into the fold
   * - ro1
     - share_D / g_D, the share of that current that the cascodes to D take, over the conductance at D
   * - gm2
     - the transconductance of the four pull-downs
   * - gm3
     - share_Y g_D / share_D, so that gm3 ro1 is the share of the current that reaches Y
   * - gm4
     - the transconductance of the pull-up
   * - ro2
     - the resistance at Y, the load pfet and the enable switch in parallel with the cascode's output resistance

The shares follow from the conductances at A (gm + gmb of each cascode pair, and the gds of the sinks). The small-signal figures come from the tables at a DC operating point that the tool finds from the bias plan alone: 1 uA in each unit mirror, the current of its load at Y, an even split of the fold between the two cascode pairs, the pass device at the load current (``pfet_01v8/200``), and the resistor chain measured at the corner by a short ngspice run. r_o,buf is (4) in parallel with the gds on OUT. The gds of the enable switch at Y matters at ff_hot, where it carries a third of the conductance of Y.

p3 comes from the impedance of the gate node, not from (3) alone. The model keeps the pole of node D, and at node Y the capacitance of M4's gate and the zero of the 2 x 27 x 27 um capacitors in series with the resistor chain. In parallel with them lies C_P, the gate capacitance of ``pfet_01v8/200`` at the operating point. p3 is the first frequency at which the magnitude falls 3 dB below its value at 10 Hz, as in the bench. Above the zero, the loop of Y no longer holds the output down, so the buffer's impedance rises towards the resistor chain's value, and C_P alone sets the corner near sqrt(2) / (2 pi r_o,buf C_P). Equation (3) would put p3 a factor of 1.4 lower.

``tool/swelt predict`` compares both figures with the buffer bench (``benches/buffer.sp`` on the schematic, with the kit's ``.lib`` section of the corner) at every corner and at 1 mA and 5 mA, and fails where they differ by more than a factor of 1.5.

.. list-table:: Predicted against simulated (run ``tool/swelt predict``, schematic)
   :header-rows: 1

   * - Corner
     - r_o,buf predicted
     - r_o,buf ngspice
     - p3 predicted
     - p3 ngspice
   * - tt, 5 mA
     - 187 Ohm
     - 194 Ohm
     - 34.0 MHz
     - 32.5 MHz
   * - ss_cold, 5 mA
     - 168 Ohm
     - 213 Ohm
     - 35.6 MHz
     - 28.0 MHz
   * - ss_hot, 5 mA
     - 288 Ohm
     - 290 Ohm
     - 23.2 MHz
     - 22.8 MHz
   * - ff_hot, 5 mA
     - 329 Ohm
     - 359 Ohm
     - 20.4 MHz
     - 18.6 MHz
   * - ff_cold, 5 mA
     - 142 Ohm
     - 148 Ohm
     - 41.9 MHz
     - 39.9 MHz

The worst ratio is 1.27, for r_o,buf at ss_cold and 5 mA. At 1 mA r_o,buf lies within 1% of its value at 5 mA, and p3 is 13% to 19% higher in both columns, because the pass gate holds less charge at the smaller current. The bench uses the kit's nominal resistors at every corner, because the ``.lib`` sections of the processes hold them, and the tool measures its resistor chain in the same section.

The planted fault ``tests/faults/swap_equation_4.patch`` moves ro2 from the second term of (4) into the first. At the sized point (tt, 5 mA, ``tests/cases/sized_point.tcl``) it changes r_o,buf by a factor of more than 50,000, and the ``[[fault]]`` entry of ``signoff/ldo.toml`` runs ``tool/swelt predict -corners tt``, which must then fail.

Buffer comparison
-----------------

``tool/swelt buffers`` compares the three buffers of the paper at one bias current (Fig. 4 of the paper), at tt, ss_cold and ff_hot, with the sizes that ``tool/swelt size`` writes to ``build/sizing/buffers.tcl``. All three have the input device of ``ldo_buffer`` (pfet_01v8_lvt 20/0.5 in its own well tied to its source) at two unit currents of 1 uA. The source follower adds a current source of two units. The super source follower adds a sink of two units at M1's drain, a source of six units into OUT and the shunt M3, an nfet_01v8 of L = 1 um at four units, whose width the tool takes from the tables as the narrowest of 1 um to 64 um whose gm/ID is within 90% of the best (16/1, gm/ID 20.9 /V at tt). The dual-loop buffer is ``ldo_buffer`` as sized, with FB_DRIVE tied to FB_GATE and its own 1 uA bias. The netlists are written to ``build/buffers/``. Each bench sweeps the input from 0.1 V to VIN - 0.4 V in steps of at most 50 mV and measures the impedance of OUT at 10 Hz with no DC load. A point whose gain from input to output is below 0.5 is marked clipped.

.. list-table:: r_o,buf at an input of 0.7 V (run ``tool/swelt buffers``)
   :header-rows: 1

   * - Corner
     - source follower
     - super source follower
     - dual-loop buffer
   * - tt
     - 28.2 kOhm
     - 679 Ohm
     - 191 Ohm
   * - ss_cold (input 0.684 V)
     - 26.1 kOhm
     - 548 Ohm
     - 197 Ohm
   * - ff_hot (input 0.692 V)
     - 31.9 kOhm
     - 1,038 Ohm
     - 368 Ohm

The follower's r_o,buf at tt agrees with 1 / (gm1 + gds1) from the tables (28.7 kOhm) and, within 0.03%, with an operating point of M1 in ngspice (test follower-hand). The command checks the ordering of Fig. 4 (dual-loop below super source follower below source follower) at every point where all three outputs lie below VIN - 50 mV, and fails where it breaks. Above that, the pass device is off and the dual-loop buffer holds its output at the rail through M4 alone, so its r_o,buf rises to about 1 kOhm, above that of the super source follower. That happens at 1.35 V at tt and at 1.48 V to 1.58 V at ff_hot. The command prints those points and leaves them out of the ordering, and the plot (``build/buffers/ro_buf.png``) shows them. The super source follower is clipped at low inputs (up to 0.20 V at tt and 0.40 V at ff_hot), where the gate of M3 (about 0.58 V) must sit above M1's source and M1 leaves saturation, the weakness at low input voltage that the paper describes in Section II. The whole comparison takes about 20 s on three cores.

Loop model
----------

``tool/swelt loop`` holds the loop gain of ``ldo_core`` (doc/core.rst) with the loop broken at VSENSE: the pair's path through the divider tap and the mirror, with the poles of X1 and of the mirror, the Cc path through the folding pole at X2, the admittance of the amplifier output with Co, the buffer's input and the shelf, the buffer and the gate node from ``swelt::model`` with the gain of the level shift, and the pass device with the divider, the load and the capacitor's ESR and ESL. The small-signal figures come from the tables at the operating point of the bias plan. Between table rows gds is interpolated geometrically, because the fold nodes sit at the knee of the sinks, where a straight line overstated gds by 40%.

The tail's source is found by bisection on its current, with the VGS of ``xtg`` from the tables at the source voltage that its resistor sets, and the tail is its pfet mirror at the tail node's VSD. CP is found by bisection on the balance of the p bias branch, because at ss_cold and 1.62 V its unit sink leaves saturation and carries less than its unit (R49 of doc/design_review.rst; test p-bias-second-simulation). The fold nodes are found with the rest by steps of fixed point; where those fail, as when the common-gate device nears its knee and a step swings across it, the steps are taken again with each fold node found by bisection on its balance. The shelf is a ladder of its resistor's segments, each with half its body capacitance to VSS at either end, into the shelf capacitor. The tap is the two halves of the divider, the upper one bypassed by its capacitor and the lower one loaded by half the gate of one side of the pair, because the tail follows VFB by half. A short ngspice run at each corner measures each passive's segment resistance, its body capacitance and each capacitor. The model takes the gate of the common-gate devices as a quiet node, which the capacitor on CN makes it. p2 is the first frequency at which the impedance at EA falls 3 dB below its value at 1 Hz, as ngspice measures it. With the shelf that is the pole of r_o,ea and the shelf capacitor, which is equation (2) with that capacitor in place of C_i,buf.

.. list-table:: Loop model at code 20 and 1 mOhm (run ``tool/swelt loop`` of ``make loop``, with the sized core and each corner's resistor and capacitor models)
   :header-rows: 1

   * - Corner, load
     - p1
     - p2
     - p3
     - Cc zero
     - folding pole
     - f_u
     - margin
   * - tt, 0 mA
     - 1.32 Hz
     - 244 Hz
     - 48.3 MHz
     - 129 kHz
     - 946 kHz
     - 1.54 kHz
     - 67.5 deg
   * - tt, 5 mA
     - 363 Hz
     - 277 Hz
     - 34.0 MHz
     - 129 kHz
     - 949 kHz
     - 456 kHz
     - 68.8 deg
   * - ss_cold, 5 mA
     - 471 Hz
     - 443 Hz
     - 35.8 MHz
     - 117 kHz
     - 1.03 MHz
     - 474 kHz
     - 69.9 deg
   * - ss_hot, 5 mA
     - 360 Hz
     - 203 Hz
     - 23.2 MHz
     - 107 kHz
     - 670 kHz
     - 381 kHz
     - 63.0 deg
   * - ff_hot, 5 mA
     - 302 Hz
     - 198 Hz
     - 20.4 MHz
     - 148 kHz
     - 731 kHz
     - 363 kHz
     - 63.0 deg
   * - ff_cold, 5 mA
     - 413 Hz
     - 335 Hz
     - 41.8 MHz
     - 162 kHz
     - 1.17 MHz
     - 564 kHz
     - 69.2 deg

The Cc zero stays within 107 kHz to 162 kHz over the corners because the tail follows temperature. Over the loads 0, 0.01, 0.03, 0.1, 0.3, 1, 2 and 5 mA the least margin is 60.8 degrees, at ff_hot and 0 mA.

``tool/swelt loop -compare`` checks the model against ngspice at tt, 5 mA, code 20 and 1 mOhm, and at ss_hot, 0.1 mA, code 20 and 1 mOhm: p2 and p3 within a factor of 1.5 and the margin within 5 degrees of the stability bench. ngspice measures p2 and p3 in a copy of the bench whose probe is replaced by 1e9 H from VOUT to VSENSE and 1 F from VSENSE to ground, so that the loop is closed at DC and open in AC, as the frequencies where the magnitudes at EA and at the pass gate fall 3 dB below their low-frequency values.

.. list-table:: Comparison at code 20 and 1 mOhm (run ``tool/swelt loop -compare`` of ``make loop``, the sized core)
   :header-rows: 1

   * - Point, figure
     - Model
     - ngspice
     - Check
   * - tt, 5 mA, p2
     - 277 Hz
     - 206 Hz
     - ratio 0.745, within 1.5
   * - tt, 5 mA, p3
     - 34.0 MHz
     - 32.5 MHz
     - ratio 0.956, within 1.5
   * - tt, 5 mA, phase margin
     - 68.8 deg
     - 68.9 deg
     - +0.1 deg, within 5
   * - ss_hot, 0.1 mA, p2
     - 186 Hz
     - 143 Hz
     - ratio 0.770, within 1.5
   * - ss_hot, 0.1 mA, p3
     - 28.9 MHz
     - 28.7 MHz
     - ratio 0.992, within 1.5
   * - ss_hot, 0.1 mA, phase margin
     - 82.0 deg
     - 79.6 deg
     - -2.4 deg, within 5

Before the capacitor on CN was added, the gate of the common-gate devices followed the fold nodes above about 1 MHz, and the model, which takes that gate as quiet, was 10.6 degrees optimistic at tt and 5 mA. The model and its benches take each corner's resistor and capacitor models, as the specification's corners and ``signoff run`` do; before R49 of doc/design_review.rst they took the typical ones at every corner. A wider comparison of the sized core at the five corners, loads of 0, 0.1, 1 and 5 mA, codes 0 and 31 and both ESR values (``tool/swelt loop -compare -corners "tt ss_cold ss_hot ff_hot ff_cold" -loads "0 0.1 1 5" -codes "0 31" -esr "1 100"``, 80 points, run for this section) kept p2 within ratios of 0.73 to 1.06 and p3 within 0.74 to 1.01 everywhere, and the margin within 2.5 degrees at 0 mA and 0.1 mA. At 1 mA at every corner the model is 7.3 to 11.8 degrees optimistic, and at 5 mA at ss_cold 7.7 to 15.3 degrees, the most with 100 mOhm of ESR. In the earlier comparison of the cells with the 470 um divider and the pair of 4 x 48/20, the model's pair path lagged the bench's by 8 degrees at 100 kHz and by 17 degrees at 316 kHz, a lag that a scratch run of the bench with Cc taken off VSENSE showed in the path through the mirror, not in Cc's. The case stands as the listed miss loop-model-mid-load of tests/misses.tcl and as todo:loop_model_mid_load. The margins of the bench at those points are 60.0 degrees or more.

.. figure:: bode_0ma.png

   Loop gain at tt, code 20, 1 mOhm and 0 mA, model and stability bench (``make bode``).

.. figure:: bode_5ma.png

   Loop gain at tt, code 20, 1 mOhm and 5 mA. The notch at 5 MHz is the resonance of 1 uF with 1 nH.

Mismatch budget
---------------

``tool/swelt mismatch`` finds the share of each matched group of ``ldo_core`` in the spread of VOUT by runs that vary one group at a time. It copies the three cells into ``build/mismatch/GROUP/`` with ``mult=1e12`` on every kit device outside the group. The kit divides each device's mismatch draw by sqrt(l w mult) and uses mult nowhere else, so those devices keep their DC behaviour and lose their mismatch. A run with every device's mismatch is the whole. Each run is the accuracy bench at tt with the kit's ``tt_mm`` section, one sample for each seed, 20 samples to a run, the same seeds in every group. The command prints, for codes 0 and 31, each group's sigma of VOUT, its share of the sum of the groups' variances, the root sum of squares against the sigma of the whole, and for the pair, the sinks and the mirror a hand calculation, (1 / beta) sqrt(sum over the devices of (gm_i / gm_ea)^2 sigma_VT,i^2), with sigma_VT = A_VT / sqrt(W L) from the kit's matching constants (``models_global.spice``) and gm from an operating point. ``-budget PCT`` fails the command when the whole exceeds PCT. Every kit device of the three cells must fall in exactly one group, capacitors aside, or the command fails. The groups and their results are in doc/core.rst.
