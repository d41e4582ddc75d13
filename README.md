# meadow-column

meadow-column is a library of parameterised Magic Tcl layout primitives for the SKY130 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5, diode_pw2nd_05v5 and cap_mim_m3_1). The library is proved by a 4T active pixel on a 10 um pitch, a 4x4 array tiled by the library, and a column correlated double sampling readout, signed off after extraction at tt 27 C, ss 85 C and ff -40 C and under mismatch except for the rows that signoff/pending names: read noise, swing, nonlinearity and dynamic range of the specification, and some of the project's own goals. The column-to-column dark offset, which counts the columns' systematic differences, holds at every corner (offset note).

The pixel follows the photogate APS sequence of "CMOS active pixel image sensor" (section II) with an n+ to p-well photodiode in place of the photogate. The transfer gate is driven to VTXH (2.55 V), well below the 5 V rail, so that it acts as a barrier below the floating diffusion and moves the whole signal charge. Each column samples its reset and signal levels onto two 1 pF hold capacitors and reads the difference twice through a small PMOS follower pair and transmission-gate selects onto a differential bus, the second time with the two hold nodes shorted by a crowbar switch. The column's output is the first read less this crowbar read, which takes off the follower pair's and the bus loads' offsets. A row takes 11 us. Between rows the column line is held at a clamp level, FD is flushed low at the start of each reset and parked low after each read, and both hold capacitors are precharged to the held line, so that no row remembers the one before it (column block note). The frame flush fills every photodiode and lets it spill back to the barrier, so that every transfer starts from the same bias charge, and the same line hold catches an overexposed line during the reset sample (readout note). The top cell, meadow_top, joins the 4x4 array, four columns, the line and bus bias with a filtered NBIAS, and a metal 5 light shield over the periphery (top level note).

## Commands

On a fresh machine of the project's kind, from the project's root:

| command | what it does |
|---|---|
| `make signoff` | builds every layout, netlist and bench input from source into build/, then runs `signoff run signoff/meadow.toml` and `signoff run signoff/primitives.toml` |
| `make test` | runs the project's own tcltest suites and ends with a line `N passed, N failed` |

`make` alone builds without signing off. `.ci/run` installs what is missing, runs both, runs `make check-layout` and prints its lines, and prints signoff/pending.

## Tools

The project needs Magic, netgen, KLayout, xschem 3.4, ngspice 45, tclsh 8.6, Python 3 with numpy, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints.

## Layout

| folder | contents |
|---|---|
| meadow/ | the `meadow` Tcl package of primitives (`package require meadow` in Magic), described in the library reference |
| cells/ | Magic Tcl scripts of the pixel, the array, the column block, the top cell, its LEF and the primitive cases |
| xschem/ | schematics and symbols |
| benches/ | testbench scripts and their numpy post-processing |
| check/ | the own layout check of the column guard rings and the periphery shield (`make check-layout`) |
| sizing/ | timing and sizing shared by benches and layout |
| signoff/ | sign-off configuration, the locked limits copy, pending list |
| tests/ | tcltest suites, tests/cases, tests/fixtures, tests/faults |
| lef/ | the committed LEF of meadow_top, compared with the one just built |
| doc/ | design review, library reference, column block, top level, sizing, read noise budget, settling, readout, column offset and supply rejection, own layout check, corner crossings |

## CI time

The whole `.ci/run` was timed on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-24 at the commit of the column-to-column offset's documents (6415d28): 52 min 33 s, ending 1059 passed, 0 failed, with the project's tests, the sizing run, every layout, the layout check, and both sign-off configurations (meadow SIGNOFF OPEN on its pending rows). The meadow spec group, the pixel, column, rows, settle, readout, offset, coupling and PSRR benches at three corners, took 1724 s of it; the offset bench's 120 runs take about 19 s each (one run timed alone on 2026-12-24), so about 19 minutes of that on two cores. On 2026-12-23, at the commit that added the own layout check and before the crowbar read, it took 31 min 16 s. The budget is 60 minutes on two cores.
