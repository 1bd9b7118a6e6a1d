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
     - M1 is pfet_01v8_lvt of 50/0.35 in its own well tied to its source, at 1 uA. The amplifier floor is at most 0.1 V. The sizing tool is to check the headroom stack before sizing.
     - Row vg_min of the buffer bench at every corner (0.548 V at ss_cold on the schematic, see doc/headroom.rst). Tool headroom test and the ss_cold operating point of ldo_core.
     - bench yes, tool and core not yet
   * - R2
     - ff_hot, VIN 1.98 V, code 0, 0 mA. At L = 0.15 um the pass device leaks 34 nA/um, more than the divider draws, and VOUT climbs at no load.
     - L = 0.22 um from the leakage probe, 1.05 uA at 33,600 um and VSG 50 mV. VG,max of at least VIN - 50 mV.
     - Probe pass_leak in make headroom. Row vg_max, which is missed at ff_hot (see R11). Tool case that rejects L = 0.15 um, and load_regulation at ff_hot.
     - probe and row yes, tool and row not yet
   * - R3
     - ss_cold, VIN 1.62 V, code 31. A pfet_01v8 input pair needs about 1.05 V of VSG, and only codes 0 to 2 can regulate.
     - The amplifier's input pair is pfet_01v8_lvt with its well tied to the tail.
     - Tool headroom case, stability and regulation rows at ss_cold and code 31.
     - not yet
   * - R4
     - Wake at any corner. An LDO enabled straight at code 0 sees a 0.8 V step and charges 1 uF with the saturated pass current, hundreds of mA.
     - VREF ramps from 0 V, and the pass device meets a third condition of 23.4 mA at ss_cold, 0.55 V of gate and 0.42 V of VSD. That condition sets the width, 3.7 times the drive condition.
     - Probe pass_drive in make headroom. The wake rows with the peak current goal.
     - probe yes, wake rows not yet
   * - R5
     - The planted fault on equation (4). Exchanging the two summands leaves the sum unchanged, so the fault is never caught.
     - The patch moves ro2 from the second term into the first, and a tool test requires the two values to differ by more than 2x.
     - The [[fault]] entry and its ratio test.
     - not yet
   * - R6
     - Phase margin on the extracted ldo_core. Tian's probe needs a series source inside the loop, which an extracted cell has no place for.
     - ldo_core and ldo_top get a VSENSE pin. The buffer uses the same idea for its own loops (R14).
     - Stability bench on the extracted ldo_core, and the M4 fault there.
     - not yet
   * - R7
     - tt, 5 mA, with a loop gain of 400. The unity-gain frequency falls on the 5 MHz resonance of 1 uF with 1 nH.
     - The loop model holds the Cc zero, the folding pole, ESR and ESL, and sizes to 55 degrees.
     - Predicted against simulated margin at tt, 5 mA, code 20, and phase_margin at both ESR values.
     - not yet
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
     - Tool test at the budget limit with a case just past it.
     - not yet

Second review
-------------

R11 was found while the buffer was sized. R12 to R16 were found by reading the plan against the specification. R11 and R14 concern built cells and were simulated. The others concern parts that are not built yet and were entered as read, with their rules in the fix column and their parts in signoff/pending.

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
     - None yet. A longer M1 misses VG,min at ss_cold, so the amplifier and the buffer must be sized together. The row stays pending.
     - Row vg_max of the buffer bench and probe m1_vsg.
     - yes, missed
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
     - A diode at the shunt gate sets its resistance, and 2.9 pF at Y makes the second loop slow. The shunt gate is split into two pins, SHUNT_DRIVE and SHUNT_GATE, that the level above joins.
     - Row buffer_loop_margin of at least 45 degrees at every corner and at 0.005, 1 and 5 mA (worst 72.4 degrees at ff_cold and 5 mA on the extracted cells in the CI run of ``signoff run``), and the pass gate undershoot of pass_transient.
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
