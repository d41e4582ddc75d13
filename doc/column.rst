Column block
============

The column block (cell ``column``, built by ``cells/column.tcl``) holds one column of the CDS readout at a 20 um pitch. It is drawn only from library primitives, placed as subcells, and plain wiring in the top cell. The schematic is ``xschem/column.sch``. The load, sampling switch, line hold, hold capacitor, buffer and select sizes of both the schematic and the layout come from the sizing code's output (``build/sizing/sizes.tcl``), so they are not typed in either file.

Row sequence
------------

One row takes 10 us. The times below are from the rising edge of SEL and are owned by ``sizing/timing.tcl``, which every bench and the sizing code read. The sizing code checks their order and spacing and fails when one misses (sizing note).

.. list-table::
   :header-rows: 1

   * - Step
     - Signal
     - Window (us)
   * - select the row
     - SEL high
     - 0.0 to 10.0
   * - flush FD low inside the reset
     - VDDPIX at 1.0 V
     - 0.2 to 0.35
   * - reset
     - RST high
     - 0.2 to 1.0
   * - release the line
     - HOLD falls
     - 0.5
   * - sample the reset level
     - SHR high
     - 1.1 to 3.1
   * - catch an overexposed line
     - HOLD at VDD - 2.3 V
     - 1.1 to 3.15
   * - transfer
     - TX at VTXH (2.55 V)
     - 3.2 to 4.2
   * - sample the signal level
     - SHS high
     - 4.4 to 6.4
   * - hold the line at the clamp
     - HOLD at VDD - 1.5 V
     - 6.55 to 10.5 (0.5 of the next row)
   * - park FD low after the read
     - RST high, VDDPIX at 1.0 V
     - RST 6.6 to 6.7, VDDPIX 6.6 to 6.8
   * - read the first and second column of each bus
     - CSEL
     - 6.6 to 7.6 and 7.8 to 8.8
   * - precharge both hold capacitors to the held line
     - SHR and SHS high
     - 9.0 to 10.4

The frame flush raises RST of every row from 2 us to 1 us before row 0, with HOLD, SHR and SHS high and no row selected. TX is high from its start to 0.01 us before its end, and VDDPIX is low from 1.5 to 1.2 us before row 0, so each photodiode is first flooded to 1 V through FD and then spills to the barrier for 0.2 us, which leaves the same bias charge in every pixel whatever its history (readout note). The held line keeps a selected follower from carrying FD up (design review D1 and F1), the park keeps a deselected one from doing so (G1), and the precharge makes each sample start from the same level, so the 1.1 % coupling between the hold nodes leaves no memory of the previous row (D3).

Floorplan
---------

The parts are stacked along the column, from the array side (COL at the bottom edge) to the output side. The blocks below the array are therefore placed mirrored top to bottom.

.. list-table::
   :header-rows: 1

   * - Part
     - Schematic devices
     - Primitive
   * - line load
     - MLOAD1 to MLOAD10
     - ``meadow::mirror``, load size (nfet 0.42/8 um), ratio {1 10} (ten unit fingers, so that one can be left as a tenth), reference external, rows 5, no dummies
   * - sampling switches
     - MSHR, MSHS
     - ``meadow::mirror``, sample size (nfet 2/0.5 um), ratio {1 1}, reference external (one device each)
   * - line hold
     - MHOLD
     - ``meadow::mirror``, clamp size (nfet 2/0.5 um), ratio {1 1}, reference external (one device)
   * - hold capacitors
     - CR, CS
     - ``meadow::caparray``, hold size (16 units of 5.44 um), as the caparray_column case, nets {R HR S HS}, bottom and dummies on VSS
   * - buffer pair
     - MBR1, MBR2, MBS1, MBS2
     - ``meadow::diffpair``, buffer size (pfet 100/5 um, two fingers per device in two rows), source-tied wells (device A is the reset follower)
   * - standing current
     - MIR, MIS
     - ``meadow::mirror``, IBUS reference size (pfet 0.42/16 um), ratio {1 1 1}, reference external, rows 2 (two matched outputs, one in each row)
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

The p-tap ring encloses the sampling switches, the line hold device, the hold capacitor array and the buffer pair of both channels. The load, the standing current pair, the select switches and the inverter sit outside it. The reset and signal channels are mirror images about the centre line for the switches, the hold capacitors, the standing current pair and the select switches. The buffer pair is common centroid (ABBA over BAAB) rather than a mirror image, and the one shared inverter sits beside the left edge. The line hold device sits in the switch row, left of the centre line.

Routing
-------

- COL rises on metal 3 at the centre line from the bottom edge to the load drains and the switch drains. The hold device's OUT1 bus lies on the metal 2 COL track between the switches, so its mirror terminal S is the schematic drain on VDD. The device is symmetric and LVS accepts the swap.
- HR and HS run on metal 2 under the capacitor array from the switches to the array's top-plate buses, and on metal 3 over the buffer to its gate buses.
- FR and FS rise on metal 3 over the buffer from its lower source buses to the standing current drains and the select sources.
- VSS is the ring, joined on metal 1 to the load, the switch taps, the capacitor plate tab, the buffer drains and MINVN.
- VDD is a metal 1 bar along the top edge with straps down to every n-tap ring. Two metal 4 straps, 0.9 um wide, run from the bar down both edges to the switch row, 0.4 um clear of the capacitor array's metal 4. The left one feeds the hold device. The right one mirrors it so that VDD couples equally into HR and HS (5.7 and 5.6 fF in Magic's extraction, against 3.7 and 1.4 fF with the left strap alone).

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
   * - HOLD
     - metal 2
     - right end of the hold device's gate bus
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

With the sized devices, the line hold and ten load fingers, sign-off gives ``column.area_um2`` = 8221 um2 and the drawn layers span 20.000 x 404.880 um (run of 2026-12-23). Magic grows thick-oxide (HVI) and p implant around the ring's right side on GDS write, which reach 0.305 um past the right edge, so sign-off's bounding box is 20.305 um wide. That is above the 5000 um2 of the stretch row column_area. The buffer pair and the capacitor array take most of the height. With the first buffer of 80/5 um fingers the drawn layers spanned 20.000 x 332.960 um.

Two columns side by side at the 20 um pitch are clean in Magic's full rules (tests/column_layout.test). The same pair was run once through the KLayout deck outside CI with no violation, and CI does not repeat that run. Neighbouring rings keep 0.5 um between their contacts, the standing current wells merge across the cell edge, and the HVI notch at the ring's lower left corner is 0.73 um wide.

Known limits
------------

- The buffer wells have no n-well guard rings. A VDD ring round a 5 V well must keep 2.0 um from it and is at least 0.84 um wide, so rings round the pair add at least 5.7 um to its 19.32 um, and rings between the two wells of a row add 2.8 um more. Neither fits the 20 um pitch.
- The ring's right side keeps exactly the 0.76 um from the buffer's n-taps (diff/tap.20) with 0.02 um to spare, so the buffer pair cannot grow in x.
- SHR, SHS, CSEL, HOLD and PBIAS are labelled where their buses end inside the cell. The top level must reach them there on metal 2 or from above.
- Sign-off extracts wiring capacitance only (984 fF), and no wire resistance.
