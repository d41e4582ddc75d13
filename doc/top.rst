Top level
=========

The top cell ``meadow_top`` (built by ``cells/meadow_top.tcl``, schematic ``xschem/meadow_top.sch``) joins the 4x4 pixel array, four column blocks, the bias of the line and bus loads with the NBIAS filter, and a metal 5 light shield over the periphery. It is 102.79 x 612.36 um. Every device is drawn by the library's primitives, and every size comes from the sizing code's output, so the schematic and the layout type none.

Floorplan
---------

The array sits at the origin. Its p-tap and n-well rings stand 3 um further from the pixels at the left and right than at the bottom and top, and a metal 3 line left of column 0, where a neighbouring pixel's column line would lie, is joined to COL[0] on metal 2 below the array. Each photodiode couples to the column line on its left (0.071 fF), and each follower gate and photodiode to the nearest VSS ring, and the dark output follows these couplings, so the edge line and the wider sides give the four columns the same surroundings (offset note). Columns 0 and 2 are placed below it, mirrored top to bottom so that their COL edge faces the array, and columns 1 and 3 above it, upright. Each pair abuts at the 20 um pitch, and each column is placed so that its COL port lies straight under or over the array's COL[i], 3.2 um away, joined on metal 3. The gap carries the four switch control lines. The bus loads sit beyond the output end of each pair, one load for each bus line.

The bias block stands right of the lower pair, past a routing channel. From the top it holds the two NBIAS gate capacitors side by side (103 um tall, beside the array and column 2), the 24 filter elements, the NBIAS reference and the IBUS reference. It reaches down to -183.9 um, above the lower pair's PBIAS bridge (-195.3 to -195.0 um), its VDD bar and the bus-load gates, which all run right under it to the trunks. The script stops with a message when the block reaches within 1 um of that bridge. With the capacitors in two rows the block was 325 um tall, which crossed all three once the column had shrunk.

.. list-table::
   :header-rows: 1

   * - Part
     - Schematic devices
     - Primitive and size
   * - line load reference
     - MNREF
     - ``meadow::mirror``, one diode-connected nfet, load reference_w/l (0.525/8 um), takes IBIAS
   * - NBIAS filter
     - MR[23:0], MC[1:0]
     - 24 single-device mirrors, nfet 0.42/20 um with the gate at VDD, in series from IBIAS to NBIAS, and two nfet gate capacitors of 100/20 um in one row with the channel at VSS
   * - bus and standing current reference
     - MPREF
     - one diode-connected pfet, bus_load reference_w/l (4.2/16 um), takes IBUS
   * - bus loads
     - MBUS_OUTR_B[9:0] and the three others
     - ``meadow::mirror``, ten pfet fingers of bus_load w/l (0.42/16 um) in ten rows per bus line, gate on IBUS

Routing
-------

- SHR, SHS, HOLD and CB leave each column on metal 3 and run along the gaps between the array and the columns on metal 2, 0.6 um apart. The lower and upper lines meet on metal 3 in the routing channel, and the lower lines carry the pins to the left edge. The upper lines run on to the left edge too, so that every photodiode of the top row has the same lines above it. CB rises in the channel 2.6 um in, past the NBIAS riser, because column 3's SHS riser comes down next to the fourth place at 1.95 um.
- NBIAS joins each abutting pair with metal 2 bridges. The lower pair's line rises in the channel and the upper pair's runs to a metal 3 riser on the capacitor gates and the last filter element.
- IBUS is a metal 3 trunk along the right edge that joins the PBIAS bridges of both pairs, the bus-load gates at both ends and MPREF. Each bridge crosses the far column's standing-source joint (0.52 to 0.82 um into the column) on metal 3.
- VDD is a metal 3 trunk beside it that joins both pairs' VDD bars, the filter gates and MPREF, and reaches the array's n-well ring on metal 4 over the bias block.
- VSS joins the array's p-tap ring, the bias taps, the capacitors' channels and ring and the column rings, and ties the pairs ring to ring across each abutment at a third and two thirds of the height of the column's p-tap ring, which the script reads from the ring's own parameters.
- OUTR and OUTS of each pair run on metal 2 just beyond the column ends, and the outer columns' output risers carry the bus pins through the loads to the bottom and top edges.

The script reads a few offsets from inside the column (where its NBIAS and PBIAS buses start and its CSEL gate line), so a change to the column must be signed off again at the top level, where DRC and LVS will catch it.

Light shield
------------

One ``meadow::shield`` cell on metal 5 covers the whole cell, tied to VSS, with one opening over the array that ends at the outer edge of the array's n-well ring (-5.32 to 45.32 um across and -2.32 to 42.32 um up). No pin needs an opening, since every pin lies at the cell's edge on a lower metal. Nothing else is routed on metal 5. The shield reaches VSS through three stacks from metal 1 to metal 5.

Ports
-----

Every port is labelled on metal at the edge of the top cell, in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 5 V for the columns and the bias
   * - VDDPIX
     - supply
     - pixel supply, pulsed to 1 V at the start of each reset and at the park
   * - VSS
     - ground
     - ground, substrate taps and the light shield
   * - IBIAS
     - input
     - line load reference, 1 uA into MNREF
   * - IBUS
     - input
     - bus load and standing current reference, 6 uA out of MPREF
   * - SEL[0..3], RST[0..3], TX[0..3]
     - input
     - row controls (TX high at VTXH)
   * - SHR, SHS, HOLD
     - input
     - sampling controls and line hold, shared by the four columns
   * - CB
     - input
     - crowbar switch, 0 or 5 V, shared by the four columns
   * - CSEL[0..3]
     - input
     - column select
   * - OUTR_B, OUTS_B
     - output
     - bottom bus, columns 0 and 2
   * - OUTR_T, OUTS_T
     - output
     - top bus, columns 1 and 3

Views
-----

The LEF is written by Magic from the built layout (``cells/lef.tcl``, ``make lef``), with every shape but the pins as obstruction. The committed copy ``lef/meadow_top.lef`` is judged by sign-off's lef check and compared with the one just built by its rebuilt check. The xschem symbol ``xschem/meadow_top.sym`` carries the ports in the same order.

Sign-off
--------

``signoff run signoff/meadow.toml --only drc,lvs,pex,lef,rebuilt`` on 2026-12-24 passed meadow_top in drc, lvs (260 devices and 29 ports), pex (4368 fF of wiring), lef (29 pins, 102.79 by 612.36 um) and rebuilt, with ``meadow_top.area_um2`` = 62944 um2. The benches ran on this layout in the sign-off run of the same day. The tests of the script (``tests/meadow_top.test``) check the extracted port order against the schematic, that every port lies at the cell's edge and none on metal 5, that CB follows HOLD on metal 2 at the left edge, and that a missing column cell, one without its OUTS or CB port, or a bias block that reaches the lower PBIAS bridge stops the build with a message naming it.
