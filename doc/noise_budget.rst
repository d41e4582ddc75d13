Read noise budget
=================

The read noise of the column readout is the CDS-weighted integral of the held-node spectrum in the track phase, plus the buffer and bus noise in the read phase, with both channels added as power. The column testbench computes it from ``.noise`` runs of the static column with every switch that is on replaced by its on-resistance. The figures below are from ``signoff run signoff/meadow.toml`` on main on 2026-12-22, with the extracted pixel and the extracted column drawn from the sized devices (buffer 2 x 100/5 um, select 32/0.5 um). The bias references and bus loads are bench stimuli: NBIAS comes from a diode-connected nfet 0.42/8 um at 1 uA, PBIAS from a diode-connected pfet 0.42/8 um at 0.5 uA, and each bus has an ideal 5 uA load and 2 pF.

.. list-table:: Differential read noise by contributor (uV rms)
   :header-rows: 1

   * - Source
     - Budget of the architecture plan (85 C)
     - tt
     - ss_hot
     - ff_cold
   * - hold capacitor and switch kT/C
     - 99
     - 57.6
     - 62.9
     - 50.8
   * - pixel follower
     - 70
     - 65.4
     - 69.9
     - 59.2
   * - column load
     - 40 (with the reference)
     - 50.5
     - 53.6
     - 45.6
   * - load bias reference (NBIAS)
     - (with the load)
     - 125.5
     - 133.2
     - 113.2
   * - buffer pair and select switches, read phase
     - 60
     - 66.7
     - 73.5
     - 57.9
   * - total
     - 140
     - 175.5
     - 188.2
     - 156.9

The kT/C part is lower than the plan's 99 uV because the switch noise divides between the 1 pF hold capacitor and the column line (2 pF in the bench plus the extracted wiring), which leaves less than two thirds of the power on the hold capacitor. The bench compares the switch part with the hand value for a 2 pF line at tt, which is the goal column_ktc_ratio. It gave 0.97 on the schematic, 0.81 on the extracted column with 80/5 um buffer fingers and 0.775 with the sized 100/5 um fingers, which misses its lower bound of 0.8. The hand value leaves out the buffer's gate and the extracted wiring on both nodes, so the goal stands in the pending list until the hand value takes the node capacitances from the run.

The total misses the 150 uV of the specification by 26 uV at tt, 38 uV at ss_hot and 7 uV at ff_cold. The reference device dominates, because the bench feeds NBIAS straight from the diode-connected reference and the load copies its noise eight times. The plan filters the NBIAS line of each side below 10 kHz, and that filter is not drawn yet. Without the reference term the totals would be about 127, 136 and 111 uV, which leaves 9 % of margin at ss_hot.

Levers
------

- Filter NBIAS below 10 kHz at the top level, or count its residue. This is the largest lever, about 134 uV at ss_hot.
- Lengthen the load fingers. The sizing code gives a load gm of 0.68 to 0.76 of the follower's, not well under it as the plan asks, and the load contributes 46 to 54 uV.
- Raise the pixel follower's gate area beyond 10 um2. Its 1/f noise gives 59 to 70 uV.
- The bus loads are ideal sources in the bench, so the bus-load noise is not counted yet. The top level must add it.

Photodiode reset noise
----------------------

The photodiode is not pinned, so the flush and the transfer each leave it at the barrier with a fresh noise sample, and CDS removes only the FD reset noise (second design review, case C3). The pixel testbench gives 570 to 800 uV rms of it at the column line over the three corners, several times the whole readout budget. No sizing of the readout can bring a total that includes it under 150 uV. The read noise and dynamic range rows stay in the pending list until the readout bench measures them with this noise counted.
