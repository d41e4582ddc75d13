Column block
============

The column block (cell ``column``, built by ``cells/column.tcl``) holds one column of the CDS readout at a 20 um pitch. It is drawn only from library primitives, placed as subcells, and plain wiring in the top cell. The schematic is ``xschem/column.sch``. The load, sampling switch, line hold, crowbar switch, hold capacitor, buffer, standing current and select sizes of both the schematic and the layout come from the sizing code's output (``build/sizing/sizes.tcl``), so they are not typed in either file.

Each column samples its reset and signal levels onto two hold capacitors and reads them twice through the buffer pair. The first read carries the signal. For the second, the crowbar switch MCB shorts the two hold nodes, so that read carries only the offsets of the buffer pair and the bus loads. The column's output is the first read minus the crowbar read.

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
     - ``meadow::mirror``, crowbar size (nfet 2/0.5 um), ratio {1 1}, reference external (one device), placed upside down
   * - hold capacitors
     - CR, CS
     - ``meadow::caparray``, hold size (16 units of 5.44 um), as the caparray_column case, nets {R HR S HS}, bottom and dummies on VSS
   * - buffer pair
     - MBR1, MBR2, MBS1, MBS2
     - ``meadow::diffpair``, buffer size (pfet 10/2 um, two fingers per device in two rows, AB over BA), source-tied wells (device A is the reset follower)
   * - buffer n-well ring
     - none
     - ``meadow::guardring`` nwell, 5.0 V, 0.23 um, on VDD
   * - standing current
     - MIR, MIS
     - ``meadow::mirror``, standing size (pfet 0.42/16 um), ratio {1 1 1}, reference external, rows 2 (two matched outputs, one in each row)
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

The stack, from the array end, as drawn:

.. list-table::
   :header-rows: 1

   * - Part
     - y (um)
   * - line load
     - 0 to 18.43
   * - p-tap ring (outer edge)
     - 18.93 to 179.59
   * - switch row (MSHR, MHOLD, MSHS)
     - 19.91 to 25.23
   * - crowbar switch
     - 25.53 to 30.85
   * - hold capacitors
     - 31.85 to 146.53
   * - buffer n-well ring (outer edge)
     - 146.83 to 178.93
   * - buffer wells
     - 149.72 to 176.04
   * - inverter
     - 180.19 to 184.91
   * - standing current pair
     - 185.21 to 193.49
   * - select switches
     - 193.79 to 229.67
   * - VDD bar
     - 230.27 to 230.77

The p-tap ring encloses the sampling switches, the line hold device, the crowbar switch, the hold capacitor array and the buffer pair with its n-well ring. The load, the standing current pair, the select switches and the inverter sit outside it.

The reset and signal channels are mirror images about the centre line for the sampling switches, the hold capacitors, the buffer wells, the standing current pair and the select switches, and the crowbar switch sits on the centre line. The buffer pair is common centroid (AB over BA) rather than a mirror image, the one shared inverter sits beside the left edge, and the line hold device sits in the switch row, left of the centre line.

The crowbar switch has a row of its own above the switch row. It is placed upside down, so that its drain and source buses face the capacitor array and its gate bus faces the switches. HR and HS then reach it from the two edges along paths of the same length, 5 um above the switch gates, and CB leaves from the bottom of the cell without crossing them. Putting MCB in the switch row instead would have saved 5.6 um of height, but its drain bus lies on the COL track there, and HR would have to pass over MHOLD's gate.

The four buffer wells (4.64 to 15.36 um) are centred on the centre line inside one n-well ring on VDD, so every well sits inside an n-well guard ring. The ring's inner box runs from 2.1 to 17.9 um, which leaves 2.54 um to the wells at the sides and 2.0 um at the bottom and top (nwell.8 asks 2 um). Its bottom and top sides run between the wells and the buffer's buses, so the ring added about 1.4 um of height. Its tap keeps 0.81 um from the p-tap ring's left side, 1.31 um from its right side and 0.76 um from its top side (diff/tap.20 asks 0.76 um).

MINVP, the standing pair and the select switches all sit in VDD wells. These are joined into one well, so the three rows stack 0.3 um apart instead of the 2 um that separate wells need. The standing well still runs out to both cell edges, where it merges with the neighbouring column's.

Routing
-------

- COL rises on metal 3 at the centre line from the bottom edge to the load drains and the switch drains. The hold device's OUT1 bus lies on the metal 2 COL track between the switches, so its mirror terminal S is the schematic drain on VDD. The device is symmetric and LVS accepts the swap.
- HR and HS run on metal 2 along both edges (0.75 and 19.25 um) from the switches to the array's top-plate buses. From the same lines, 8.2 um of metal 2 on each side reaches MCB's drain (HR) and source (HS) buses. Both run on metal 3 over the buffer to its gate buses, at 5.0 and 15.0 um.
- FR and FS rise on metal 3 over the buffer, at 6.0 and 14.0 um, from its lower source buses to the standing current drains and the select sources.
- VSS is the p-tap ring, joined on metal 1 to the load, the switch taps, MINVN and the capacitor plate's tab. MCB's tap ring takes two straps, one up each side (8.945 and 11.055 um), which go on to the tab, so that the centre line stays clear of MCB's gate contact. The buffer drains leave on metal 2 over the n-well ring and drop to the p-tap ring's right side.
- VDD is a metal 1 bar along the top edge with straps down to every n-tap ring. Two metal 4 straps, 0.9 um wide, run from the bar down both edges to the switch row, 0.4 um clear of the capacitor array's metal 4. The left one feeds the hold device, and the right one mirrors it so that VDD couples equally into HR and HS. The n-well ring's sides lie under both straps, and one via stack at each of its top corners takes VDD.

Sign-off's extraction of this layout (run of 2026-12-23, ``--only drc,lvs,pex,lef,rebuilt``) gives these wiring couplings of the hold nodes.

.. list-table::
   :header-rows: 1

   * - Net
     - HR (fF)
     - HS (fF)
   * - VSS
     - 50.08
     - 48.26
   * - own follower output (FR to HR, FS to HS)
     - 4.68
     - 4.77
   * - other follower output (FS to HR, FR to HS)
     - 0.60
     - 0.75
   * - VDD
     - 1.71
     - 1.69
   * - COL
     - 0.57
     - 0.57
   * - own sampling switch gate (SHR, SHS)
     - 0.12
     - 0.12
   * - CB
     - 0.12
     - 0.08
   * - NBIAS
     - 0.10
     - 0.12
   * - HOLD
     - 0.03
     - none

HR and HS couple to each other by 3.16 fF. CB's 0.04 fF of imbalance moves the hold nodes apart by about 0.2 mV when CB rises, but MCB shorts them right after and CB falls inside the precharge, so neither edge reaches an output.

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

With the sized devices and the crowbar switch, sign-off gives ``column.area_um2`` = 4685.8 um2 and the drawn layers span 20.000 x 230.770 um (run of 2026-12-23). Magic grows thick-oxide (HVI) and p implant around the ring's right side on GDS write, which reach 0.305 um past the right edge, so sign-off's bounding box is 20.305 um wide. That is under the 5000 um2 of the stretch row column_area. The capacitor array takes half the height and the select switches, at 35.88 um, a sixth. With the buffer of 2 x 100/5 um per device and no crowbar switch the column was 20.000 x 404.880 um.

Two columns side by side at the 20 um pitch are clean in Magic's full rules (tests/column_layout.test). Neighbouring rings keep 0.5 um between their contacts, the joined VDD wells merge across the cell edge, and the HVI notch at the ring's lower left corner is 0.73 um wide.

Known limits
------------

- The n-well ring encloses the four buffer wells together, not each well. A ring of 0.89 um at 2 um from one 4.36 um wide well is 10.14 um wide, so two side by side need more than the 19.04 um inside the p-tap ring.
- SHR, SHS, CSEL, HOLD, CB and PBIAS are labelled where their buses end inside the cell. The top level must reach them there on metal 2 or from above.
- Sign-off extracts wiring capacitance only (448 fF), and no wire resistance.
