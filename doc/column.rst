Column block
============

The column block (cell ``column``, built by ``cells/column.tcl``) holds one column of the CDS readout at a 20 um pitch. It is drawn only from library primitives, placed as subcells, and plain wiring in the top cell. The schematic is ``xschem/column.sch``. The load, sampling switch, line hold, crowbar switch, hold capacitor, buffer, standing current and select (pfet and nfet) sizes of both the schematic and the layout come from the sizing code's output (``build/sizing/sizes.tcl``), so they are not typed in either file.

Each column samples its reset and signal levels onto two hold capacitors and reads them twice through the buffer pair. Each channel reaches its bus through a transmission gate, a pfet (MCR, MCS) driven by CSELB from the column's inverter beside an nfet (MCRN, MCSN) driven by CSEL. The nfet keeps the select passing the bus current when the follower output is low, as for an overexposed pixel whose signal hold node is near 0 V. The first read carries the signal. For the second, the crowbar switch MCB shorts the two hold nodes, so that read carries only the offsets of the buffer pair and the bus loads. The column's output is the first read minus the crowbar read.

Row sequence
------------

One row takes 11 us. The times below are from the rising edge of SEL and are owned by ``sizing/timing.tcl``, which every bench and the sizing code read. The sizing code checks their order and spacing and fails when one misses (sizing note). Every edge takes 0.01 us.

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
   * - first read, first and second column of each bus
     - CSEL
     - 6.45 to 7.25 and 7.3 to 8.1
   * - hold the line at the clamp
     - HOLD at VDD - 1.5 V
     - 6.55 to 11.5 (0.5 of the next row)
   * - park FD low after the read
     - RST high, VDDPIX at 1.0 V
     - RST 6.6 to 6.7, VDDPIX 6.6 to 6.8
   * - short the hold nodes
     - CB high
     - 8.11 to 10.4
   * - crowbar read, in the same order
     - CSEL
     - 8.15 to 8.95 and 9.0 to 9.8
   * - precharge both hold capacitors to the held line
     - SHR and SHS high
     - 10.0 to 11.4 (0.4 of the next row)

The frame flush raises RST of every row from 2 us to 1 us before row 0, with HOLD, SHR and SHS high and no row selected. TX is high from its start to 0.01 us before its end, and VDDPIX is low from 1.5 to 1.2 us before row 0, so each photodiode is first flooded to 1 V through FD and then spills to the barrier for 0.2 us, which leaves the same bias charge in every pixel whatever its history (readout note). The held line keeps a selected follower from carrying FD up (design review D1 and F1), the park keeps a deselected one from doing so (G1), and the precharge makes each sample start from the same level, so the coupling between the hold nodes leaves no memory of the previous row (D3). CB opens inside the precharge, so its turn-off charge lands on the held line and is overwritten.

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
   * - crowbar switch
     - MCB
     - ``meadow::mirror``, crowbar size (nfet 8/0.5 um), ratio {1 1}, reference external (one device), placed upside down
   * - hold capacitors
     - CR, CS
     - ``meadow::caparray``, hold size (16 units of 5.44 um), as the caparray_column case, nets {R HR S HS}, bottom and dummies on VSS
   * - buffer pair
     - MBR1, MBR2, MBS1, MBS2
     - ``meadow::diffpair``, buffer size (pfet 20/1 um, two fingers per device in two rows, AB over BA), source-tied wells (device A is the reset follower)
   * - buffer n-well ring
     - none
     - ``meadow::guardring`` nwell, 5.0 V, 0.23 um, on VDD
   * - standing current
     - MIR, MIS
     - ``meadow::mirror``, standing size (pfet 0.42/16 um), ratio {1 1 1}, reference external, rows 2 (two matched outputs, one in each row)
   * - column select pfets
     - MCR, MCS
     - ``meadow::mirror``, select size (pfet 32/0.5 um) drawn as two fingers of 16/0.5 um, ratio {1 2}, reference external
   * - column select nfets
     - MCRN, MCSN
     - ``meadow::mirror``, select_n size (nfet 2/0.5 um), ratio {1 1}, reference external
   * - inverter
     - MINVP, MINVN
     - ``meadow::mirror`` pfet 0.84/0.5 um and nfet 0.42/0.5 um, ratio {1 1}, reference external
   * - column pair ring
     - none
     - ``meadow::guardring`` ptap, 5.0 V, 0.23 um, on VSS

A mirror with an external reference and a single output finger is one transistor with REF as its gate, so no separate single-device primitive was added. The select pfet is split into two fingers of half its width, which halves the select row's height. LVS adds parallel fingers, so the schematic keeps one device of 32 um.

The stack, from the array end, as drawn:

.. list-table::
   :header-rows: 1

   * - Part
     - y (um)
   * - line load
     - 0 to 18.43
   * - p-tap ring (outer edge)
     - 18.93 to 205.59
   * - switch row (MSHR, MHOLD, MSHS)
     - 19.91 to 25.23
   * - crowbar switch
     - 25.53 to 36.85
   * - hold capacitors
     - 38.49 to 153.17
   * - buffer n-well ring (outer edge)
     - 152.83 to 204.93
   * - buffer wells
     - 155.72 to 202.04
   * - standing current pair
     - 206.19 to 214.47
   * - select row (MCR, MCS)
     - 214.77 to 234.65
   * - select nfets, inside the select row
     - 214.77 to 220.09
   * - MINVN, inside the select row
     - 220.39 to 224.13
   * - MINVP, inside the select row
     - 224.43 to 229.15
   * - VDD bar
     - 235.25 to 235.75

The p-tap ring encloses the sampling switches, the line hold device, the crowbar switch, the hold capacitor array and the buffer pair with its n-well ring. The load, the standing current pair, the select devices and the inverter sit outside it.

The reset and signal channels are mirror images about the centre line for the sampling switches, the hold capacitors, the buffer wells, the standing current pair, the select pfets and the select nfets, and the crowbar switch and the inverter sit on the centre line. The buffer pair is common centroid (AB over BA) rather than a mirror image, and the line hold device sits in the switch row, left of the centre line.

The crowbar switch has a row of its own above the switch row. It is placed upside down, so that its drain and source buses face the capacitor array and its gate bus faces the switches. HR and HS then reach it from the two edges along paths of the same length, 5 um above the switch gates, and CB leaves from the bottom of the cell without crossing them. Putting MCB in the switch row instead would have saved about 11.6 um of height, but its drain bus lies on the COL track there, and HR would have to pass over MHOLD's gate.

The four buffer wells (5.64 to 14.36 um) are centred on the centre line inside one n-well ring on VDD, so every well sits inside an n-well guard ring. The ring's inner box runs from 2.1 to 17.9 um, which leaves 3.54 um to the wells at the sides and 2.0 um at the bottom and top (nwell.8 asks 2 um). Its bottom and top sides run between the wells and the buffer's buses, so the ring added about 1.4 um of height. Its tap keeps 0.81 um from the p-tap ring's left side, 1.31 um from its right side and 0.76 um from its top side (diff/tap.20 asks 0.76 um).

The select row holds both devices of each transmission gate on one baseline. The select nfets stand 0.3 um apart about the centre line (7.45 to 9.85 um and 10.15 to 12.55 um), and the select pfets (3.37 to 7.02 um and 12.98 to 16.63 um) are placed so that each keeps its n-tap 0.76 um from the nfet's p-tap. The source and drain buses of each nfet then lie on the pfet's buses and continue them. The pfets are 19.88 um tall and the nfets 5.32 um, so the inverter is stacked above the nfets on the centre line, MINVN and then MINVP, in height that the row needs anyway. Placing the inverter there, rather than in a row of its own by the ring, saved 5.0 um of height.

The standing pair, the select pfets and MINVP all sit in VDD wells. These are joined into one well (MINVP's reaches across to both select wells), so the rows stack 0.3 um apart instead of the 2 um that separate wells need. The standing well still runs out to both cell edges, where it merges with the neighbouring column's.

Routing
-------

- COL rises on metal 3 at the centre line from the bottom edge to the load drains and the switch drains. The hold device's OUT1 bus lies on the metal 2 COL track between the switches, so its mirror terminal S is the schematic drain on VDD. The device is symmetric and LVS accepts the swap.
- HR and HS run on metal 2 along both edges (0.75 and 19.25 um) from the switches to the array's top-plate buses. A metal 2 line on VSS runs beside each, 0.2 um clear, along the cell edge (0 to 0.4 um and 19.6 to 20.0 um) from the p-tap ring's bottom side to 1 um above the capacitor array's HR and HS ports. The right one meets the buffer drains, and the left one takes the ring's left side through a metal 1 tab at each end. Two columns side by side merge their shields into one line between the HS line of one and the HR line of the other, so that no hold node sees its neighbour's, and every hold node sees VSS at the same distance whether a column or the top cell's wiring lies beyond the edge. From the same lines, 8.2 um of metal 2 on each side reaches MCB's drain (HR) and source (HS) buses. Both run on metal 3 over the buffer to its gate buses, at 6.0 and 14.0 um, 0.36 um inside the wells' outer edges where the gate buses start.
- FR and FS rise on metal 3 over the buffer, at 7.0 and 13.0 um, from its lower source buses to the standing current drains and the select sources, which the select nfets share.
- CSEL joins the gate buses of the select nfets, MINVN and MINVP through a metal 2 strap at 8.15 um, left of the inverter. CSELB joins the two inverter outputs through a metal 2 strap at 11.85 um, right of the inverter, which goes on up to the select pfets' gate line across the top of the select row.
- VSS is the p-tap ring, joined on metal 1 to the load, the switch taps and the capacitor plate's tab. A metal 3 riser on the centre line takes VSS from the ring's top side to a metal 1 bridge between the select nfets' inner tap columns and on to MINVN's source bus, where a strap takes MINVN's tap. MCB's tap ring takes two straps, one up each side (8.945 and 11.055 um), which go on to the tab, so that the centre line stays clear of MCB's gate contact. The buffer drains leave on metal 2 over the n-well ring and drop to the p-tap ring's right side.
- VDD is a metal 1 bar along the top edge with straps down to every n-tap ring and to MINVP's source. Two metal 4 straps, 0.9 um wide, run from the bar down both edges to the switch row, 0.4 um clear of the capacitor array's metal 4. The left one feeds the hold device, and the right one mirrors it so that VDD couples equally into HR and HS. The n-well ring's sides lie under both straps, and one via stack at each of its top corners takes VDD.

Sign-off's extraction of this layout (``signoff sim signoff/meadow.toml column --corner tt`` on 2026-12-24, which extracts the column as sign-off does) gives these wiring couplings of the hold nodes.

.. list-table::
   :header-rows: 1

   * - Net
     - HR (fF)
     - HS (fF)
   * - VSS
     - 61.25
     - 58.19
   * - own follower output (FR to HR, FS to HS)
     - 5.74
     - 5.69
   * - other follower output (FS to HR, FR to HS)
     - 0.61
     - 0.73
   * - VDD
     - 1.75
     - 1.71
   * - COL
     - 0.57
     - 0.57
   * - CB
     - 0.31
     - 0.29
   * - NBIAS
     - 0.10
     - 0.12
   * - own sampling switch gate (SHR, SHS)
     - 0.09
     - 0.09

HR and HS couple to each other by 3.26 fF. HOLD, PBIAS, CSEL and the buses reach neither hold node by more than 0.002 fF. CB's 0.01 fF of imbalance moves the hold nodes apart by well under 0.1 mV when CB rises, and MCB shorts them right after and CB falls inside the precharge, so neither edge reaches an output. The follower outputs couple more than before (4.68 and 4.77 fF) because the 20/1 um buffer brings its wells and the risers closer together.

In the extracted meadow_top (``signoff sim signoff/meadow.toml offset`` on 2026-12-24) the HS node of each left column couples to the HR node of the column beside it by 0.024 fF through the merged shields. The top cell adds 0.34 fF of VDD to HR in the right column of each pair and to HS in the left one, from the neighbour's metal 4 VDD strap, so those nodes differ by 0.34 fF of a 1 pF hold capacitor.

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
     - gate strap left of the inverter, 8.0 to 8.3 um from the left edge, from the select nfets' gate buses up to MINVP's gate bus
   * - HOLD
     - metal 2
     - right end of the hold device's gate bus
   * - CB
     - metal 2
     - right end of the crowbar switch's gate bus, 10.9 to 11.2 um from the left edge, at the bottom of the upside-down cell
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

With the sized devices, sign-off gives ``column.area_um2`` = 4786.9 um2 and the drawn layers span 20.000 x 235.750 um (``signoff run signoff/meadow.toml --only drc,lvs,pex,lef,rebuilt``). Magic grows thick-oxide (HVI) and p implant around the ring's right side on GDS write, which reach 0.305 um past the right edge, so sign-off's bounding box is 20.305 um wide. That is under the 5000 um2 of the stretch row column_area. The capacitor array takes half the height and the buffer with its n-well ring a fifth.

The buffer of 2 x 20/1 um per device is 20.0 um taller than the 2 x 10/2 um one. With the select pfets drawn as single 32 um fingers and the inverter in its own row the column came to 20.000 x 256.770 um (5213.7 um2). Splitting the select pfets saved 16.0 um and stacking the inverter in the select row 5.0 um. With the 10/2 um buffer and no select nfets the column was 20.000 x 236.770 um (4807.6 um2).

Two columns side by side at the 20 um pitch are clean in Magic's full rules (tests/column_layout.test). Neighbouring rings keep 0.5 um between their contacts, the joined VDD wells merge across the cell edge, and the HVI notch at the ring's lower left corner is 0.73 um wide.

Known limits
------------

- The n-well ring encloses the four buffer wells together, not each well. A ring of 0.89 um at 2 um from one 3.36 um wide well is 9.14 um wide, so two side by side take 18.28 um of the 19.04 um inside the p-tap ring, and their taps would then sit closer to the p-tap ring than the 0.76 um of diff/tap.20.
- SHR, SHS, CSEL, HOLD, CB and PBIAS are labelled where their buses end inside the cell. The top level must reach them there on metal 2 or from above.
- Sign-off extracts wiring capacitance only (487 fF), and no wire resistance.
- The select row is 19.88 um tall for the pfets, and the inverter leaves 5.5 um of it unused above MINVP. Drawing the pfets as four fingers of 8 um would trade that for width in the side margins, which we have not tried.
