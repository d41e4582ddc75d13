Read noise budget
=================

The read noise of the column readout is the CDS-weighted integral of the held-node spectrum in the track phase, plus the buffer and bus noise in the read phase, with both channels added as power. The column testbench computes it from ``.noise`` runs of the static column with every switch that is on replaced by its on-resistance. The figures below are from ``signoff run signoff/meadow.toml`` on 2026-12-23, with the extracted pixel and the extracted column (buffer 2 x 100/5 um, select 32/0.5 um, ten load fingers of 0.42/8 um). The bias is the top level's, drawn in the bench as kit devices at the sizes of the sizing code, not extracted: NBIAS comes from a 0.525/8 um reference at 1 uA through the filter (24 nfets of 0.42/20 um in series into 11.4 pF of pfet gate), and each bus line has ten pfet fingers of 0.42/8 um mirrored from a 0.42/8 um reference at 0.5 uA, with 2 pF.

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
     - 66.7
     - 73.5
     - 57.9
   * - bus loads, read phase
     - (with the buffer)
     - 23.3
     - 25.1
     - 20.9
   * - total
     - 140
     - 125.6
     - 136.0
     - 111.5

The filter takes the reference from 113 to 133 uV, fed straight from the diode, down to 1.4 to 2.5 uV. The chain's own thermal noise adds 4 uV, and the real bus loads add 21 to 25 uV that the ideal bus sources of the earlier runs left out. The total is 9 % under the 150 uV of the specification at ss_hot. It still leaves out the buffer noise frozen on the floating hold node when each sample opens (design review E2), about 123 uV differential by the review's estimate, which would put the total near 180 uV. The readout bench must count it, and the read noise row stands in the pending list until it does.

The kT/C part is lower than the plan's 99 uV because the switch noise divides between the 1 pF hold capacitor and the column line (2 pF in the bench plus the extracted wiring), which leaves less than two thirds of the power on the hold capacitor. The bench compares the switch part with the hand value for a 2 pF line at tt, which is the goal column_ktc_ratio. It gave 0.97 on the schematic and 0.772 on the extracted column, which misses its lower bound of 0.8. The hand value leaves out the buffer's gate and the extracted wiring on both nodes, so the goal stands in the pending list until the hand value takes the node capacitances from the run.

Levers
------

- Count the frozen buffer noise (E2), and lower the buffer's coupling to the hold node if it dominates.
- Lengthen the load fingers. The load's gm is 0.77 to 0.85 of the follower's, not well under it as the plan asks, and the load contributes 48 to 56 uV.
- Raise the pixel follower's gate area beyond 10 um2. Its 1/f noise gives 59 to 70 uV.

Photodiode reset noise
----------------------

The photodiode is not pinned, so the flush and the transfer each leave it at the barrier with a fresh noise sample, and CDS removes only the FD reset noise (second design review, case C3). The pixel testbench gives 570 to 800 uV rms of it at the column line over the three corners, several times the whole readout budget. No sizing of the readout can bring a total that includes it under 150 uV. The read noise and dynamic range rows stay in the pending list until the readout bench measures them with this noise counted.
