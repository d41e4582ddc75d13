Read noise budget
=================

The read noise of the column readout is the CDS-weighted integral of the held-node spectrum in the track phase, plus the buffer and bus noise in the read phase, with both channels added as power. The column testbench computes it from ``.noise`` runs of the static column with every switch that is on replaced by its on-resistance. The figures below are from ``signoff run signoff/meadow.toml`` on 2026-12-23 after the offset sizing, with the extracted pixel and the extracted column (buffer 2 x 100/5 um, select 32/0.5 um, ten load fingers of 0.42/8 um). The bias is the top level's, drawn in the bench as kit devices at the sizes of the sizing code, not extracted: NBIAS comes from a 0.525/8 um reference at 1 uA through the filter (24 nfets of 0.42/20 um in series into 11.4 pF of nfet gate), and each bus line has ten pfet fingers of 0.42/16 um mirrored from a 0.42/16 um reference at 0.5 uA, with 2 pF.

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

Levers
------

- Lower the buffer's coupling to the hold node (E2), by a smaller buffer gate with the offset taken out by a crowbar read, as the plan suggests.
- Lengthen the load fingers. The load's gm is 0.77 to 0.85 of the follower's, not well under it as the plan asks, and the load contributes 48 to 56 uV.
- Raise the pixel follower's gate area beyond 10 um2. Its 1/f noise gives 59 to 70 uV.

Photodiode reset noise
----------------------

The photodiode is not pinned, so the flush and the transfer each leave it at the barrier with a fresh noise sample, and CDS removes only the FD reset noise (second design review, case C3). The readout bench takes it as kT/C of the extracted photodiode (14 fF at tt) at the conversion gain that its sweep measures, 520 to 759 uV at the output over the three corners, several times the whole readout budget, and reads 536 to 775 uV of read noise (readout note). No sizing of the readout can bring that under 150 uV. The figure is an estimate until the photodiode noise study checks it against a noise simulation of the flush and the transfer.
