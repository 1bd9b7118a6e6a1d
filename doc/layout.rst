Layout
======

Each cell is drawn by a Magic Tcl script in ``layout/`` that places devices from the kit's own generators and wires them. ``make layouts`` runs the three scripts and writes ``build/gds/``; nothing of it is committed. ``ldo_buffer`` and ``ldo_pass`` are drawn first, and ``ldo_core`` reads their GDS and places them as cells of their own.

The scripts share the drawing procedures of ``layout/lib.tcl``.

.. list-table:: Procedures of layout/lib.tcl
   :header-rows: 1

   * - Procedure
     - Draws
   * - ``rect``, ``mirrored``, ``centred``, ``via``
     - a rectangle, a pair mirrored about y = 0, a centred box, one via with its landing pads (mcon, via1 to via4)
   * - ``generate``, ``fet_cell``
     - a cell from the kit's generator, and a transistor cell with its gate contacts on one side, with its geometry
   * - ``ring``
     - a guard ring, p-tap for VSS and n-tap in an n-well for any other net
   * - ``row``, ``split_gate``
     - one row of devices beside a channel, each group of them in its own ring, with one or two gate nets in one diffusion and dummies tied to their end strip
   * - ``chain``, ``bank``
     - a resistor chain with both ends on one side, and a bank of segments with any nets at their heads and dummies tied to their ring
   * - ``track_lines``, ``wire_drops``, ``draw_tracks``
     - the metal2 tracks of a channel, the metal1 drops into them and the ends of the tracks at their spines
   * - ``check_drops``
     - stops the script where two drops of different nets would meet

Moving the procedures of the two older scripts into the library left their GDS unchanged (an XOR of both cells in KLayout, before and after, found no difference on any layer).

ldo_core
--------

.. image:: ldo_core_layout.png

The picture is a copy of ``build/pictures/ldo_core.png``, which ``make pictures`` renders from the GDS in KLayout with the kit's layer colours.

The core is a stack of channels, each a set of metal2 tracks between a row of devices above and one below. Every source, drain and gate stub drops on metal1 straight into its track. From the top: the input pair, the fold sinks and their bias devices in two channels, the mirror with its cascodes, the tail and the biases of the pfet side, and the common-gate devices with the enable and sleep switches and the resistors of the tail and of the cascode bias. The mirror sits beside the common-gate devices, so that EA, the node whose capacitance decides the margin at the high loads (R41 of doc/design_review.rst), takes its tracks only in the lowest channels. ``ldo_buffer`` stands right of the last channel, the shelf resistor and the divider below it, and ``ldo_pass`` right of the whole stack. Nets that leave a channel run on one metal3 spine each, left of the rows.

The lower row of each channel is placed 2 um or more right of the upper one. The script tries that offset on a scratch cell in steps of 0.25 um until no drop of one row would run into a drop of the other, and ``check_drops`` stops it where two drops of different nets meet. Both checks were added after the first extraction found X1, X2, VFB and VREF shorted by drops of the two rows of the pair and of the sinks, which stood over each other.

.. list-table:: Matched groups
   :header-rows: 1

   * - Group
     - Drawing
   * - input pair, 4 x 37/20 a side
     - cross-coupled over two rows, A A B B B B A A over B B A A A A B B, 18.5 um fingers with a dummy at each end of both rows, in an n-well ring tied to T
   * - fold sinks, 6 units of 20/20 a side
     - four rows of A B A, B A B, B A B and A B A, each unit two fingers of 10 um with a shared drain, a dummy at each end of every row; the three bias units of 20/20 sit at the row ends
   * - mirror, 4 x 20/20 a side
     - one row of A A B B B B A A, each side's drain strips shared by two fingers, with a dummy at each end
   * - divider, 2 x 438 um a half
     - each 438 um segment folded in two of 219 um, interleaved as U U L L L L U U with a dummy segment at each end tied to the ring
   * - Cc, 8 x cap_mim_m3_2 30 x 30 um
     - two columns of four, bottom plate on X2, the low-impedance fold node, and top plate on VSENSE

Every group of NMOS devices sits in a closed p-tap ring and every group of PMOS devices in a closed n-tap ring with its n-well. The ``ldo_pass`` array has its own p-tap ring, and each resistor lies in the p-tap ring that the kit's generator draws. The rings are tied where a strip of their own net crosses them.

The capacitors are columns of four cap_mim_m3_2 on metal4 and metal5 over the rows: one column on CN, two of Cc and four of the shelf. Each column joins its top plates and its bottom plates on metal5. The top plates rise to metal4 lanes above the rows and the bottom plates drop to a band of lanes under the columns, and each lane runs to its spine. The divider's capacitor and Co lie under the band and rise to it. The pass gate runs from the buffer's output along the GATE spine into a 3 um lane of metal4 that ends on the gate spine of ``ldo_pass``.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Where
   * - VIN, VOUT
     - across the ends of two metal4 straps at the bottom edge of the cell, 40.5 um wide, which join the metal3 buses of ``ldo_pass`` through a band of via3 3.5 um high at the foot of each bus; a metal3 strap over the rows takes VIN to the amplifier
   * - VSS
     - on the p-tap ring of ``ldo_pass``, which a metal2 strap under the rows joins to the VSS spine
   * - VSENSE
     - on metal4 over the VOUT bus at the top of the pass array, so that the level above joins it to VOUT with one via3 there and the drop along the output metal stays out of the loop
   * - VREF, EN, IBIAS
     - at the top of their spines, on metal3

Guard rings
-----------

``layout/rings.py`` (``make rings``, run with ``$PYTHON_EXE``) reads the GDS of each cell, flattened in KLayout, and proves that every MOS device lies inside a closed ring of its kind. A device is a diffusion island under at least one gate, so a multi-finger device or a row of devices that share one diffusion counts once. It is NMOS outside the n-well and PMOS inside it. A ring is a merged polygon of tap, a substrate tie outside the n-well and an n-well tie inside it, and it is closed when the polygon has a hole. A device belongs to the innermost closed ring of its kind whose hole holds the whole island. The check fails on a tap polygon with no hole (a ring with a gap), on a closed ring with no licon, on a device outside every closed ring of its kind, and on a diffusion or tap that crosses the edge of an n-well. Every tap of the three cells is a ring.

.. list-table:: Rings found by ``make rings`` on the three cells
   :header-rows: 1

   * - Cell
     - Rings
     - Devices
   * - ``ldo_pass``
     - 2: one n-well ring with a hole for each of the four pfet devices of ``ldo_pass_pfet``, and the p-tap ring around the array
     - 4, all in the n-well ring
   * - ``ldo_buffer``
     - 6: two substrate rings and two n-well rings of the rows, and the rings of its two resistor chains
     - 16, in groups of 6, 2, 7 and 1
   * - ``ldo_core``
     - 21: the 8 of ``ldo_buffer`` and ``ldo_pass``, 5 substrate rings of the rows (the four rows of the fold sinks, and the n common-gate devices with their bias and the switches), 4 n-well rings (the two rows of the pair, the mirror with its cascodes, and the tail, the p biases and the switches), and the rings of 4 resistors of the core
     - 45, of which 25 are the core's own

The tests of tests/rings.test draw their cases in ``tests/cases/ring_cases.py``: a closed ring and one of bars that only touch pass, and a bar 1 nm short, no ring, a ring without contact, a device across its ring, a PMOS in a substrate ring only, a missing, a garbled and a truncated GDS fail. A device in two rings belongs to the inner one whichever is drawn first. The planted fault ``tests/faults/ring_gap.patch`` erases 1 um of the tap of the substrate ring around the n cascodes of ``ldo_core``, and its ``[[fault]]`` entry requires ``make rings`` to fail with "is not a closed ring".

Current density
---------------

``layout/density.py`` (``make density``) holds the source and drain metal of the pass device to the kit's electromigration limits, in ``ldo_pass`` up to its metal3 buses and in ``ldo_core`` up to its VIN and VOUT pins. For each pin it takes the net's metal1 to metal5 and its vias within the device's cells and the pin, grown by 2 um, and divides every rectangle of that metal into cells of at most 1 um, joined by the sheet resistance of the layer and each cut by the kit's resistance per cut. The current enters at the contacts of the device's diffusion: each gate passes its share of the load by width into the diffusion strip on its side that belongs to the net, spread evenly over that strip's contacts. It leaves at the pin shapes under the pin's label, or, where a cell draws only the label (``ldo_pass``), across the whole shape under it. The network is solved by conjugate gradients to a residual of 1e-10 within 40,000 iterations, and the current that reaches the pin must equal the current put in within one part in a million, or the check fails. Each edge of a mesh cell then carries a current per um of its length, and each cut its own current. The width printed with a segment is the length of that edge, which is the whole width of a strap narrower than 1 um.

The limits are those of the kit's technology LEF (SkyWater SKY130 PDK, technology LEF of the sky130_fd_sc_hd library, nominal corner, the LAYER sections of met1 to met5, mcon and via to via4, keys DCCURRENTDENSITY AVERAGE and ACCURRENTDENSITY RMS), which gives them at a junction of 90 C. The check takes them to 125 C by Black's equation at equal lifetime with a current exponent of 2 and an activation energy of 0.9 eV, a factor of 0.282, so the limits at 125 C are the project's derating and not figures of the kit. The full load of 5 mA is held to the derated average limit. The wake condition of the sizing, 23.83 mA (doc/headroom.rst), is held to the derated rms limit of each metal and, since the kit gives cuts no rms figure, to the derated average limit of each cut. It is not the peak of a wake. At no load the loop charges the capacitor in bursts of up to 0.14 A, and of up to 0.54 A when the ramp starts at EN (R39 of doc/design_review.rst). The kit gives no peak limit, so the peak is not judged. Local interconnect and licon have no figure in the kit and are not judged.

.. list-table:: Limits at 125 C (kit's figure at 90 C times 0.282)
   :header-rows: 1

   * - Layer
     - Average
     - rms
   * - met1, met2
     - 0.791 mA/um
     - 1.723 mA/um
   * - met3, met4
     - 1.921 mA/um
     - 4.209 mA/um
   * - met5
     - 2.873 mA/um
     - 6.311 mA/um
   * - mcon, via, via2, via3, via4 (a cut)
     - 0.102, 0.082, 0.136, 0.136, 0.703 mA
     - none in the kit

.. list-table:: Worst segments (``make density``)
   :header-rows: 1

   * - Cell and pin
     - At 5 mA
     - At the wake condition of 23.83 mA
   * - ``ldo_pass`` VOUT
     - met2 stripe at the edge of its via2, 0.0308 mA/um, margin 25.7
     - the same segment, 0.147 mA/um, margin 11.7
   * - ``ldo_pass`` VIN
     - met2 stripe at the edge of its via2, 0.0309 mA/um, margin 25.6
     - the same segment, margin 11.7
   * - ``ldo_core`` VOUT
     - met2 stripe near the foot of the bus, 0.0681 mA/um, margin 11.6
     - via3 at the corner of the band, 0.0429 mA, margin 3.16
   * - ``ldo_core`` VIN
     - met2 stripe near the foot of the bus, 0.0595 mA/um, margin 13.3
     - via3 at the corner of the band, 0.0459 mA, margin 2.96

The figures were compared once with a hand calculation of one strap (test hand-strap of tests/density.test, on ``build/gds/ldo_pass.gds``). An interior drain strip of ``ldo_pass`` carries two fingers' current, 2 x 5 mA / 168 = 59.5 uA, spread evenly over its 200 um, and all of the 10.35 um of it below the via band of the first VOUT stripe flows into that band on the metal1 strap of 0.26 um, 59.5 uA x 10.35 / 200 = 3.08 uA. The check gives 2.90 uA there, a ratio of 0.94, and the test holds the ratio between 0.8 and 1.25. The strap of ``ldo_core`` below its via3 band gives a second figure by hand, 5 mA over 40.5 um or 0.124 mA/um, against 0.132 mA/um of the worst met4 segment in the check, where the current turns out of the band.

The tests of tests/density.test draw their cases in ``tests/cases/density_cases.py``: a strap of 0.2 um at 0.99 and at 1.01 of its limit at 5 mA and at the wake condition, a via1 cut at 0.99 and 1.01 of its limit, a strap whose narrow part lies next to the device or next to the pin, a broken path, a pin without label, a device cell that is not there, a missing, a garbled and a truncated GDS, a sizing file without the wake current or with words for numbers, and a technology LEF without the average limit of met3. The planted fault ``tests/faults/narrow_source_strap.patch`` narrows the VIN strap of ``ldo_core`` to 2 um, and its ``[[fault]]`` entry requires ``make density`` to fail on VIN of ``ldo_core``. Both currents come from the sizing of the pass device, which writes them into ``spec/ldo_pass.tcl``.

Figures
-------

The core's bounding box is 376.1 um x 264.5 um, 99,458 um2 (``make layouts``, read from the GDS in KLayout), against the stretch row area of 100,000 um2 for the whole regulator, which it is judged against until ``ldo_top`` exists. The caps take metal4 and metal5 over the rows, so the area is that of the rows, the resistors, the buffer and the pass device.
