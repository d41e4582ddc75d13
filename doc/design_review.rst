Design review
=============

The architecture plan had one review before any design work. The reviewers had no part in the plan and were given only the requirements and the plan. They worked concrete cases with small ngspice decks on the kit models at schematic level, and the plan was then fixed. The findings come from the first design review, and the status of each is given as of this change.

.. list-table:: Findings of the first design review
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - With TX and RST both at 5 V the TX channel (about 3.4 to 3.9 V) sits above FD and PD, so transfer is charge sharing between about 11 fF of PD and 3.4 fF of FD. At tt 75 to 94 % of the charge stays on PD, nonlinearity is 5.4 to 7.6 %, swing is under 0.2 V and about 0.5 mV of FD reset noise survives CDS.
     - high
     - TX high level is a separate rail (VTXH, set in the bench timing), so the TX channel is a barrier below the lowest FD level. VTXH is 2.65 V rather than the 3.0 V first planned. At 3.0 V the margin fell to 0.07 V at ff, 85 C and a 4.5 V supply (corner crossings note), and at 2.7 V the sizing code's barrier check left 0.192 V at ss 85 C (sizing note). The flush goes through the same barrier.
     - Pixel testbench on the extracted pixel at tt, ss_hot and ff_cold with at least 8 photocurrents. The figures pixel.barrier_margin_v (at least 0.2 V) and pixel.fd_step_mv (under 0.5 mV for a 10 mV step on FD between reset and SHR) are held by goals in the sign-off configuration, through the stretch rows pixel_barrier_margin and pixel_fd_step.
     - Built in this change. For the figures see the sign-off run.
   * - R2
     - MSF at 1.5/1.0 um gives 146 to 161 uV of differential 1/f noise after the CDS weighting, and up to 250 uV with the mirror load and reference device. The budget had 28 uV and counted 1/f twice.
     - high
     - MSF gate area is at least 10 um2. The column load is long, with gm well under the follower's, and the mirror gate lines are filtered below 10 kHz or their noise is counted. Read noise is one CDS-weighted integral of the held-node spectrum from 1 Hz to 10 GHz plus the read-phase buffer and bus term.
     - Static-column .noise at ss_hot with the 4 sin²(πfT) weight, printed per contributor, then readout.read_noise_uv at three corners.
     - MSF is drawn at 2.5/4.0 um (10 um2). The column .noise bench comes with the column block and is not built yet. It stands in the pending list.
   * - R3
     - FD from 2.8 to 3.8 V through a follower gain of 0.78 to 0.84 and a PMOS buffer with its well at VDD (gain 0.80) gives 0.65 V at the bus, 19 % short of 0.8 V.
     - high
     - FD swings from its reset level (about 3.7 V) down to about 2.3 V, above the TX barrier. Each PMOS follower has its own n-well tied to its source (gain about 0.98), with the wells in ABBA order. The headroom table is redone from simulated levels.
     - DC sweep of FD through pixel, column and bus at three corners, printing dOUT/dFD and the lowest line voltage, then readout.swing_v.
     - Not built yet (column block). It stands in the pending list.
   * - R4
     - The offset budget left out the pixel. TX turn-off charge and RST mismatch give a dark pedestal sigma of 1.6 to 4 mV per pixel at the output, and each seed read only one pixel per column.
     - high
     - Barrier transfer leaves little charge under TX, and MTX is at minimum area. A column's offset is its dark output averaged over its four rows. The two columns on one bus are subtracted and the difference is divided by √2.
     - Offset bench at 40 seeds, once with only the pixel devices mismatched and once with only the column devices, plus a copy with +1 sigma on one TX gate.
     - MTX is drawn at minimum area (0.42/0.5 um). The offset bench is not built yet. It stands in the pending list.
   * - R5
     - The default gmin (1e-12 S) leaks about 3.8 pA from each FD junction, so CR moves 21 to 30 mV between a 2 us and a 20 us sample on a settled line. Real junction leakage at ss 85 C still gives 1.6 mV.
     - high
     - Every simulation runs with gmin = 1e-15. The settling error is taken against a line fitted to the held value from 10 to 20 us and extrapolated back to 2 us, so leakage drift cancels.
     - Settle bench on the nominal design at ss_hot, under 0.2 mV. The same bench at default gmin is kept as a test case of the bench.
     - gmin = 1e-15 is set in the [spice] options of the sign-off configuration. The settle bench and its default-gmin case are not built yet. Both stand in the pending list.
   * - R6
     - When CS starts low (first row after power-up) the follower pulls the line up and the weak load never slews, so mirror_w_tenth_settle shows only 0.08 mV of error. After a dark row it shows 153 mV.
     - high
     - The settle bench reads a dark row and then a full-scale row, so the signal sample takes the largest downward step. The reset sample is taken after a full-scale row.
     - mirror_w_tenth_settle must fail spec:settle_signal with this row order.
     - The settle bench is not built yet. It stands in the pending list, together with the fault mirror_w_tenth_settle.
   * - R7
     - DC photocurrent during the flush makes the flushed PD level depend on light. At tt and 0.7 nA the PD ends 187 mV lower, and low-light gain is 10 times too high.
     - high
     - Photocurrent sources are PWL and switch on at the end of the flush. Integration time is taken from that edge.
     - Pixel testbench figure pixel.flush_spread_mv, the spread of the PD level at the end of the flush across the photocurrent sweep, under 1 mV.
     - Built in this change.
   * - R8
     - Four 0.8 us column reads starting at 6.4 us end at 9.6 us, inside the next row's SHR.
     - medium
     - Each bus reads one column at a time and both buses read at once. Row time is 10 us, and every CSEL window ends at least 1 us before the next SEL edge.
     - The readout bench fails on any CSEL window that overlaps SHR or SHS, and compares column 3 with column 1.
     - The readout bench is not built yet. It stands in the pending list.
   * - R9
     - At 3 to 30 times full scale ngspice stops with "timestep too small" at the PD. At 100 times full scale the pixel reads black because FD leaks during the reset sample.
     - medium
     - Overexposure cases at 3, 10 and 100 times full scale must converge and read at or above full scale. A column clamp or a TX low level that drains excess charge is left to the design.
     - Readout overexposure cases, printed as figures and listed as misses until they pass.
     - The readout bench is not built yet. It stands in the pending list.
   * - R10
     - A hold capacitor array ringed by full 7.75 um dummy units needs at least 25.2 um, more than the 20 um column.
     - medium
     - Each capacitor is 16 units of 5.44 um (62.5 fF), two units wide, with CR and CS as mirror images. Full dummy units sit at the ends and minimum-width capm strips along the long sides (about 17.7 um wide). The p-tap ring of the column pair runs under the array edge.
     - meadow::caparray with the column's parameters, at most 20 um wide including the ring, clean on Magic and KLayout DRC.
     - Built. The case caparray_column is 16.48 um wide including its dummy ring and passes both DRC decks in the primitives sign-off, where the row column_caparray_width (at most 20 um) holds it. The p-tap ring under the array edge comes with the column block.
   * - R11
     - Offset at 120 samples of 15 s, readout at 9 min and settle at 3 min, plus DRC, LVS and extraction of about 34 cells and six fault reruns, add up to 70 to 110 min when run one at a time.
     - medium
     - Bench caps of 8 s per offset sample, 2 min per readout corner and 40 s per settle corner.
     - CI run timed under ``taskset -c 0,1``, at most 60 min.
     - The CI run is timed under ``taskset -c 0,1`` and the minutes are recorded in the README. The bench caps apply as each bench lands.

Cases from the second review
----------------------------

These three cases were raised by reading the architecture plan and the specification, and nothing was simulated for them. Each was then checked here with the shortest run that could show it.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - A dark row read after a bright row is corrupted by the unselected PMOS buffer follower, whose source and n-well float. When CSEL closes, charge pushed through the 2.4 pF gate moves CS by about -0.2 V. This holds for the plan as written.
     - high
     - A small standing current in each unselected follower, so its source tracks its gate.
     - The readout bench reads a dark row after a full-scale row and must give the same result as after a dark row.
     - Still open. The column now holds a 0.5 uA standing current in each follower. The study ``benches/studies/dark_after_bright.tcl`` (schematics, tt, run of 2026-12-22) reads a dark row 1 after a full-scale or a dark row 0, with the standing current on and off. The standing current changes the dark row by less than 0.1 mV, so the kick that the case predicts was not seen. The dark row still reads 4.5 mV after a full-scale row and 78.5 mV after a dark row, because of case D1 below. The readout bench is not built yet, and the case stays in the pending list.
   * - C2
     - The offset rows subtract columns on the same bus, so they cannot see an offset between the bottom bus (columns 0 and 2) and the top bus (columns 1 and 3). With 10/10 um PMOS loads each bus shifts by about 0.9 mV sigma and the buses differ by about 1.2 mV sigma, which has no entry in the 0.85 mV budget. This holds for the plan.
     - high
     - Bus-load mismatch is added to the offset budget and the loads are sized for it.
     - Project goals in the offset bench with the same 1 mV limit for column 0 against column 1 and for column 2 against column 3.
     - Not built yet (offset bench). The rule is recorded in the pending list. The column buffer was sized up to 2 x 100/5 um from a remeasured coefficient, which does not cover the bus loads.
   * - C3
     - Read noise and dynamic range leave out the photodiode's own reset noise. The photodiode is not pinned, so the flush and the transfer each leave it at the barrier with a fresh noise sample of about kT/2C, and CDS removes only the FD reset noise. With about 11 to 16 fF this is roughly 40 to 50 electrons rms, or about 1 mV at the column output at 23 uV/e-, which puts dynamic range near 60 dB against the specification's 72 dB. The reference cited in the architecture plan ("CMOS active pixel image sensor", section II) uses a photogate whose differential output removes the pixel's kTC noise, and this pixel has no such output.
     - high
     - The photodiode reset noise is counted in read noise and dynamic range. Any binding row that then misses stays listed as unmet.
     - Pixel testbench figures pixel.pd_cap_ff, pixel.pd_noise_e and pixel.pd_noise_col_uv at each corner, then the readout bench.
     - Holds. The pixel testbench gives 570 to 790 uV rms at the column line over the three corners (CI run of 2026-12-22), which alone is several times the 150 uV of the read noise row. The readout bench is not built yet and must add this noise to read noise and dynamic range. Both rows stay in the pending list, expected to miss.

Cases found while checking them
-------------------------------

.. list-table:: Cases found here
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The FD reset level depends on the column line's history. When SEL rises, the selected follower pulls the column line up and its gate-source capacitance carries FD up with it. The reset is soft (RST at 5 V, VDDPIX at 5 V), so it can only pull FD up, never down. In the study of case C1, FD of row 1 at its reset sample was 6.6 V after a full-scale row 0 and 5.3 V after a dark row 0, against about 3.9 V in the pixel testbench, where the pixel is selected through the flush. The dark output of row 1 moved by 74 mV between the two histories.
     - high
     - A hard reset (VDDPIX under the RST high level by more than a threshold, so FD resets to VDDPIX), or a column line held near its dark level before SEL rises. Either changes the pixel's headroom and needs its own review.
     - The study ``benches/studies/dark_after_bright.tcl``, then the readout bench's dark-after-bright case.
     - Open, listed with the column in the pending list.
   * - D2
     - The kT/C comparison of the column testbench takes exactly 1 pF on the hold node and 2 pF on the line. With the sized buffer (1000 um2 of gate per side) and the extracted wiring the switch share is 0.775 of that hand value at tt, under the goal's 0.8.
     - low
     - The hand value takes the node capacitances from the run.
     - Goal column_ktc_ratio in the sign-off configuration.
     - Open, listed in the pending list with its figure.
