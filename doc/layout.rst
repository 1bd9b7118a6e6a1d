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
     - on the metal3 buses of ``ldo_pass``; a metal3 strap over the rows takes VIN to the amplifier
   * - VSS
     - on the p-tap ring of ``ldo_pass``, which a metal2 strap under the rows joins to the VSS spine
   * - VSENSE
     - on metal4 over the VOUT bus at the top of the pass array, so that the level above joins it to VOUT with one via3 there and the drop along the output metal stays out of the loop
   * - VREF, EN, IBIAS
     - at the top of their spines, on metal3

Figures
-------

The core's bounding box is 376.1 um x 264.5 um, 99,458 um2 (``make layouts``, read from the GDS in KLayout), against the stretch row area of 100,000 um2 for the whole regulator, which it is judged against until ``ldo_top`` exists. The caps take metal4 and metal5 over the rows, so the area is that of the rows, the resistors, the buffer and the pass device.
