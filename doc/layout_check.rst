Own layout check
================

Extraction gives R and C only, so it cannot see a missing guard ring or light shield. ``check/layout.tcl`` runs in Magic on the built ``meadow_top`` and fails when a column pair stands outside its p-tap ring, when that ring is open or uncontacted on any side, when the buffer wells stand outside their n-well ring or that ring is open or uncontacted, or when part of the periphery is not under shield metal. The check is our own and does not replace DRC or LVS.

What it reads
-------------

The check reads every ``.mag`` file of the top cell's hierarchy from the search path, as Magic wrote it, and works in whole nanometres: sky130A has 10 nm to the lambda, and each file's ``magscale`` gives its units per lambda. A use's transform is composed down the hierarchy, and areas are joined, cut and split into connected pieces as exact unions of rectangles. Nothing is sampled on a grid, so a gap or an overhang of one 0.005 um grid step is found.

Magic loads the same top cell, and the cell box it gives must equal the one the files give. Every layer name in the files and in the check's own lists goes through Magic's ``tech layers``, so an alias compares equal to its layer and a name that sky130A does not know stops the check.

We call the reset and signal channels of one column block a column pair, as the architecture does. Each block holds its own ring, an instance of ``column_ring``, and the two blocks that abut on each side of the array do not share one. Every column block is therefore checked on its own.

Rules
-----

Each finding is one line that starts with ``rule N:``. The last line is ``layout check: pass`` or ``layout check: fail``, and the exit code is 0 only on a pass.

1. Inputs. The top cell and every cell below it are on the search path, start with ``magic``, name the tech Magic runs (sky130A), end with ``<< end >>`` and hold nothing the reader does not understand. An arrayed use is refused, since no cell of ours uses one. Magic's cell box equals the files'. The settings file, when given, is readable and sets known keys. A failure here stops the check at once.
2. Column pairs. A column block is any cell that holds an instance of ``column_ring``. Each block holds exactly one, and holds each of ``column_sample``, ``column_clamp``, ``column_crowbar``, ``column_hold`` and ``column_buffer``. Any of those five found in a cell without a ring is a column pair without its guard ring. The top holds four column pairs.
3. Closed. The ring is the tap (``mvpsubdiff`` and its contact) of the ring cell. Its outer box bounds the tap, and its opening is the largest connected piece of the outer box that the tap leaves free, pieces that meet at a corner counting as joined. Where that piece reaches the outer box, the ring is open on that side. A ring without tap, or with no opening, fails.
4. Contacted. Each side's straight part, between the opening and the outer box with the corners left out, holds at least one tap contact (``mvpsubdiffcont``) under an mcon (``viali``). The ring cell carries the label ``VSS``.
5. Devices inside. Every device layer of the block (gates, source and drain diffusion with their contacts, diodes, poly and diffusion resistors, MIM capacitors and bipolar bases) lies inside the ring's opening, edge on edge allowed. The load, the standing current pair, the select pfets and nfets and the inverter (``column_load``, ``column_standing``, ``column_select``, ``column_select_n``, ``column_inverter_p``, ``column_inverter_n``) sit outside the ring by design (column block note) and are left out, with the ring cell itself. A device cell added to the block later is checked.
6. Shield. The periphery is the top cell's box less the outer box of the array's guard ring (``pixel_array_nwell``, the n-well ring, -5.32 to 45.32 um across and -2.32 to 42.32 um up). Metal 5, and the types that carry metal 5 (``via4``, ``rmetal5``, ``mimcap2contact``, ``mrdlcontact``), cover all of it except the listed pin openings. Each uncovered piece is one finding, with its area and box, up to 20. A label ``VSS`` on a shield layer ties the shield.
7. N-well ring. Each block holds exactly one ``column_well_ring``. Its ring is the n-tap (``mvnsubdiff`` and its contact), and it must be closed and contacted on every side as in rules 3 and 4, and carry the label ``VDD``. Every n-well of the block's ``column_buffer`` lies inside its opening, edge on edge allowed, and a buffer cell without n-well fails. The 2 um from the wells to the ring (nwell.8) is left to DRC.

Pin openings
------------

A pin opening is a pin name and a box in microns, and excuses the shield over that box. The opening must hold a label of that name in the top cell, or rule 6 fails. ``meadow_top`` lists none, since every pin lies at the cell's edge on a lower metal (top level note).

Running it
----------

``make check-layout`` builds ``meadow_top`` if needed and runs::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        check/layout.tcl meadow_top build/mag < /dev/null

The arguments are the top cell, a search path of folders joined by colons, and an optional settings file, a Tcl list of keys and values that replaces any of ``columns``, ``ring``, ``pair_cells``, ``outside_cells``, ``ring_tap``, ``ring_contact``, ``ring_via``, ``ring_net``, ``array_ring``, ``well_ring``, ``well_cells``, ``well_ring_tap``, ``well_ring_contact``, ``well_ring_net``, ``shield_layers``, ``shield_net`` and ``openings``. The make target fails unless the last line reads ``layout check: pass``, so a crash, a time-out or a missing tool is never a pass. The check takes about 1 s on ``meadow_top``.

``tests/layout_check.test`` runs it on the built ``meadow_top``, whose lines it prints, and on small cells drawn by ``tests/cases/layout_check/draw.tcl``: a ring with one side removed, a side without contacts, a device on the inner edge and one grid step outside it, a crowbar switch one grid step outside it, a block without its ring or without its crowbar switch, the same cases for the n-well ring with a buffer well on its inner edge and one grid step outside it and a buffer without n-well, a shield hole of one grid step, a hole inside a listed pin opening and one grid step past it, and missing layers, labels, cells and settings. The faults ``guard_ring_deleted`` and ``shield_hole`` (``tests/faults``) plant a column without its ring and a 1.6 um hole in the shield, and sign-off runs the check on each. ``.ci/run`` runs ``make check-layout`` after ``make all`` and prints its lines; a fail there is one failed count.

What it does not check
----------------------

- The contact pitch along a side, the continuity of the ring's local interconnect and metal 1, and whether the ring's label reaches VSS at the top. LVS covers the net.
- The n-well guard ring of the array, beyond using its outer box for the periphery, and the well of the n-well ring round the buffer wells, whose spacing DRC checks.
- The shield over the array, which is a later option, and the shield's connection to VSS beyond its label.
- GDS: the check reads ``.mag`` files only.
