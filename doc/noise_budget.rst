Read noise budget
=================

The column's output is the first read less the crowbar read, and its read noise counts both reads with both channels added as power. The column testbench computes it from ``.noise`` runs of the static column in three states, with every switch that is on replaced by its on-resistance, because the PDK gives a fully-on nfet_g5v0d10v5 negative thermal noise:

- track, with SHR on and CB off, for the held-node spectrum,
- read, with both samples held, CSEL on and CB off, for the differential bus spectrum of the first read (both devices of each select, the pfet and the nfet, become resistors),
- crowbar read, as the read but with CB on, for the crowbar switch.

The parts add as power:

- The track phase is weighted by 4 sin²(πfT), with T = 3.3 us between the ends of the two samples, and integrated from 1 Hz to 10 GHz. It holds the pixel follower and select, the line load with its bias and the sampling switch.
- The read phase (buffer pair, selects, standing sources, bus loads and the IBUS reference) is weighted by 4 sin²(πfT2). Both reads of a column pass through the same devices, so their noise is correlated across the time T2 between the end of the first read and the end of the crowbar read. The testbench takes T2 from the row table, as the larger of the two bus slots' periods, which are both 1.7 us.
- The crowbar switch is on only in the second read, so its noise from the crowbar-read run is taken without weight.
- The frozen buffer noise is counted as described below.

Beside this chain the testbench prints the chain of a single read without the crowbar, with the read phase unweighted (``read_noise_single_uv``, and the read-phase parts with names ending in ``_single``). It also prints the rest of the crowbar-read run without the switch (``noise_crowbar_rest_uv``). The weight assumes that both reads see the same devices, so this figure should match the single read's read phase, and on the schematic it came 3 % under it at tt and ss_hot.

The figures below are from the sign-off run of 2026-12-23 with the transmission-gate select (``signoff run signoff/meadow.toml``, SIGNOFF FAIL on the project's goals, see the pending list), on the extracted pixel and the extracted column: buffer 2 x 20/1 um per device, select 32/0.5 um pfet with a 2/0.5 um nfet beside it, crowbar switch 8/0.5 um, ten load fingers of 0.42/8 um. The bias is the top level's, drawn in the bench as kit devices at the sizes of the sizing code, not extracted: NBIAS comes from a 0.525/8 um reference at 1 uA through the filter (24 nfets of 0.42/20 um in series into 11.4 pF of nfet gate), and each bus line has ten pfet fingers of 0.42/16 um mirrored from a 4.2/16 um reference at 6 uA, with 2 pF. The column before the crowbar read (buffer 2 x 100/5 um, one read) is the sign-off run of 2026-12-23 after the offset sizing.

.. list-table:: Differential read noise by contributor (uV rms)
   :header-rows: 1

   * - Source
     - Before, ss_hot
     - tt
     - ss_hot
     - ff_cold
   * - hold capacitor and switch kT/C
     - 62.7
     - 69.5
     - 76.1
     - 61.1
   * - pixel follower
     - 69.9
     - 67.1
     - 71.7
     - 60.7
   * - pixel select device
     - 16.6
     - 15.0
     - 17.3
     - 12.6
   * - column load
     - 55.9
     - 54.6
     - 57.8
     - 49.3
   * - load bias reference (NBIAS), through the filter
     - 1.4
     - 1.8
     - 1.4
     - 2.5
   * - NBIAS filter chain and capacitors
     - 3.9
     - 4.3
     - 3.9
     - 4.6
   * - buffer pair and select switches, read phase
     - 73.3
     - 69.5
     - 76.1
     - 60.5
   * - bus loads, read phase
     - 20.2
     - 18.5
     - 20.4
     - 16.3
   * - crowbar switch, crowbar read
     - none
     - 8.5
     - 9.4
     - 7.4
   * - buffer noise frozen on the hold node, both channels
     - 77.0
     - 7.1
     - 7.8
     - 6.1
   * - track phase in all
     - 111.6
     - 112.1
     - 120.8
     - 100.2
   * - read phase in all, first read less crowbar read
     - 76.0
     - 72.0
     - 78.8
     - 62.6
   * - total
     - 155.4
     - 133.7
     - 144.8
     - 118.6

The chain now meets 150 uV at every corner, against 126, 143 and 155 uV before. It does not reach the 125 uV goal at tt or ss_hot, and the rest lies where the crowbar cannot reach it: in the track phase the pixel follower (67 to 72 uV), the load (55 to 58 uV) and the sampled kT/C (70 to 76 uV) give 112 to 121 uV together, so even a noiseless read leaves ss_hot at 121 uV. Read once without the crowbar the same column gives 123.5, 133.5 and 109.9 uV (tt, ss_hot, ff_cold), but then the buffer pair's offset stands at 2.0 to 2.8 mV between columns (offset note).

What the crowbar changed, at ss_hot:

- The frozen part fell from 77.0 to 7.8 uV, because the buffer's gate is now 0.045 of the hold capacitance (k, against 1.14 to 1.19 before) and the coupling bench's k is 0.062.
- The read phase stayed near 78 uV. Two reads double the power of the white bus noise, and the weight takes out the 1/f part that a small buffer would otherwise add.
- The sampled kT/C rose from 62.7 to 76.1 uV, because the old buffer's 0.47 pF of gate on the held node had lowered it (design review M1).

The kT/C part is lower than the plan's 99 uV because the switch noise divides between the held node and the column line, which leaves less than two thirds of the power on the held node. The bench measures both capacitances in the track phase with a 1 A AC current at 10 GHz into one node at a time, where the switch's resistance isolates the two. The hand value with them agrees with the noise run to 1.0006 at tt (goal column_ktc_ratio). With exactly 1 pF and 2 pF the same comparison gave 0.772 in an earlier run.

When a sample opens, the hold node floats and the buffer's noise against its gate at that moment is frozen into the node's charge through the buffer's gate capacitance (design review E2). The bench takes the track-phase spectrum of FR against HR, integrates it without the CDS weight, and scales it by k, the reset buffer's gate capacitance (cgs and cgb at the operating point) over the 1 pF hold capacitor, for each of the two channels.

Floating nodes in the noise runs hang on 1e9 ohm resistors to the line, without noise. Through the earlier 1e12 ohm the switches' junction leakage at 85 C pulled the held pair 0.3 V (old column) to 1.4 V (8 um crowbar switch) under the line, so the read phase at ss_hot ran with the buffers at the wrong level (design review N2).

Crowbar weight check
--------------------

The crowbar-weighted read phase was checked twice:

- Where the read-phase spectrum is white above 1/T2 the weight averages 2, so the crowbar read should give √2 times a single read. In the sign-off run the buffer and select share came to 1.401 times its single-read figure at every corner (goal column_crowbar_ratio, 1.25 to 1.5, which a factor of 2 in power either way would miss). The flicker noise below 1/T2 (590 kHz) keeps the ratio just under √2.
- The sizing code's buffer noise deck builds the read path on its own. On the schematic, with the 2 x 10/2 um buffer of the first sizing, it gave 76.8 uV at tt and 79.7 uV at ss_hot for the crowbar read, against 75.4 and 78.7 uV from the testbench (``signoff sim ... column --schematic``), and 55.0 against 54.0 uV and 56.9 against 56.2 uV for a single read.

Levers
------

- The sampled kT/C is set by the 1 pF hold capacitors of the specification and the line's share of the switch noise, and no buffer size moves it much.
- Lengthen the load fingers. The load's gm is 0.77 to 0.85 of the follower's, not well under it as the plan asks, and the load contributes 49 to 58 uV. The line already runs at 0.71 V at full scale at ss_hot, under the 0.8 V that the load needs (goal column_line_min), so a longer load needs more headroom first.
- Raise the pixel follower's gate area beyond 10 um2. Its 1/f noise gives 61 to 72 uV.

Photodiode reset noise
----------------------

The photodiode is not pinned, so the flush and the transfer each leave it at the barrier with a fresh noise sample, and CDS removes only the FD reset noise (second design review, case C3). The readout bench takes it as kT/C of the extracted photodiode (14 fF at tt) at the conversion gain that its sweep measures, 525 to 763 uV at the output over the three corners, several times the whole readout budget, and reads 538 to 777 uV of read noise (readout note, sign-off run of 2026-12-23 with the transmission-gate select). No sizing of the readout can bring that under 150 uV. The figure is an estimate until the photodiode noise study checks it against a noise simulation of the flush and the transfer.
