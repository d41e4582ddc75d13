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

The figures below are from ``signoff run signoff/meadow.toml`` on 2026-12-23 after the offset sizing, with the extracted pixel and the extracted column (buffer 2 x 100/5 um, select 32/0.5 um, ten load fingers of 0.42/8 um). The bias is the top level's, drawn in the bench as kit devices at the sizes of the sizing code, not extracted: NBIAS comes from a 0.525/8 um reference at 1 uA through the filter (24 nfets of 0.42/20 um in series into 11.4 pF of nfet gate), and each bus line has ten pfet fingers of 0.42/16 um mirrored from a 0.42/16 um reference at 0.5 uA, with 2 pF.

.. list-table:: Differential read noise by contributor (uV rms)
   :header-rows: 1

   * - Source
     - Budget of the architecture plan (85 C)
     - tt
     - ss_hot
     - ff_cold
   * - hold capacitor and switch kT/C
     - 99
     - 57.4
     - 62.7
     - 50.6
   * - pixel follower
     - 70
     - 65.5
     - 69.9
     - 59.3
   * - column load
     - 40 (with the reference)
     - 52.7
     - 55.9
     - 47.6
   * - load bias reference (NBIAS), through the filter
     - (with the load)
     - 1.8
     - 1.4
     - 2.5
   * - NBIAS filter chain and capacitors
     - none
     - 4.3
     - 3.9
     - 4.6
   * - buffer pair and select switches, read phase
     - 60
     - 66.6
     - 73.3
     - 57.8
   * - bus loads, read phase
     - (with the buffer)
     - 18.8
     - 20.2
     - 16.9
   * - buffer noise frozen on the hold node, both channels
     - none
     - 69.7
     - 77.0
     - 60.0
   * - total
     - 140
     - 142.9
     - 155.4
     - 126.0

The filter takes the reference from 113 to 133 uV, fed straight from the diode, down to 1.4 to 2.5 uV. The chain's own thermal noise adds 4 uV, and the real bus loads (0.42/16 um fingers since the offset sizing) add 17 to 20 uV that the ideal bus sources of the earlier runs left out.

When a sample opens, the hold node floats and the buffer's noise against its gate at that moment is frozen into the node's charge through the buffer's gate capacitance (design review E2). The bench takes the track-phase spectrum of FR against HR, integrates it without the CDS weight, and scales it by k, the reset buffer's gate capacitance (cgs and cgb at the operating point) over the 1 pF hold capacitor, for each of the two channels. k is 1.14 to 1.19, a little under the review's 1.25, and the frozen part comes to 63 to 81 uV against the review's estimate of 123 uV. With it the total is 145 uV at tt and 158 uV at ss_hot, 5 % over the 150 uV goal there. The goal stands in the pending list.

The kT/C part is lower than the plan's 99 uV because the switch noise divides between the held node and the column line, which leaves less than two thirds of the power on the held node. The bench measures both capacitances in the track phase with a 1 A AC current at 10 GHz into one node at a time, where the switch's resistance isolates the two: 1.47 pF on the held node (the 1 pF capacitor, the buffer's gate and the wiring) and 2.04 pF on the line. The hand value with them is 40.4 uV against 40.6 uV from the noise run at tt (goal column_ktc_ratio, 1.005). With exactly 1 pF and 2 pF the same comparison gave 0.772.

Crowbar weight check
--------------------

We checked the crowbar-weighted read phase twice on the schematic netlists with the buffer at 2 x 10/2 um per device (``signoff sim signoff/meadow.toml column --schematic`` at tt and ss_hot):

- Where the read-phase spectrum is white above 1/T2 the weight averages 2, so the crowbar read should give √2 times a single read. The buffer and select share came to 1.395 times its single-read figure at tt and 1.400 at ss_hot. The flicker noise below 1/T2 (590 kHz) keeps the ratio just under √2.
- The sizing code's buffer noise deck, which builds the read path on its own, gives 76.8 uV at tt and 79.7 uV at ss_hot for the crowbar read of the chosen buffer (sizing report, buffer noise of the kept pairs). The testbench's read phase gives 75.4 and 78.7 uV. For a single read the two give 55.0 against 54.0 uV and 56.9 against 56.2 uV.

Levers
------

- The crowbar read let the buffer gate shrink from about 1.2 to about 0.05 of the hold capacitance, which removes most of the frozen part (design review E2). The buffer gate no longer adds to the held node, though, so the sampled kT/C rises (1.02 pF on the held node on the schematic against 1.47 pF before). A larger hold capacitor is the lever for that part.
- Lengthen the load fingers. The load's gm is 0.77 to 0.85 of the follower's, not well under it as the plan asks, and the load contributes 48 to 56 uV.
- Raise the pixel follower's gate area beyond 10 um2. Its 1/f noise gives 59 to 70 uV.

Photodiode reset noise
----------------------

The photodiode is not pinned, so the flush and the transfer each leave it at the barrier with a fresh noise sample, and CDS removes only the FD reset noise (second design review, case C3). The readout bench takes it as kT/C of the extracted photodiode (14 fF at tt) at the conversion gain that its sweep measures, 520 to 759 uV at the output over the three corners, several times the whole readout budget, and reads 536 to 775 uV of read noise (readout note). No sizing of the readout can bring that under 150 uV. The figure is an estimate until the photodiode noise study checks it against a noise simulation of the flush and the transfer.
