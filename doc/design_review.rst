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
     - MSF is drawn at 2.5/4.0 um (10 um2). The column chain gives 126 to 155 uV over the three corners with the drawn NBIAS filter, the bus loads and the frozen buffer noise of case E2 (read noise budget note, sign-off run of 2026-12-23 after the offset sizing), which misses the 150 uV goal at ss_hot. With the photodiode reset noise the readout bench reads 536 to 775 uV (case C3). The read noise row stands in the pending list with these figures.
   * - R3
     - FD from 2.8 to 3.8 V through a follower gain of 0.78 to 0.84 and a PMOS buffer with its well at VDD (gain 0.80) gives 0.65 V at the bus, 19 % short of 0.8 V.
     - high
     - FD swings from its reset level (about 3.7 V) down to about 2.3 V, above the TX barrier. Each PMOS follower has its own n-well tied to its source (gain about 0.98), with the wells in ABBA order. The headroom table is redone from simulated levels.
     - DC sweep of FD through pixel, column and bus at three corners, printing dOUT/dFD and the lowest line voltage, then readout.swing_v.
     - Open. The column testbench gives dOUT/dFD of 0.72 to 0.76 and the readout bench a swing of 0.788 V at ss_hot (0.811 V at tt, 0.828 V at ff_cold) in the sign-off run of 2026-12-23 after the offset sizing. The transfer is concave and the line runs under the load's 0.8 V at the top of the sweep (readout note). The swing row stands in the pending list.
   * - R4
     - The offset budget left out the pixel. TX turn-off charge and RST mismatch give a dark pedestal sigma of 1.6 to 4 mV per pixel at the output, and each seed read only one pixel per column.
     - high
     - Barrier transfer leaves little charge under TX, and MTX is at minimum area. A column's offset is its dark output averaged over its four rows. The two columns on one bus are subtracted and the difference is divided by √2.
     - Offset bench at 40 seeds, once with only the pixel devices mismatched and once with only the column devices, plus a copy with +1 sigma on one TX gate.
     - Closed by the offset bench at 40 seeds on the extracted top (sign-off run of 2026-12-23): the pixel pedestal reads 0.26 to 0.45 mV sigma per pixel, and the dark offsets, which hold it averaged over four rows, meet 1 mV at every corner (offset note). MTX is drawn at minimum area (0.42/0.5 um). The split run with only the pixel or only the column devices mismatched was not run.
   * - R5
     - The default gmin (1e-12 S) leaks about 3.8 pA from each FD junction, so CR moves 21 to 30 mV between a 2 us and a 20 us sample on a settled line. Real junction leakage at ss 85 C still gives 1.6 mV.
     - high
     - Every simulation runs with gmin = 1e-15. The settling error is taken against a line fitted to the held value from 10 to 20 us and extrapolated back to 2 us, so leakage drift cancels.
     - Settle bench on the nominal design at ss_hot, under 0.2 mV. The same bench at default gmin is kept as a test case of the bench.
     - Closed. The settle bench reads 0.03 to 0.07 mV at ss_hot on the extracted top, against the 0.2 mV of its goals, and its default-gmin case (bench settle_gmin) reads 0.037 to 0.045 mV there, because the fitted line takes the drift out (settling note, sign-off run of 2026-12-23).
   * - R6
     - When CS starts low (first row after power-up) the follower pulls the line up and the weak load never slews, so mirror_w_tenth_settle shows only 0.08 mV of error. After a dark row it shows 153 mV.
     - high
     - The settle bench reads a dark row and then a full-scale row, so the signal sample takes the largest downward step. The reset sample is taken after a full-scale row.
     - mirror_w_tenth_settle must fail spec:settle_signal with this row order.
     - Closed. The settle bench reads a full-scale row, a dark row with a long reset sample and a full-scale row with a long signal sample. The fault mirror_w_tenth_settle fails spec:settle_signal (358 to 380 mV at tt in a run of the bench on the patched top).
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
     - Closed. The overlap is 0 us at every corner, and column 3 reads within 0.04 to 0.21 mV of column 1 in the dark (sign-off run of 2026-12-24, design review O2).
   * - R9
     - At 3 to 30 times full scale ngspice stops with "timestep too small" at the PD. At 100 times full scale the pixel reads black because FD leaks during the reset sample.
     - medium
     - Overexposure cases at 3, 10 and 100 times full scale must converge and read at or above full scale. A column clamp or a TX low level that drains excess charge is left to the design.
     - Readout overexposure cases, printed as figures and listed as misses until they pass.
     - Closed. The pixel read black (-0.8 mV) at 10 and 100 times full scale. HOLD now holds the line hold at 2.3 V under VDD through each reset sample, which catches the line, and the readout bench reads 1.07 to 1.42 times full scale at 3, 10 and 100 times (goal readout_overexposed, sign-off run of 2026-12-23). The clamp went to its own review (K1 to K7 below).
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
     - Closed. The column holds a 0.5 uA standing current in each follower, and an early study on the schematics (tt) saw the dark row change by less than 0.1 mV with it, so the kick that the case predicts was not seen there. The rows bench now reads a dark row after a full-scale row and after a dark row on the extracted pixel and column at every corner, and the two agree within 0.00001 mV (row dark_after_bright, at most 1 mV, sign-off run of 2026-12-23). The study was removed once the rows bench replaced it.
   * - C2
     - The offset rows subtract columns on the same bus, so they cannot see an offset between the bottom bus (columns 0 and 2) and the top bus (columns 1 and 3). With 10/10 um PMOS loads each bus shifts by about 0.9 mV sigma and the buses differ by about 1.2 mV sigma, which has no entry in the 0.85 mV budget. This holds for the plan.
     - high
     - Bus-load mismatch is added to the offset budget and the loads are sized for it.
     - Project goals in the offset bench with the same 1 mV limit for column 0 against column 1 and for column 2 against column 3.
     - Closed. The bus loads went from 0.42/8 to 0.42/16 um fingers, which halves their term in the sizing code's estimate, and the offset bench holds rows dark_offset_01 and dark_offset_23 at 1 mV: 0.87 to 0.93 mV sigma over 40 seeds at the three corners (sign-off run of 2026-12-23, offset note).
   * - C3
     - Read noise and dynamic range leave out the photodiode's own reset noise. The photodiode is not pinned, so the flush and the transfer each leave it at the barrier with a fresh noise sample of about kT/2C, and CDS removes only the FD reset noise. With about 11 to 16 fF this is roughly 40 to 50 electrons rms, or about 1 mV at the column output at 23 uV/e-, which puts dynamic range near 60 dB against the specification's 72 dB. The reference cited in the architecture plan ("CMOS active pixel image sensor", section II) uses a photogate whose differential output removes the pixel's kTC noise, and this pixel has no such output.
     - high
     - The photodiode reset noise is counted in read noise and dynamic range. Any binding row that then misses stays listed as unmet.
     - Pixel testbench figures pixel.pd_cap_ff, pixel.pd_noise_e and pixel.pd_noise_col_uv at each corner, then the readout bench.
     - Holds. The readout bench adds the photodiode reset noise (kT/C of the extracted photodiode, an estimate) at its measured conversion gain, 520 to 759 uV at the output, and reads 536 to 775 uV of read noise and 60.2 to 65.4 dB of dynamic range (sign-off run of 2026-12-23). Both rows stand in the pending list for the photodiode noise study.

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
     - The FD reset level depends on the column line's history. When SEL rises, the selected follower pulls the column line up and its gate-source capacitance carries FD up with it. The reset is soft (RST at 5 V, VDDPIX at 5 V), so it can only pull FD up, never down. In an early study of case C1 on the schematics, FD of row 1 at its reset sample was 6.6 V after a full-scale row 0 and 5.3 V after a dark row 0, against about 3.9 V in the pixel testbench, where the pixel is selected through the flush. The dark output of row 1 moved by 74 mV between the two histories.
     - high
     - A column line held at a clamp level from the end of each signal sample until 0.5 us into the next row's RST, and a VDDPIX pulse to 1 V at the start of RST that sets FD to the same low start every row (the plan's second round, F1 to F4 below). This needed its own review (G1 to G4 below).
     - The rows bench: two rows on the extracted pixel and column at three corners, with a dark row after a full-scale row and after a dark row, the first row after the frame flush, and the line forced to 0 V and 0.8 V before SEL.
     - Closed. FD at the reset sample spreads by at most 0.76 mV over every case and row, and the dark row after a full-scale row agrees with the one after a dark row within 0.00001 mV (sign-off run of 2026-12-23).
   * - D2
     - The kT/C comparison of the column testbench takes exactly 1 pF on the hold node and 2 pF on the line. With the sized buffer (1000 um2 of gate per side) and the extracted wiring the switch share is 0.775 of that hand value at tt, under the goal's 0.8.
     - low
     - The hand value takes the node capacitances from the run.
     - Goal column_ktc_ratio in the sign-off configuration.
     - Closed. The column testbench measures the held node (1.47 pF) and the line (2.04 pF) with a 10 GHz AC current in the track phase, and the hand value with them is 40.4 uV against 40.6 uV from the noise run at tt (ratio 1.005, sign-off run of 2026-12-23).

Review of the amended column and pixel
--------------------------------------

The amendments made while building the column (VTXH at 2.65 V, a standing current in each buffer follower, a PMOS select switch driven by an inverter in the column, the buffer sized to 2 x 100/5 um per side, no n-well rings around the buffer wells) went to a reviewer after they were built. The reviewer had no part in them and was given only the requirements, the plan and the list of amendments. The reviewer worked cases with small ngspice decks on the kit models at schematic level. The review came after the work rather than before it, and its findings are not fixed yet.

.. list-table:: Findings on the amendments
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - The buffer's gate charge is coupled to FR through its source-tied well, and its gate area is larger than the hold capacitor (coupling k of about 1.25 to 1.29). When CSEL closes the follower current goes from 0.5 to 5.5 uA, and the held gate steps by 139 to 201 mV. The output then depends on the standing current, and a 10 mV shift of the standing source's gate moves it by about 1.1 mV. With a 0.42/8 um standing source (6.5 mV sigma) a 30-seed Monte Carlo at tt_mm gave 1.12 mV sigma for OUTR minus OUTS, over the 1 mV offset rows before the pixel and switch terms.
     - high
     - A standing source of at least 80 um2 at the same W/L, or the same buffer current in sampling and reading. The standing sources enter the offset budget and the offset bench.
     - The coupling bench on the extracted pixel and column at three corners, and the offset bench at 40 seeds.
     - Closed. The coupling bench finds k of 1.21 to 1.25 and a hold step of 134 to 194 mV on the extracted cells, so the case holds. The standing sources went from 0.42/8 to 0.42/16 um, the longest that fits the pitch, which halves their term (0.50 to 0.53 mV from the coupling bench's sensitivity), and the offset rows meet 1 mV at every corner (sign-off run of 2026-12-23, offset note). The same buffer current in both phases would break the 10 uA column current, and a crowbar read removes the buffer pair's offset but not the charge left on the hold node.
   * - E2
     - With the hold node floating, the buffer's noise at the output is about 1 + k times its value with the node driven, and the noise of FR against the gate when the sample opens is frozen onto the gate charge and appears as k times 54 uV. The reviewer's estimate is 87 uV per side, 123 uV differential, and about 183 uV in all against the 150 uV limit. The column testbench holds the node through a 1 TOhm resistor, so it sees the first part, but it does not count the frozen part.
     - high
     - The column testbench adds the frozen term. A smaller k (buffer well on VDD, or less gate area with the offset budget moved elsewhere) needs its own study.
     - The column testbench, then the readout bench.
     - Counted. The column testbench adds the buffer noise of FR against HR in the track phase times k (the buffer gate's cgs and cgb over 1 pF, 1.14 to 1.19) for both channels, 60 to 77 uV, and the column chain reads 126 to 155 uV (sign-off run of 2026-12-23 after the offset sizing). The goal misses at ss_hot and stands in the pending list. A smaller k needs its own study.
   * - E3
     - The load's gm is 0.72 of the follower's, not well under it, and the load gives 52 to 55 uV against 40 uV budgeted for load and reference together. An unfiltered reference adds 133 to 139 uV. A pole under 10 kHz needs a large series resistor.
     - medium
     - A longer or degenerated load and a sized NBIAS filter.
     - The column testbench (contributors load and reference).
     - Closed for the reference. The NBIAS filter is drawn at the top level (24 nfets of 0.42/20 um in series into 11.4 pF, pole 1.7 to 4.3 kHz) and the reference now gives 1.4 to 2.5 uV. The load still gives 48 to 56 uV with a gm of 0.77 to 0.85 of the follower's (read noise budget note).
   * - E4
     - The fault mirror_w_tenth cuts the load's W to a tenth, but a tenth of a 0.42 um finger (or of the whole 3.36 um) is under the drawable minimum and has no model.
     - medium
     - Ten unit output fingers, so that the patch removes nine.
     - The faults mirror_w_tenth_settle and mirror_w_tenth_current, with the settle bench.
     - Closed. The line load is ten unit fingers against a 0.525/8 um reference at the top level, and the patch of both faults leaves one of them on the line. Both faults are caught.
   * - E5
     - The standing sources add 1 uA per column from VDD that the column current row does not count, and the plan names no pin or value for the PBIAS reference.
     - low
     - A PBIAS reference at the top level and the standing current counted with the column current.
     - The settle bench's current figure.
     - Closed. IBUS is the PBIAS reference at the top level and also feeds the bus loads. The settle bench counts each column's load and standing current from VDD, 8.47 to 9.01 uA over the three corners.
   * - E6
     - q over 8.2 fF is 19.5 uV/e-, while the testbench's swept conversion gain at FD is 18.1 uV/e-.
     - low
     - None needed in the design. The two come from different measurements (charge injection in the held state and the transfer sweep), and the goal pixel_cg_ratio holds their ratio (0.93) between 0.8 and 1.25.
     - Goal pixel_cg_ratio.
     - Closed.

The reviewer found no fault in VTXH = 2.65 V (at least 0.6 V of margin at 5 V by its own barrier runs), in the PMOS select switch (at most 20 mV of drop and a gain of at least 0.996 down to a 0.6 V hold level), in the standing current's own purpose (the hold node settles within 1 uV by 2 us in both directions) or in the headroom. It did not check the layout, the extracted parasitics, the 4.5 V crossing, PSRR, image lag, overexposure or the bus-load noise.

Cases of the plan's second round
--------------------------------

The plan's second round of review (F1 to F4) came after the pixel, the array and the column were built. These are its cases with the runs that now cover them on the extracted cells.

.. list-table:: Cases of the second round of the plan
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - The VDDPIX pulse alone lets the line rise under a conducting follower when VDDPIX returns, so FD reaches 6.9 to 7.3 V and a dark row after a full-scale row reads 43 to 112 mV off.
     - high
     - HOLD keeps the line at a clamp level until 0.5 us into RST, and RST ends after the line has come down.
     - Rows bench cases bright_dark and dark_dark, and the forced-line cases, with the device voltage figure over the whole sequence.
     - Closed. dark_after_bright 0.00001 mV at worst, forced line within 0.003 mV, highest device voltage 5.050 V (sign-off run of 2026-12-23).
   * - F2
     - With SEL low through the frame flush the line sits at 0 V before row 0, FD peaks at 6.7 to 7.3 V and full scale reads 57 to 146 mV.
     - high
     - HOLD is high through the frame flush.
     - Rows bench, first row against the second (both taken above their own dark level).
     - Closed. The first row reads within 0.3 % of the second at ss_hot and equal at tt and ff_cold (goal first_row_ratio, 0.99 to 1.01).
   * - F3
     - Each unselected follower drains its source during the pulse and pulls its FD down by about 1.6 V. The check moves to the unselected photodiodes (within 0.1 mV) and the device voltages.
     - medium
     - The check was changed as described.
     - Rows bench figure unselected_pd_shift_mv, goal at most 0.1 mV.
     - Open, listed. The extracted photodiode is dragged 43 mV during each pulse and is still 0.31 to 0.34 mV low 0.05 us after VDDPIX returns, because it follows its own FD through the extracted coupling. It is back within 0.04 mV by the next signal sample and no signal is lost, but the goal as written misses (case D4).
   * - F4
     - The dynamic range bound must take the smaller charge of photodiode and FD.
     - low
     - The bound and the photodiode noise study.
     - The readout bench and the photodiode noise study.
     - Built in the readout bench: the bound is 64.0, 63.0 and 65.6 dB at tt, ss_hot and ff_cold, set by FD, beside a dynamic range of 60.2 to 65.4 dB (sign-off run of 2026-12-23). The noise study is still to come and stands under the rows.

Review of the held line and the flushed reset
---------------------------------------------

Before the hold device was drawn, the held line and the flushed reset went to a reviewer who had no part in them and was given only the requirements and the plan. The reviewer modelled one column of four pixels with the plan's sizes on the kit models (schematic level, FD trimmed to 8.2 fF) and ran every corner and the crossings ff 85 C at 4.5 V and ss -40 C.

.. list-table:: Findings on the held line and the flushed reset
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - After SEL falls, the node between MSF and MSEL floats near the line level, MSF charges it, and FD follows through the 10 um2 gate. Over three frames of four dark rows FD peaked at 5.42 V at tt, 5.62 V at ss 85 C and 5.80 V at ff 85 C, and at 5.52 V on the SEL edge of a pixel read again.
     - high
     - FD is parked after each read. RST pulses again from 6.6 to 6.7 us while VDDPIX is low from 6.6 to 6.8 us, so FD is left near 1 V and the follower is off when SEL falls. The row table checks that the park pulse starts after HOLD is up, that RST falls before VDDPIX returns and that the park ends before the next row.
     - Rows bench device voltage figure over two rows and a second frame flush (row device_voltage_rows, at most 5.5 V). Sizing row table checks.
     - Closed. The highest device voltage of the rows bench on the extracted cells is 5.050 V (gate to drain of the column select at the CSEL edge), sign-off run of 2026-12-23.
   * - G2
     - The kit's photodiode model stops ngspice with "timestep too small" at 0.1 V of forward bias (its sidewall term), so a pixel that keeps its light after the transfer, or an overexposed one, cannot be simulated.
     - medium
     - In the bench's copy only, split the photodiode into the kit diode with zero perimeter and a linear sidewall capacitor, checked once against the extracted diode.
     - The readout bench's overexposure cases.
     - Closed. The readout bench splits every photodiode this way. Its AC check gives 0.002 % of error at the full-scale level, and the overexposed cases converge at every corner with the photodiode at about -0.4 V (sign-off run of 2026-12-23).
   * - G3
     - A check that the line has settled within 1 mV before RST ends fails at every corner whatever the clamp does, because the soft reset is still raising FD by 0.13 to 0.31 mV/ns when RST ends and RST's fall drags FD down by about 40 mV.
     - low
     - The sizing code checks the settling of the fall that the HOLD release causes, as slew plus time constants against the time left in RST, and the samples themselves are left to the settle bench.
     - Sizing line hold table (every corner passes with 0.08 us or more to spare). The settle bench.
     - Closed. The sizing check passes, and the settle bench holds both samples within 0.1 mV of their fitted lines at 2 us on the extracted top.
   * - G4
     - HOLD rising as SHS falls moved the held signal by 6.5 mV with 50 ns edges (0.75 mV with 10 ns edges).
     - low
     - HOLD rises at least 0.1 us after SHS is off (6.55 us against 6.41 us).
     - Sizing row table check "hold 0.1 us after shs".
     - Closed.

The reviewer found no fault in the clamp against the line's reset level (0.23 to 0.61 V above it in its decks, 0.19 V in the sizing code's), in the dark row after a full-scale row (0.002 to 0.22 mV), in the unselected photodiodes against a deck with no pulse (at most 0.04 mV), in the selected row's device voltages (at most 5.0 V), in the first row after the flush, or in the timing table's sample and read windows. It did not check mismatch, noise, the column buffer and CSEL, supplies above 5 V, forward-biased photodiodes, or the VDDPIX driver.

Cases found while building it
-----------------------------

.. list-table:: Cases found on the extracted cells
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D3
     - The extracted column couples HR and HS by about 1.1 % of the hold capacitance (4.0 fF directly and about 7.6 fF from each buffer follower's source to the other hold node). When SHS opens, HS jumps from the previous row's signal level to the line, which moves the held HR. A dark row after a full-scale row read 10.2 to 10.5 mV off at the three corners, and the first row read 1.4 % over a later one, because HS starts that row from 0 V. The schematics showed 0.23 mV.
     - high
     - A precharge. SHR and SHS both pulse from 9.0 us, after the last read, until 10.4 us, just before HOLD is released, and during the frame flush, so each sample starts from the clamp level. The coupling is then a fixed offset and a gain loss of about 1 %.
     - Rows bench. Sizing row table checks that the precharge follows the reads and HOLD and ends before the HOLD release.
     - Closed. dark_after_bright 0.00001 mV at worst, first row within 0.3 % (sign-off run of 2026-12-23). The precharge went to its own review (H1 below).
   * - D4
     - The unselected photodiode moves 0.31 to 0.34 mV across a VDDPIX pulse on the extracted pixel (0.002 mV on the schematic), measured 0.05 us after VDDPIX returns with the leakage drift of a quiet window taken off. It is dragged 43 mV while VDDPIX is low through the extracted VDDPIX to PD (0.12 fF) and FD to PD couplings, and then follows its own FD's recovery.
     - low
     - None in the design. The charge on the photodiode is not lost, as the dark and full-scale reads of the row that went through the pulses show.
     - Rows bench figure unselected_pd_shift_mv.
     - Open, listed as a goal miss with its figures.
   * - D5
     - Before the first frame flush the benches' DC solution leaves FD floating wherever the leakage puts it, 6.36 V at ss -40 C in the pixel bench, which a soft reset cannot pull down. The flush brings it to 4.0 V.
     - low
     - The device voltage figure is taken from the end of the first frame flush. The second flush of the rows bench stays inside the judged time.
     - Device voltage tests (a peak before the start is not judged).
     - Closed.

Review of the park and the precharge
------------------------------------

The park (G1) and the precharge (D3) went to a second reviewer who had no part in them and was given only the requirements, the plan and the two amendments. It modelled a four-pixel column with the 1.1 % coupling as explicit capacitors and ran the same corners and crossings.

.. list-table:: Findings on the park and the precharge
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H1
     - With a 0.5 us precharge and 0.2 pF of n-well under each buffer follower (its estimate), the S follower's source was still 80 mV short when SHS opened, and its gate charge then lifted the floating CS. A dark row after a full-scale row read 0.91 to 1.06 mV off (0.2 pF) and up to 1.8 mV (0.3 pF), and 3.5 mV after a row at three times full scale.
     - medium
     - The precharge runs until 10.4 us, just before HOLD is released. The reviewer's decks then gave 0.011 mV after full scale and 0.27 mV after three times full scale.
     - Rows bench on the extracted column, whose follower sources carry 0.23 to 0.24 pF to VSS.
     - Closed. On the extracted column the follower source was already within 0.4 mV at 9.49 us with the 0.5 us precharge, because the buffer's gate carries it up with HS, and the two reads agreed within 0.002 mV. The longer window was taken anyway, for the overexposed rows that cannot be simulated yet (G2).

The reviewer found no device above the supply with the park at any corner or crossing (FD at most 4.07 V, against 5.68 V without the park), parked FDs staying between 0.90 and 1.18 V until the next flush, the park moving unread photodiodes by at most 3 uV against a deck without it, and no change above 0.01 mV in a read that runs during the park. It also reports a frame-to-frame lag outside these amendments: a pixel read at full scale reads 13 to 22 mV high when dark in the next frame, with or without the park, because the 1 us flush does not empty the photodiode to the level a dark row leaves. That belongs to the image lag figure of the readout bench and is listed there. It did not check the extracted layout, mismatch, noise, the second column on a bus, finite driver impedance or real current sources.

Cases found with the readout bench
----------------------------------

.. list-table:: Cases found on the extracted top cell with the readout bench
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - J1
     - With the 1 us TX flush a dark pixel read about 25 mV over the line through the lit points at tt, and the first step of the sweep had 0.78 of the fitted gain, so the plan's swing definition gave no swing at all. The photodiode settles to the barrier in weak inversion, and a dark one goes on settling through its own transfer while a lit one ends it at a fixed level. A 0.1 us TX flush made it worse (37 mV).
     - high
     - A fill and spill flush. VDDPIX is low for 0.3 us with RST and TX high, which floods every photodiode to 1 V, and TX stays up only 0.2 us after VDDPIX is back, which leaves a bias charge of about 0.15 V of FD. The architecture change went to its own review (L1 to L7 below).
     - Readout bench sweep and lag, pixel testbench low-light conversion gain. Sizing row table checks of the fill and spill windows.
     - Closed for the knee and the lag. The pixel testbench's low-light gain went from 15.8 to 17.8 uV/e- against 17.9 over the sweep, and the image lag is 0.003 to 0.016 % (sign-off run of 2026-12-23). The swing and nonlinearity rows still miss on the concave transfer of J3.
   * - J2
     - The first row after the DC solution reads 2 to 3 mV under the same row a frame later, at every corner.
     - low
     - The bench runs one dark row with its own flush first and does not read it.
     - Readout bench.
     - Closed.
   * - J3
     - The transfer is concave. The incremental gain falls from 1.09 of the fitted gain to 0.80 (ss_hot) to 0.88 (ff_cold) over the sweep, so the swing is 0.787 V at ss_hot and the nonlinearity 1.51 to 1.55 %.
     - high
     - None yet. The line nears the load's 0.8 V at the top of the sweep (goal column_line_min) and FD's junction capacitance grows as FD falls. The load's headroom and the bias charge are the levers.
     - Rows swing and nonlinearity.
     - Open, listed with the figures.
   * - J4
     - Column 3 reads 2.1 to 4.2 mV under column 1 in the dark and about 2 % lower at full scale. Columns 0 and 2 agree within 0.8 mV.
     - medium
     - The fix of O2. The bus settles within the read window for both, so the difference was in the held values.
     - Goal readout_column31.
     - Closed with O2: 0.04 to 0.21 mV (sign-off run of 2026-12-24).
   * - J5
     - A dark column beside three bright ones reads 2.0 to 3.9 mV low. The shared NBIAS line moves by a few mV with the light, and a bright line that falls between the two samples kicks it (K2).
     - medium
     - None yet. A larger filter capacitor at NBIAS, or a cascode on each load, would cut the kick.
     - Goal readout_crosstalk.
     - Open, listed.

The readout bench at the crossings (corner crossings note) added two cases.

.. list-table:: Cases found at the crossings with the readout bench
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - J6
     - At ss, -40 C, 100 times full scale takes FD with the forward-biased photodiode far enough under 0 V that the pixel follower's gate to drain reaches 5.54 V.
     - medium
     - None yet. A low level of RST a little above 0 V would drain the excess through the reset device and hold FD near 0 V, but it must not lift a parked FD.
     - Readout bench at the crossing ss_cold.
     - Open. It holds 5.47 V at the sign-off corners.
   * - J7
     - At a 4.5 V supply the overexposed pixels read 0.79 (tt) and 0.90 (ff, 85 C) of full scale, because the clamp level follows VDD down.
     - medium
     - None yet. A level between a fixed one and one that follows VDD would keep both margins (K1).
     - Readout bench at the crossings tt_low and ff_hot_low, sizing clamp table.
     - Open. It holds 1.07 and more at the sign-off corners.

Review of the reset sample clamp
--------------------------------

Before the clamp was adopted, the proposal (HOLD at a fixed 2.6 V through each reset sample, no layout change) went to a reviewer who had no part in it and was given only the requirements, the plan and the proposal. The findings come from reading and hand calculation; no simulation was run for the review.

.. list-table:: Findings on the reset sample clamp
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - K1
     - A fixed level does not follow the line's reset level with the supply. At 4.5 V the margin falls to about 0.1 V at tt, the clamp then shares the line with the follower during the reset sample, and about 0.2 mV of FD reset noise survives CDS.
     - high
     - The level follows VDD (2.3 V under it), and the sizing code holds it 0.4 V under the line's reset level and above the line's swing at every locked corner, printing the crossing. With 2.1 V under VDD the pixel testbench's FD step case read 2.3 mV, which showed the same sharing, so the level was taken lower.
     - Sizing clamp table. Pixel testbench fd_step_mv (0.23 to 0.31 mV, goal 0.5 mV).
     - Closed.
   * - K2
     - An overexposed line held at the clamp falls to 0 V after HOLD drops, between the other columns' two samples, and kicks the shared NBIAS line, which moves their signal samples by a few mV.
     - medium
     - A case in the readout bench: a dark column beside three bright columns against the dark frame.
     - Goal readout_crosstalk.
     - Open. The case reads 2.0 to 3.9 mV, with the neighbours at full scale as well as overexposed, so the kick is there without the clamp (J5).
   * - K3
     - At 100 times full scale FD follows the photodiode to about -0.4 V, which puts the follower's gate to drain near 5.4 V.
     - medium
     - The device voltage figure of the readout bench covers every row with overexposure.
     - Row device_voltage_readout.
     - Closed. The highest voltage is 5.47 V at ff_cold (sign-off run of 2026-12-23), under 5.5 V.
   * - K4
     - If HOLD falls with SHR, its edge reaches the reset sample.
     - low
     - HOLD's clamp window ends 0.05 us after SHR, before TX.
     - Sizing row table checks "clamp after shr" and "tx after clamp".
     - Closed.
   * - K5
     - A forward-biased photodiode injects electrons that would reach a neighbour's FD in silicon, which the models do not hold.
     - low
     - Stated in the readout note as not checked.
     - None.
     - Open, not simulated.
   * - K6
     - Above saturation the transfer peaks and falls back to the clamp's read, which a flat swing limit in the Verilog-A model would miss.
     - low
     - The model's comparison is taken over the swing.
     - The Verilog-A view.
     - Open, with the view.
   * - K7
     - HOLD now needs a three-level driver.
     - low
     - Accepted. TX and VDDPIX already carry levels of their own.
     - None.
     - Closed.

Review of the fill and spill
----------------------------

The fill and spill flush went to a second reviewer, with only the requirements, the plan, the measured sweep and the proposal (a 20 ns spill). Its findings come from reading and hand calculation. The flush was built before the findings came back, so this review came with the work rather than before it.

.. list-table:: Findings on the fill and spill
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - The bias charge takes FD about 0.17 V lower at full scale, under the plan's 2.3 V floor, and eats the barrier margin.
     - high
     - The spill lasts 0.2 us rather than 20 ns, which lowered the dark output from 0.22 to 0.11 V at tt, and VTXH went from 2.65 to 2.55 V, after the pixel testbench read 0.154 V of barrier margin at ff, 85 C, 4.5 V.
     - Goal pixel_barrier_margin_low_supply (0.229 V). Rows swing and nonlinearity.
     - Partly closed. The barrier holds, and the swing and nonlinearity misses stand with J3.
   * - L2
     - The measured points do not show the knee that the proposal claims. The lit curve is concave on its own, and the dark point sits on the line through all seven lit points.
     - high
     - Probed runs showed both. Against the dark frame the sweep is concave (J3), and the low-light conversion gain of the pixel testbench moved from 15.8 to 17.8 uV/e- with the fill and spill, so the knee was real at low light.
     - Readout bench, pixel testbench cg_fd_low_uv_per_e.
     - Closed. The reviewer was right that the concave transfer is a separate problem.
   * - L3
     - Under steady light integration starts at the TX edge, not at the end of the flush.
     - medium
     - TX now falls 0.01 us before the end of the flush.
     - Sizing row table check "flush rst after spill".
     - Closed.
   * - L4
     - The spill leaves a fresh kT/2C sample, so a dark pixel now carries the full photodiode kT/C.
     - low
     - None. The read noise row already counts kT/C of the photodiode as its estimate.
     - The photodiode noise study.
     - Open, with the study.
   * - L5
     - Each ns of a 20 ns spill moves the pedestal by about 1.6 mV, and row-to-row driver skew becomes row offset.
     - low
     - The 0.2 us spill makes the edges a small part of it.
     - None.
     - Closed for the bench. Driver skew is not simulated.
   * - L6
     - The pedestal multiplies every column gain mismatch into offset, about 0.26 mV for 0.2 % of gain sigma.
     - medium
     - None yet.
     - The offset bench at 40 seeds.
     - Closed. The pair rows and the column-to-column row meet their limits with it in the bench (offset note, O2).
   * - L7
     - The photodiode's capacitance depends on its bias, and FD is still on its soft-reset tail during the spill.
     - low
     - None. The readout bench's photodiode split and dark frame take both as they come.
     - Readout bench.
     - Closed.

Cases found with the offset and PSRR benches
--------------------------------------------

The column was sized for the offset budget without a change of its architecture (standing sources and bus loads at a longer length), so it had no review of its own. The NBIAS capacitor change keeps the filter's devices, size and pole.

.. list-table:: Cases found on the extracted top cell with the offset and PSRR benches
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - O1
     - A 50 mV ripple at 10 kHz on VDD gave 18 mV at the output (8.9 dB at tt). The NBIAS filter capacitors were pfet gates with their channels at VDD, so NBIAS followed VDD above the filter's 2 to 4 kHz pole and the line loads' current moved between the two samples.
     - high
     - The capacitors are nfet gates of 100/20 um with their channels at VSS, and the array's n-well ring, which reached VDD through the capacitor ring, takes it from the trunk on metal 4.
     - PSRR bench at three corners, sizing code's NBIAS filter table.
     - Closed. VDD rejection is 38.4 to 39.6 dB (sign-off run of 2026-12-23), and the filter's pole is unchanged (1.72 to 4.33 kHz).
   * - O2
     - Without mismatch the four columns' dark outputs differed by 2.4 to 3.0 mV, from layout couplings at the array's edges and between neighbouring hold nodes. The pair rows take it out; the specification's column-to-column row counts it (1.18 to 2.01 mV2 against 1 mV2).
     - high
     - A line on COL[0] left of the array, the array's rings 3 um further out at the sides, the upper switch lines across the whole top row, and VSS shields along each column's edges beside HR and HS.
     - Offset bench, row dark_offset_columns at 40 seeds; readout goal between columns 3 and 1.
     - Closed. 0.064, 0.087 and 0.076 mV2 at tt, ss_hot and ff_cold (sign-off run of 2026-12-24).
   * - O3
     - VDDPIX rejection is 32.3 to 32.6 dB against the 40 dB stretch goal. The selected pixel's FD coupling to VDDPIX accounts for about a quarter of it.
     - low
     - None yet.
     - PSRR bench.
     - Open, a stretch goal.


Review of the crowbar read
--------------------------

Before the crowbar column was built, its amendment went to a reviewer who had no part in it and was given only the requirements, the plan and the amendment: a crowbar switch between the hold nodes on a new control CB, four read windows of 0.58 us in the 10 us row (the first reads of both bus slots, then the crowbar reads), a buffer sized by the sizing code from candidates of L 1 and 2 um, the IBUS reference left at 0.5 uA, and a column chain expected near 130 uV at ss 85 C. The reviewer worked cases with ngspice decks on the kit models at schematic level. The sign-off figures below are from the run of 2026-12-23 with the transmission-gate select.

.. list-table:: Findings on the crowbar read
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - The chain comes to about 149 uV at ss 85 C, not 130 uV. The sampled kT/C is 81 uV, not 63, because the small buffer no longer adds 0.47 pF of gate to the held node, and the white bus noise of two reads adds as power (86 uV for the weighted read phase against 62 uV for one read).
     - high
     - The sizing code's buffer choice counts the sampled kT/C with the buffer's gate on the hold node and the weighted two-read bus noise, and takes the least W within 2 % of the quietest candidate. The crowbar switch is 8/0.5 um, four times the sampling switch, so its own noise passes the bus pole in a smaller share. The 125 uV goal is not claimed.
     - Sizing report (buffer noise of the kept pairs), column bench by contributor.
     - The chain is 133.7, 144.8 and 118.6 uV at tt, ss_hot and ff_cold, under 150 uV at every corner (read noise budget note). The crowbar switch gives 7.4 to 9.4 uV.
   * - M2
     - With the real IBUS mirror the bus does not settle in a 0.58 us window. After a row the bus lines have floated to VDD, the first read pulls all four down 2 to 3 V, the fall kicks PBIAS through the bus loads' overlap, and the 0.5 uA reference needs about 1 us to bring it back. The column outputs were 0.9 to 5.0 mV off at the read, over the corners and the 4.5 V crossing.
     - low
     - The row is 11 us with four windows of 0.8 us. The IBUS reference takes ten times the standing current in a 4.2/16 um pfet. The sizing code's bus deck runs the real mirror with a PBIAS share per bus line, in rising, falling and idle cases, and requires 0.1 mV at the read moment.
     - Sizing report (bus settling table), readout bench.
     - Closed. The chosen buffer settles in 0.722 us at ss_hot against 0.75 us.
   * - M3
     - The buffer's coupling k is 0.05 to 0.07, about twice the 0.03 that the amendment assumed, so the frozen part is 3 to 5 times larger in power.
     - low
     - The sizing code measures k at the operating point of each candidate.
     - Sizing report, coupling bench.
     - Closed. k is 0.045 in the sizing code and 0.062 in the coupling bench, and the frozen part is 6.1 to 7.8 uV.
   * - M4
     - The plan's row table has no precharge, and the crowbar's turn-off charge relies on one. Running to 10.4 us it also leaves both hold capacitors on the line through the next SEL edge and the start of RST.
     - low
     - None. The precharge is in the project's row table since the held line (column note, design review D3), and the sizing code checks that it ends before HOLD is released. The dark-after-bright, first row and device voltage cases of the rows and readout benches run with it.
     - Rows and readout benches.
     - Closed. The dark row after a full-scale row reads at most 0.34 mV, the first row 0.38 %, and the highest device voltage 5.46 V.

The reviewer found no fault in the crowbar timing and its closing (the hold nodes equal within 7 uV 30 ns after the edge), the crowbar switch's leakage while open, the offset cancellation (the output is the mean of the two channel gains times the held difference), the noise method or the column current. It did not check extracted netlists, the pixel with the precharge, Monte Carlo offset, PSRR or CI time.

Review of the transmission-gate select
--------------------------------------

With the crowbar read and the select pfet alone, the readout bench read the 100 times overexposed pixel at 0.987 of full scale at ss_hot (case N1 below). A 2/0.5 um nfet beside each select pfet, gated by CSEL, went to a second reviewer who had no part in it and was given the requirements, the plan and both amendments. The reviewer worked cases with ngspice decks on the kit models at schematic level.

.. list-table:: Findings on the transmission-gate select
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The nfet lets a bus fall to about 1.15 V under an overexposed column at ss 85 C, and the next column's 5.5 uA takes about 0.73 us to pull it back to a dark level. A dark column read after an overexposed one on the same bus was 2.8 to 3.0 mV off, in both slot orders. The sizing code's settling screen stepped only between the low and high hold levels.
     - medium
     - The settling screen steps from a column holding 0 V, in both directions. The IBUS reference takes 6 uA (standing sources 0.6 uA). The 2 x 10/2 um buffer then missed the screen (0.806 us) and the sizing code chose 2 x 20/1 um.
     - Sizing report, readout bench crosstalk and overexposure cases.
     - Closed in the sizing code. The column bias current is at most 9.58 uA (ff_cold) against 10 uA.
   * - T2
     - At the ff 85 C, 4.5 V crossing the overexposed pixel reads 0.988 of full scale. The cause is the reset sample clamp, which sits 12 mV under the line's swing at that crossing.
     - low
     - None. The crossing is printed and not gated, like the clamp check of the sizing code. It stands in the corner crossings row of the pending list.
     - Sizing report (clamp table), corner crossings note.
     - Open.
   * - T3
     - A select nfet left as a device in a .noise run understates the read noise, by 9 % near a 0 V hold level.
     - low
     - The column bench finds each select's pfet and nfet by the follower output and bus they join and turns both into resistors. The sizing code's read copy stands the select as the pfet's on-resistance alone, which is higher.
     - Column bench tests (cases without the select nfets, with one, crossed or on the wrong gate).
     - Closed.

The reviewer found no fault in the charge injection at either CSEL edge (0.07 to 0.14 mV on the hold difference, as with the pfet alone), the off-state leakage, or the bus levels over the whole range. It did not check the extracted layout, the drawn PBIAS, Monte Carlo offset, PSRR or the full row sequence.

Cases found while building the crowbar column
---------------------------------------------

.. list-table:: Cases found on the extracted top cell with the crowbar read
   :header-rows: 1
   :widths: 5 30 9 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - N1
     - With the select pfet alone, its well at VDD, the bus stops near 1.53 V at ss 85 C. An overexposed pixel (reset sample clamped near 1.53 V, signal near 0 V) read 0.987 of full scale, against 1.07 with the old buffer, whose source-gate voltage was about 0.1 V larger.
     - medium
     - A 2/0.5 um nfet beside each select pfet (review of the transmission-gate select, above). The sizing code requires the bus swing from the clamp down to 0 V to be at least 1.05 times the designed swing.
     - Readout bench overexposure cases, sizing report.
     - Closed. 1.39 to 1.66 at the sign-off corners.
   * - N2
     - The column bench held floating nodes on 1e12 ohm to the line. At 85 C the switches' junctions leak a few pA, which pulled the held pair 0.3 V under the line with the old column and 1.4 V with the 8 um crowbar switch, so the read phase ran with the buffers at the wrong level, and the crowbar phase's check of the resistor copy failed at 10 mV.
     - medium
     - The holders are 1e9 ohm, which keeps the pair within a few mV, with the pole near 160 Hz where both CDS weights are under 1e-5.
     - Column bench at ss_hot, its switch shift figure (0.8 mV).
     - Closed.
   * - N3
     - The signal sample's error at 2 us grew from 0.06 to 0.21 mV at ss_hot, over the project's 0.2 mV goal (the 1 mV row holds). The line's tail is slower, because the old buffer's 1.2 pF gate, bootstrapped by its source, helped the hold node down.
     - low
     - None yet. A faster tail needs more line current, and the column current is already 9.58 uA against 10 uA.
     - Settle bench.
     - Open, in the pending list.
   * - N4
     - Column 3 reads 2.2 to 4.3 mV under column 1 in the dark, as before, and the first read alone gives the same figure.
     - low
     - The fix of O2. The crowbar read showed that the difference lay in the held values, not in the buffers or the bus.
     - Readout bench, column31 and column31_first.
     - Closed with O2: 0.04 to 0.21 mV (sign-off run of 2026-12-24).
