Column block
============

The column block (cell ``column``, built by ``cells/column.tcl``) holds one column of the CDS readout at a 20 um pitch. It is drawn only from library primitives, placed as subcells, and plain wiring in the top cell. The schematic is ``xschem/column.sch``. The load, sampling switch, hold capacitor, buffer and select sizes of both the schematic and the layout come from the sizing code's output (``build/sizing/sizes.tcl``), so they are not typed in either file.

Floorplan
---------

The parts are stacked along the column, from the array side (COL at the bottom edge) to the output side. The blocks below the array are therefore placed mirrored top to bottom.

.. list-table::
   :header-rows: 1

   * - Part
     - Schematic devices
     - Primitive
   * - line load
     - MLOAD1 to MLOAD8
     - ``meadow::mirror``, load size (nfet 0.42/8 um), ratio {1 8}, reference external, rows 4, no dummies
   * - sampling switches
     - MSHR, MSHS
     - ``meadow::mirror``, sample size (nfet 2/0.5 um), ratio {1 1}, reference external (one device each)
   * - hold capacitors
     - CR, CS
     - ``meadow::caparray``, hold size (16 units of 5.44 um), as the caparray_column case, nets {R HR S HS}, bottom and dummies on VSS
   * - buffer pair
     - MBR1, MBR2, MBS1, MBS2
     - ``meadow::diffpair``, buffer size (pfet 100/5 um, two fingers per device in two rows), source-tied wells (device A is the reset follower)
   * - standing current
     - MIR, MIS
     - ``meadow::mirror`` pfet 0.42/8 um, ratio {1 1 1}, reference external (two matched outputs)
   * - column select
     - MCR, MCS
     - ``meadow::mirror``, select size (pfet 32/0.5 um), ratio {1 1}, reference external
   * - inverter
     - MINVP, MINVN
     - ``meadow::mirror`` pfet 0.84/0.5 um and nfet 0.42/0.5 um, ratio {1 1}, reference external
   * - column pair ring
     - none
     - ``meadow::guardring`` ptap, 5.0 V, 0.23 um, on VSS

A mirror with an external reference and a single output finger is one transistor with REF as its gate, so no separate single-device primitive was added.

The p-tap ring encloses the sampling switches, the hold capacitor array and the buffer pair of both channels. The load, the standing current pair, the select switches and the inverter sit outside it. The reset and signal channels are mirror images about the centre line for the switches, the hold capacitors, the standing current pair and the select switches. The buffer pair is common centroid (ABBA over BAAB) rather than a mirror image, and the one shared inverter sits beside the left edge.

Routing
-------

- COL rises on metal 3 at the centre line from the bottom edge to the load drains and the switch drains.
- HR and HS run on metal 2 under the capacitor array from the switches to the array's top-plate buses, and on metal 3 over the buffer to its gate buses.
- FR and FS rise on metal 3 over the buffer from its lower source buses to the standing current drains and the select sources.
- VSS is the ring, joined on metal 1 to the load, the switch taps, the capacitor plate tab, the buffer drains and MINVN.
- VDD is a metal 1 bar along the top edge with straps down to every n-tap ring.

Ports
-----

The ports are labelled in the top cell in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - COL
     - metal 3
     - bottom edge, centre line
   * - NBIAS
     - metal 2
     - right end of the load gate bus
   * - PBIAS
     - metal 2
     - right end of the standing current gate bus
   * - SHR, SHS
     - metal 2
     - inner ends of the switch gate buses
   * - CSEL
     - metal 2
     - inverter gate strap
   * - VDD
     - metal 1
     - top bar, left end
   * - VSS
     - metal 1
     - ring, lower left corner
   * - OUTR, OUTS
     - metal 3
     - top edge, 5 um and 15 um from the left

Size
----

With the sized devices sign-off gives ``column.area_um2`` = 8141 um2 (run of 2026-12-22). Magic grows thick-oxide (HVI) and p implant around the ring's right side on GDS write, which reach 0.305 um past the right edge, so sign-off's bounding box is 20.305 um wide. That is above the 5000 um2 of the stretch row column_area. The buffer pair and the capacitor array take most of the height. With the first buffer of 80/5 um fingers the drawn layers spanned 20.000 x 332.960 um.

Two columns side by side at the 20 um pitch are clean in Magic's full rules (tests/column_layout.test). The same pair was run once through the KLayout deck outside CI with no violation, and CI does not repeat that run. Neighbouring rings keep 0.5 um between their contacts, the standing current wells merge across the cell edge, and the HVI notch at the ring's lower left corner is 0.73 um wide.

Known limits
------------

- The buffer wells have no n-well guard rings. A VDD ring round a 5 V well must keep 2.0 um from it and is at least 0.84 um wide, so rings round the pair add at least 5.7 um to its 19.32 um, and rings between the two wells of a row add 2.8 um more. Neither fits the 20 um pitch.
- The ring's right side keeps exactly the 0.76 um from the buffer's n-taps (diff/tap.20) with 0.02 um to spare, so the buffer pair cannot grow in x.
- SHR, SHS, CSEL and PBIAS are labelled where their buses end inside the cell. The top level must reach them there on metal 2 or from above.
- Sign-off extracts wiring capacitance only (700 fF), and no wire resistance.
