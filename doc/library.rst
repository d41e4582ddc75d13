Primitive library
=================

The ``meadow`` package is loaded into Magic with ``package require meadow`` after the project's root has been added to ``auto_path``. Every primitive is a proc that draws one new cell from named parameters and returns the cell's name::

    meadow::mirror device nfet_g5v0d10v5 w 0.42 l 8 ratio {1 8} dummies 1 name line_load

Each primitive follows the generator convention of Magic's ``magic::gencell`` (``TYPE_defaults``, ``TYPE_check``, ``TYPE_convert``, ``TYPE_draw``), so ``magic::gencell meadow::mirror NAME ...`` places it as well. A parameter set that breaks a rule of the PDK is refused with an error that names the parameter, and no cell is left behind. ``meadow::Netlist TYPE NAME {parameters}`` writes the cell's SPICE from the same parameters without reading the layout, and that netlist is the LVS schematic of the cell.

Coordinates are in microns and must lie on the 0.005 um grid. They are passed to Magic in internal units, so no value goes through Magic's single-precision micron reader.

Procs
-----

.. list-table::
   :header-rows: 1

   * - Proc
     - Parameters (defaults)
     - Ports, in netlist order
   * - ``meadow::diffpair``
     - device (nfet_g5v0d10v5), w (2), l (1), fingers per device (2, even), rows (1 for ABBA, 2 for ABBA over BAAB), dummies at each row end (1), source (shared or split), well (shared, or source for a pfet with each device in its own n-well tied to its source)
     - DA GA DB GB S B, or DA GA DB GB SA SB B with split sources, or DA GA DB GB SA SB with source-tied wells
   * - ``meadow::mirror``
     - device (nfet_g5v0d10v5), w (2), l (2), ratio ({1 2}, the first entry is the diode-connected reference), dummies at each row end (1), rows (1), reference (internal, or external to leave the reference out)
     - REF OUT1 ... OUTn S B, where REF is only the gate with an external reference
   * - ``meadow::caparray``
     - w and l of a cap_mim_m3_1 unit (5.44), rows and cols (2), pattern (one string of group letters per row, top row first), nets (group letter to top-plate net), bottom (BOT), spacing (0.84), dummy (unit, strip or ends), dummy_net (BOT), strip width (1.0), balance (0)
     - the group nets in the order of nets, then bottom, then dummy_net where it differs from bottom
   * - ``meadow::guardring``
     - kind (ptap or nwell), voltage (5.0 for thick-oxide taps, or 1.8), inner box ({0 0 5 5}), width of the tap (0.5), net (VSS)
     - the net
   * - ``meadow::shield``
     - layer (metal5 or metal4), box ({0 0 20 20}), openings (a list of boxes), net (VSS)
     - the net
   * - ``meadow::tile``
     - -cell, -rows, -cols, -pitch, -ypitch (the pitch), -name (CELL_ROWSxCOLS)
     - the placed cell's own ports

The transistor primitives share one finger-row core (``meadow/device.tcl``). Every finger is one device in the netlist with ``nf=1``, and the dummies have gate, source and drain on their tap net, so sign-off drops them on both sides. Each device primitive carries its own taps, because Magic's full rules check tap distance on a lone cell.

Every diffusion must lie within 15 um of a tap contact of its well (LU.2 and LU.3 in Magic's full rules, which grow each contact by 14.915 um). The ring around a row reaches the whole diffusion from its top and bottom sides up to W 27.86 um on an nfet and 27.96 um on a pfet, with 0.415 um kept in hand. Past that width the row also gets tap stripes of the ring's own kind, joined to the ring at both ends. Walking the row from the left, a gap gets a stripe when the next finger would end more than 14.5 um from the last tap, and the stripes are then mirrored about the row centre so that matched fingers keep their centroid. A stripe ends the shared diffusion on both sides, like a break. It is 0.35 um wide on an nfet, because HVNTM stops 0.185 um short of a tap and its gap over the stripe must reach 0.7 um (hvntm.2), and 0.29 um on a pfet. Rows with one finger per ring, such as the column buffer, need no stripe at any width. The netlist does not change, since a stripe is part of the tap net.

Magic writes NPC as the gate contact's cuts grown by 0.1 um and closes gaps up to 0.26 um. Two fingers that share a diffusion leave l + 0.26 - 0.34 n um between their NPC shapes (n cuts), which is 0.265 um, under the 0.27 um of npc.2, whenever l is 0.34 n + 0.005 um (0.685, 1.025, 1.365 um and so on). At those lengths the gate contact is drawn 0.01 um narrower on each side, which drops one cut and opens the gap to 0.605 um.

The mirror places its fingers as a palindrome as far as the counts allow. With rows above 1 the palindrome is cut into equal rows in order, so each branch keeps its centroid in x, and the drawn finger count must divide by the rows. An external reference is left out of the row, so the cell holds the output fingers alone and REF is their gate. A mirror with one output finger and an external reference is a single transistor, and the column block draws its switches and small devices that way. Past two rows the buses of one net are joined by metal 3 combs, because buses of different nets interleave there. Up to two rows they are joined by metal 2 combs, the first 0.3 um from the row's edge. A branch with an even count, or a single branch with an odd count, has its centroid exactly at the row centre. With k branches of odd count, the reference sits nearest the centre and each odd branch lies within k/2 finger places of it.

``meadow::guardring_inner`` and ``meadow::guardring_outer`` return the ring's inner and outer edges, and ``meadow::shield_openings`` returns the openings as drawn. Later cells and the own layout check use them instead of deriving the geometry again.

Rules the procs enforce
-----------------------

- Transistors: W at least 0.42 um and L at least 0.5 um (the 5 V device minimums), both at most 100 um, an even finger count for ABBA, and source-tied wells only on a pfet with split sources.
- Mirror rows: at least 1 and at most the drawn finger count, which must divide by the rows (the reference is not counted when it is external).
- MIM units: l and strip width at least 1.0 um (capm.1), spacing at least 0.84 um (capm.2a), and w at least 1.11 um because the top-plate track and the dummy stub must fit in the unit.
- Guard rings: a 5 V p-tap at least 0.23 um wide (so the thick-oxide area reaches hvi.1), other taps at least 0.17 um, an inner box of at least 0.63 um for a p-tap (psdm.1), 2.0 um for a 5 V n-well (nwell.8) and 1.27 um for a 1.8 V n-well (nwell.2a). An inner side of exactly 1.065 um on a 5 V p-tap is refused, because Magic leaves a 0.695 um hole in the thick-oxide area there (hvi.2a).
- Shields: on metal 5, openings and the metal between them and to the edge at least 1.6 um. On metal 4, openings at least 0.4 um and 0.2 um2, with at least 3.005 um of metal beside them, because Magic's full rules flag met4.5a on narrower bars beside wide metal 4.

Neither the KLayout deck nor Magic's full rules have a maximum width or slot rule for metal 5, so the shield draws no slots. The density deck asks for at least 24 % of a finished chip clear of metal 5 (m5.pd.1d), which sign-off runs only on a finished tile.

Cases
-----

The cases live in ``tests/cases`` as one file per primitive, and ``make primitives`` builds each of them as its own cell. ``signoff run signoff/primitives.toml`` signs them off, with the rows that hold the column's own cases to the 20 um column pitch and the mirror bench that holds the line load to its drawn 1:8 ratio.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Cases
   * - diffpair
     - diffpair_nfet_abba, diffpair_nfet_quad_split, diffpair_pfet_abba_split, diffpair_pfet_minimum, diffpair_pfet_wells, diffpair_buffer (the column buffer pair, pfet 80/5 um per finger, 800 um2 per device, source-tied wells, 19.32 um wide), diffpair_nfet_reach (W 28.75 um with tap stripes, just past the width at which a ring alone fails LU.2)
   * - mirror
     - mirror_line_load (the line load with its reference, nfet 0.42/8 um, 1:8), mirror_bus_load, mirror_nfet_odd, mirror_pfet_minimum, mirror_nfet_three, mirror_column_load (the ten output fingers of the line load in five rows, 19.80 um wide), mirror_pfet_single, mirror_nfet_folded, mirror_pfet_contact (L 1.025 um, a narrowed gate contact)
   * - random draw
     - draw_diffpair_1 to draw_diffpair_5 and draw_mirror_1 to draw_mirror_4, the nine parameter sets of a random draw that failed the PDK's DRC before the tap stripes and the narrowed gate contact (eight on LU.2 or LU.3, draw_diffpair_5 on npc.2)
   * - caparray
     - caparray_column (CR and CS, 16 units of 5.44 um each, 16.48 um wide), caparray_single, caparray_interleave, caparray_centroid, caparray_small, caparray_three
   * - guardring
     - guardring_ptap_min, guardring_ptap_pair, guardring_ptap_wide, guardring_ptap_thin, guardring_nwell_min, guardring_nwell_buffer, guardring_nwell_thin
   * - shield
     - shield_m5_plain, shield_m5_min, shield_m5_windows, shield_m5_periphery, shield_m4_plain, shield_m4_min, shield_m4_windows

A second draw after the repair, with seed 20261223 and the same weighting, built 30 device cells (14 of them wider than the stripe limit, up to W 85 um and L 80 um). All 30 passed drc and lvs in a sign-off run of 2026-12-23 outside CI. A draw is a score and gates nothing, and its cells are not kept as cases because none of them failed.

Known limits
------------

- The procs draw W and L up to 100 um, but the kit's models of both 5 V devices bin L only from 0.5 to 20.2 um. A cell with a longer gate is clean in DRC and matches in LVS, but no simulation can run on it ("could not find a valid modelname"). Eight of the nine draw cases have L from 27 to 93 um. The test device-model-long-l shows it and stands as a listed miss in tests/misses, until the procs either refuse L above 20.2 um or draw a long gate as a series of shorter ones.

- Sign-off's analog LVS refuses a schematic without a device, so the guard ring and shield cases fail LVS there. They stand in the pending list with a 'tool:' reason. The ring and shield tests extract each kind in Magic and require one port and no device instead, which shows the port but is not a net-by-net comparison.
- Magic 8.3.629 crashed at random in ``drc(full)`` on long straight sides of a MIM plate. The plate's long sides now step out 0.4 um on every other row, and no crash was seen in 176 standalone runs after that. The KLayout deck checks the same spacing on its own.
