Sizing
======

The column sizes are computed by Tcl from the kit's models and a few stated assumptions. ``tclsh sizing/size.tcl build/sizing`` (``make sizing``) runs ngspice once per corner and once for mismatch, then the bus and buffer noise decks of all corners side by side, writes the sizes as a Tcl dict to ``build/sizing/sizes.tcl`` for the column schematic and layout scripts (``set sizes [source build/sizing/sizes.tcl]``), and writes ``build/sizing/report.txt`` beside it. The run exits non-zero and leaves no sizes when a check misses at a locked corner. It took 222 s on two cores (under ``taskset``) on 2026-12-23, with the four corners' bus and buffer decks side by side and one thread each.

The pixel device sizes are read from the pixel schematic, and VTXH, the HOLD level and the row windows from the row timing (``sizing/timing.tcl``), so none is typed twice. Every figure below comes from the run of ``make sizing`` on this branch on 2026-12-23, unless another run is named.

Assumptions
-----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - column line and hold capacitor
     - 2 pF and 1 pF
     - the specification's settling row and the hold capacitor size
   * - largest line step
     - 1.1 V
     - full-scale charge of the pixel testbench (73600 e-) at 14.7 uV/e- is 1.08 V
   * - settling error and window
     - 1 mV in 2.0 us
     - the specification, and the shorter of the SHR and SHS windows
   * - line bias
     - 8 uA, window 5 to 10 uA
     - meadow-column architecture, Budgets
   * - lowest FD level at tt
     - 2.4 V
     - pixel testbench at tt, full-scale charge
   * - FD capacitance
     - 8.2 fF
     - pixel testbench at tt
   * - barrier current
     - 1 pA
     - see below
   * - barrier margin
     - 0.2 V
     - design review, R1
   * - bus settling
     - 0.1 mV within each read window less 0.05 us
     - the benches read 0.05 us before CSEL falls
   * - bus lines on one PBIAS
     - 4
     - the top level
   * - buffer gain flatness
     - least over greatest incremental gain at least 0.97 over the hold range
     - chosen here, to keep the buffer's curvature small beside the transfer's
   * - buffer noise share
     - least gate area within 2 % of the quietest candidate
     - chosen here
   * - column select on-resistance
     - at most 1 kohm at a 2.1 V bus
     - 2 ns on the 2 pF bus, and 10 mV of drop at 10 uA
   * - mismatch sample
     - 200 devices of each kind, seed 1
     - chosen here

The corners are the locked ones (tt 27 C, ss 85 C, ff -40 C, all at 5 V) and the crossing with the least barrier margin in the corner crossings note (ff, 85 C, 4.5 V). The crossing is printed with its verdict and gates nothing.

Results
-------

.. list-table:: kT/C of one 1 pF hold capacitor
   :header-rows: 1

   * - Temperature
     - One capacitor
     - CDS difference
   * - 300 K
     - 64.36 uV
     - 91.02 uV
   * - 358 K
     - 70.30 uV
     - 99.43 uV

The hold capacitor (16 units of 5.44 x 5.44 um) comes to 999.94 fF with the kit's MIM density (2 fF/um2) and edge growth (0.15 um), 0.006 % under 1.00 pF. The kit's low and high capacitor corners give 860 fF and 1153 fF.

.. list-table:: Column line settling at 8 uA, 1.1 V into 3 pF
   :header-rows: 1

   * - Corner
     - Slew
     - Time constant
     - 7.0 time constants
     - Total
   * - tt
     - 0.413 us
     - 86.8 ns
     - 0.608 us
     - 1.020 us
   * - ss_hot
     - 0.413 us
     - 103.8 ns
     - 0.727 us
     - 1.139 us
   * - ff_cold
     - 0.413 us
     - 68.5 ns
     - 0.479 us
     - 0.892 us

The time constant is 3 pF times the resistance into the line, taken from a 1 Hz AC run of the follower (MSF with its body effect, MSEL in series) on an ideal load. Of the two FD levels (lowest and reset) the larger one is used. At 5 uA the slowest total is 1.555 us (ss_hot). A load cut to a tenth (0.8 uA) takes 4.125 us to slew and fails at every corner. The count of time constants is ln(1.1 V / 1 mV), counted from the whole step after the whole slew, so the total is an upper bound.

.. list-table:: TX barrier under VTXH = 2.55 V at 1 pA
   :header-rows: 1

   * - Corner
     - Lowest FD
     - Barrier
     - Margin
     - Highest VTXH for 0.2 V
   * - tt
     - 2.400 V
     - 2.027 V
     - 0.373 V
     - 2.765 V
   * - ss_hot
     - 2.413 V
     - 2.101 V
     - 0.312 V
     - 2.691 V
   * - ff_cold
     - 2.369 V
     - 1.925 V
     - 0.443 V
     - 2.848 V
   * - ff, 85 C, 4.5 V
     - 2.116 V
     - above 2.023 V
     - under 0.093 V (fails, not gated)
     - 2.171 V

The first run of this code had VTXH at 2.7 V, which missed the 0.2 V margin at ss_hot by 8 mV (0.192 V), so the run failed and VTXH was lowered to 2.65 V in the row timing. The flush's bias charge (readout note) later took FD about 0.1 V lower at full scale, and the pixel testbench then read a barrier margin of 0.154 V at ff, 85 C, 4.5 V, under its 0.2 V goal. VTXH is now 2.55 V, which gave 0.229 V there (``signoff sim`` of the pixel bench, 2026-12-23). The table is from the run of 2026-12-23 with 2.55 V and the flushed reset, whose soft part lasts 0.64 us. The sizing code's lowest FD level still leaves the bias charge out. The highest VTXH that holds the margin at the locked corners is 2.691 V. With the low-supply crossing as well it is 2.171 V. The crossing is not gated here, because the specification is written at 5 V and the pixel testbench carries the crossing as a stretch row.

.. list-table:: Vgs mismatch, 10/10 um diode-connected at 2 uA, tt_mm
   :header-rows: 1

   * - Device
     - Sigma
     - A
     - Standard error of A
   * - nfet_g5v0d10v5
     - 0.897 mV
     - 8.97 mV um
     - 0.45 mV um
   * - pfet_g5v0d10v5
     - 1.339 mV
     - 13.39 mV um
     - 0.67 mV um

The kit declares threshold mismatch coefficients of 8.2 mV um for the nfet and 12.0 mV um for the pfet, and our one-seed figures lie 1.7 and 2.1 standard errors above them.

The dark offset between two columns is then estimated at each locked corner from the same coefficient, for the buffer pair, the two standing sources and the bus loads, and must stay under the specification's 1 mV between neighbouring columns. The model and its comparison with the offset bench are in the offset note. An extra deck per corner gives gm/I of the follower at the standing current and with the bus current added, of a standing source and of a bus load, from two operating points 1 % apart, and the follower's gate capacitance to its source and well at 1 kHz with its source held. The first read alone carries the follower's threshold, the standing sources through 1 + k and the bus loads. The crowbar read sees the same follower and bus load with the hold nodes shorted, so the column's output, the first read less the crowbar read, keeps only k times the standing and bus load terms.

.. list-table:: Dark offset estimate without the pixel pedestal, buffer 2 x 20/1 um
   :header-rows: 1

   * - Corner
     - k
     - First read alone, neighbours
     - Crowbar read, one bus
     - Crowbar read, neighbours
   * - tt
     - 0.0429
     - 3.000 mV
     - 0.021 mV
     - 0.022 mV
   * - ss_hot
     - 0.0430
     - 3.000 mV
     - 0.021 mV
     - 0.022 mV
   * - ff_cold
     - 0.0425
     - 3.001 mV
     - 0.021 mV
     - 0.022 mV

The first read alone would miss 1 mV three times over with this buffer, which is why the buffer could shrink only with the crowbar read.

.. list-table:: Column sizes written to the sizes dict
   :header-rows: 1

   * - Part
     - Device
     - Size
   * - line load
     - nfet_g5v0d10v5
     - ten fingers of 0.42/8 um, against a 0.525/8 um reference at 1 uA
   * - bus loads and IBUS reference
     - pfet_g5v0d10v5
     - ten fingers of 0.42/16 um per bus line (6 uA), against one 4.2/16 um reference at 6 uA
   * - standing sources
     - pfet_g5v0d10v5
     - 0.42/16 um each (0.6 uA), from the IBUS reference
   * - NBIAS filter
     - nfet_g5v0d10v5
     - 24 nfets of 0.42/20 um in series, two nfet gate capacitors of 100/20 um
   * - sampling switches SHR, SHS
     - nfet_g5v0d10v5
     - 2.0/0.5 um
   * - line hold
     - nfet_g5v0d10v5
     - 2.0/0.5 um, gate 1.5 V under VDD
   * - hold capacitors CR, CS
     - cap_mim_m3_1
     - 16 units of 5.44 x 5.44 um each
   * - buffer pair
     - pfet_g5v0d10v5
     - two fingers of 20/1 um per device, two rows
   * - column select nfets, beside the pfets
     - nfet_g5v0d10v5
     - 2.0/0.5 um
   * - crowbar switch
     - nfet_g5v0d10v5
     - 8/0.5 um
   * - column select
     - pfet_g5v0d10v5
     - 32/0.5 um

The line load carries 7.47 to 8.01 uA at the locked corners with the line at its lowest and highest levels. Its gm is 0.77 to 0.85 of the follower's, which is not well under it. The sampling switch is at most 1.93 kohm at a 2.2 V line, 1.9 ns into 1 pF, under a tenth of the fastest line time constant. The column select at 32 um is 804 ohm at ss_hot with its n-well at VDD.

Row table and line hold
-----------------------

The row table checks need no simulation. Each sample keeps its 2.0 us. Each bus reads four windows of 0.8 us after the signal sample: the first reads of both slots (from 6.45 and 7.3 us) and then, with CB closed from 8.11 us, the crowbar reads in the same slot order (from 8.15 and 9.0 us). Each window starts after the edge of the one before it has ended, and the last ends at 9.81 us, 1.19 us before the next SEL. CB opens at 10.4 us, after its last read and inside the precharge, so its turn-off charge lands on the held line. HOLD rises 0.14 us after SHS is off (0.1 us is required, design review G4). The park pulse (RST from 6.6 us, VDDPIX low from 6.6 to 6.8 us) starts after HOLD is up and RST falls before VDDPIX returns. The precharge (SHR and SHS from 10.0 to 11.4 us) starts after the last read and ends before HOLD is released in the next row (design review D3 and H1). HOLD is released at 0.5 us, after the VDDPIX pulse and before RST ends. Its clamp window starts with SHR, after the release, and ends 0.05 us after SHR, so its edge does not reach the reset sample, and before TX rises. In the frame flush VDDPIX is low for the fill window, TX is up when the fill starts, falls at least one edge after VDDPIX is back (the spill) and before RST falls. The run fails when any of these misses. The four reads made the row 11 us long, against 10 us with two reads, because the bus needs about 0.7 us to settle to 0.1 mV (below).

The line hold is a 2.0/0.5 um nfet from VDD with its gate 1.5 V under VDD (3.5 V at 5 V). The clamp level is its source against the eight-finger line load, and the line's reset level is the follower on the same load with FD at the reset level.

.. list-table:: Line hold, released at 0.51 us, RST ending at 1.00 us
   :header-rows: 1

   * - Corner
     - Line reset level
     - Clamp
     - Clamp above reset
     - Lowest HOLD level
     - Settling after release
   * - tt
     - 2.063 V
     - 2.251 V
     - 188 mV
     - 3.286 V
     - 0.350 us
   * - ss_hot
     - 2.030 V
     - 2.221 V
     - 191 mV
     - 3.280 V
     - 0.411 us
   * - ff_cold
     - 2.080 V
     - 2.274 V
     - 194 mV
     - 3.281 V
     - 0.289 us
   * - ff, 85 C, 4.5 V
     - 1.838 V
     - 1.912 V
     - 73 mV
     - 2.916 V
     - 0.306 us

The settling time is the slew of the clamp-to-reset step at the corner's load current into the 2 pF line, then ln(step / 1 mV) time constants of the follower's output resistance, as for the samples, and it must end before RST does (0.49 us after the release). It covers the fall that the release causes and nothing more. The line does not stand still at the end of RST, because the soft reset is still raising FD by 0.13 to 0.31 mV/ns then and RST's fall drags FD down by about 40 mV (design review G3), so the samples themselves are judged by the settle bench. With a fixed 3.5 V HOLD level the clamp stood 510 mV above the reset level at 4.5 V and its fall took 0.544 us, which is why the level follows the supply.

Through each reset sample HOLD sits 2.3 V under VDD, so the same device catches the line of an overexposed pixel, whose photodiode spills into FD during the sample (readout note). The clamp must stay shut at the line's reset level and still sit above the line's designed swing, so that such a pixel reads at least full scale. The line's reset level here is taken with RST still high, and RST's fall takes the line about 0.17 V lower in the pixel testbench, so the margin asked is 0.4 V. The clamp's weak-inversion current is then a few nA, which the follower's gm turns into well under 0.1 mV.

.. list-table:: Clamp through the reset sample, HOLD 2.3 V under VDD
   :header-rows: 1

   * - Corner
     - Line reset level
     - Line swing
     - Clamp
     - Under the reset level
     - Above the swing
   * - tt
     - 2.070 V
     - 1.258 V
     - 1.554 V
     - 516 mV
     - 297 mV
   * - ss_hot
     - 2.045 V
     - 1.248 V
     - 1.533 V
     - 512 mV
     - 285 mV
   * - ff_cold
     - 2.080 V
     - 1.265 V
     - 1.568 V
     - 513 mV
     - 302 mV
   * - ff, 85 C, 4.5 V
     - 1.834 V
     - 1.232 V
     - 1.220 V
     - 615 mV
     - -12 mV (fails, not gated)

With HOLD at 2.1 V under VDD the clamp stood only 0.17 V under the line in the pixel testbench, and the FD step case read 2.3 mV against its 0.5 mV goal, because the clamp then shares the line with the follower during the reset sample.

NBIAS filter
------------

The line loads' gate line is filtered by a chain of 24 nfets of 0.42/20 um in series, each with its gate at VDD, into two nfet gate capacitors of 100/20 um with their channels at VSS. Each chain element sits at the NBIAS level (1.39 V at tt) with no current, so the chain is 24 times one element's on-resistance. L is the kit's longest model bin (20.2 um), which is why the chain is long.

.. list-table:: NBIAS filter, pole against the 10 kHz limit
   :header-rows: 1

   * - Corner
     - One element
     - Chain
     - Capacitance
     - Pole
   * - tt
     - 223 kohm
     - 5.36 Mohm
     - 11.38 pF
     - 2.61 kHz
   * - ss_hot
     - 339 kohm
     - 8.14 Mohm
     - 11.35 pF
     - 1.72 kHz
   * - ff_cold
     - 134 kohm
     - 3.22 Mohm
     - 11.42 pF
     - 4.33 kHz
   * - ff, 85 C, 4.5 V
     - 297 kohm
     - 7.14 Mohm
     - 11.33 pF
     - 1.97 kHz

The capacitors were pfet gates with their channels at VDD until the PSRR bench found that NBIAS then carried VDD's ripple above the pole (design review O1). As nfet gates at VSS they give within 0.4 % of the same capacitance.

The line load is ten unit fingers of 0.42/8 um, so that a fault can leave one of them (a tenth), against a reference finger of 0.525/8 um at the top level that takes IBIAS (1 uA). That gives 7.47 to 8.01 uA over the locked corners and both line levels. The bus loads are ten fingers of 0.42/16 um on each bus line, mirrored from the IBUS reference (6 uA into a 4.2/16 um pfet), which also sets each follower's standing current through a 0.42/16 um source at 0.6 uA. The reference runs at ten times the standing current, because every bus step kicks PBIAS through the bus loads' gate overlap, and the old 0.5 uA reference in strong inversion took about 1 us to bring it back (design review M2). It takes 6 uA rather than 5 uA because a bus that an overexposed column has left near 1.15 V must come back up to a dark column's level within the next window (design review T1).

Buffer and bus load
-------------------

The crowbar read takes the buffer pair's offset out, so the buffer is sized for noise and the bus for its read windows. Each candidate (two fingers per device, at L of 1 and 2 um) is run at every corner with each bus load width on two columns of one bus line, with the column select as a pfet and an nfet side by side. Three cases are run: a bus rising from a column that holds 0 V, as an overexposed signal sample leaves it, to one at the high hold level, the same step falling, and an idle bus that has floated up on its load since the last row and falls to 0 V. All four bus lines of the top level step together and kick the one PBIAS line, so each case has a PBIAS of its own from a quarter of the reference. A candidate must settle to 0.1 mV within the 0.75 us up to the read moment at every locked corner, its least incremental gain over the hold range must be at least 0.97 of its greatest, and the bus swing from the reset sample's clamp level down to 0 V must be at least 1.05 times the swing over the designed hold range, so that an overexposed pixel reads above full scale. For each buffer the narrowest bus load that settles is kept.

.. list-table:: Bus settling, gain flatness and overexposed swing, worst over the locked corners (ss_hot in every row)
   :header-rows: 1

   * - Buffer finger W/L (um)
     - Settling, 0.42 um bus fingers
     - Settling, 0.63 um bus fingers
     - Least over greatest gain
     - Overexposed swing ratio
   * - 5/1
     - 0.788 us
     - 0.936 us
     - 0.993
     - 1.224
   * - 10/1
     - 0.744 us
     - 0.896 us
     - 0.993
     - 1.225
   * - 20/1
     - 0.722 us
     - 0.870 us
     - 0.990
     - 1.226
   * - 5/2
     - 0.890 us
     - 1.006 us
     - 0.994
     - 1.228
   * - 10/2
     - 0.806 us
     - 0.952 us
     - 0.994
     - 1.228
   * - 20/2
     - 0.762 us
     - 0.912 us
     - 0.994
     - 1.228

The rising step from 0 V is the slowest case with 0.42 um fingers, and the idle case with 0.63 um fingers, whose larger overlap kicks PBIAS harder. Only 10/1 and 20/1 um settle in time. Fingers at L of 5 um (5, 10 and 20 um, and the old 100 um) took 0.83 to 1.15 us in a run of this code on 2026-12-23 and are no longer in the list. With the select pfet alone the bus stopped near 1.53 V at ss_hot, the overexposed swing ratio was 0.81 to 0.97 for these candidates and the gain fell at the bottom of the hold range, which is why each select has an nfet beside it (design review N1). Before the 0 V step was added to the screen, the chosen buffer was 2 x 10/2 um, and a bus left near 1.15 V by an overexposed column came back 3 mV short of a dark column's level at ss_hot in the review's schematic deck (design review T1).

The noise of each kept pair is then run. The read copy has the gate on a source at the high hold level, the select as the pfet's on-resistance and the bus load, and its spectrum is weighted by 4 sin²(pi f T) with T = 1.7 us between the first and the crowbar read. The track copy gives the buffer's noise against its gate, which a sample freezes on the hold node through k. The sample copy puts the sampling switch between a 2 pF line, driven through the follower's output resistance without noise, and the 1 pF hold capacitor with the buffer's gate on it, and weights the held node by the CDS period (3.3 us). That last part is why a large gate helped the old column: its 0.47 pF on the hold node took the switch's sampled noise from about 81 to about 63 uV (design review M1). With the old buffer the same copies gave 148.7 uV at ss_hot, in a run of this code on 2026-12-23 before the 0 V step was added.

.. list-table:: Buffer noise at ss_hot, uV rms, both channels, 0.42 um bus fingers
   :header-rows: 1

   * - Buffer finger W/L (um)
     - k
     - One read
     - First read less crowbar read
     - Frozen
     - Sampled kT/C
     - Total
   * - 10/1
     - 0.024
     - 59.8
     - 83.2
     - 9.8
     - 81.3
     - 116.8
   * - 20/1
     - 0.045
     - 56.3
     - 78.9
     - 12.9
     - 81.1
     - 113.9

The choice is 20/1 um, 40 um of W per device at 113.9 uV. 10/1 um (116.8 uV) is not within 2 % of it. Its coupling k is 0.045, against 1.21 to 1.24 for the old buffer. The read term is white noise of the buses (the weighted read is 1.40 times the single read, close to the root of 2), so no candidate takes it much below 77 uV. The track-phase parts that the buffer does not touch (pixel follower, load, filtered reference) are not in this table, and the column bench adds them.

Held node noise
---------------

At tt the sizing code runs ``.noise`` on a static slice of the column and turns the held node's rms into the amplitude of a trnoise source in series with the pixel follower, then runs a transient with that source and fails when the two disagree by more than 20 %. The run of 2026-12-23 gave 138.6 uV from ``.noise`` and 143.6 uV from the transient (1.036), with 1827 uV at a 1 ns step. The method is in the settling note.

How the barrier is found
------------------------

The barrier is the source level at which MTX, with its gate at VTXH and its drain at the lowest FD level, carries 1 pA. At 1 pA an FD that sat on the barrier would lose 0.12 mV over the 1 us TX pulse, a tenth of the settling error. The result depends on this choice: at 10 pA the same run's tables give 0.345, 0.300 and 0.397 V at tt, ss_hot and ff_cold.

- The reset level is the source level at which MRST (gate and drain at VDD) carries the current that ends the soft part of the reset, C_FD·n·kT/q over its length with n = 1.5. The soft part runs from the end of the VDDPIX pulse to the end of RST (0.64 us).
- The lowest FD level of a corner is the pixel testbench's 2.4 V at tt moved by that corner's reset level against the tt one. This keeps the swing and the RST feedthrough that the testbench saw at tt. The conversion gain spread at the crossings (17.3 to 18.8 uV/e-) moves the swing by about 0.04 V, which this method does not follow.
- The drain of MTX sits at the lowest FD level, because DIBL moves the barrier by about 45 mV per volt of drain. Points within 3 kT/q of the drain are dropped, since there the drain pinches the current off. A barrier above that limit is reported as "above", and its margin as under 3 kT/q.
- The highest VTXH is the gate voltage at which MTX carries 1 pA with its source 0.2 V under the lowest FD level.

The pixel testbench measures the margin as the lowest FD level against the PD level at the end of the transfer, which corresponds to a current of about 1 nA through TX. That is why its margins (0.70 V at tt, 0.30 V at ff, 85 C, 4.5 V in the corner crossings note) are larger than these.

Cross-check
-----------

``tclsh sizing/crosscheck.tcl build/sizing-check``, run once on 2026-12-22, checks kT/C and the settling figures with a second calculation on the kit models.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sizing code
     - Second calculation
   * - kT/C at 300 K
     - 64.36 uV
     - 64.357 uV
   * - kT/C at 358 K
     - 70.30 uV
     - 70.303 uV
   * - slew rate at 8 uA, tt
     - 2.667 V/us
     - 2.634 V/us
   * - slew rate at 8 uA, ss_hot
     - 2.667 V/us
     - 2.594 V/us
   * - tail time constant, tt
     - 82.7 to 86.8 ns
     - 84.0 ns
   * - tail time constant, ss_hot
     - 98.1 to 103.8 ns
     - 99.6 ns
   * - settling to 1 mV, tt
     - 1.020 us
     - 0.810 us
   * - settling to 1 mV, ss_hot
     - 1.139 us
     - 0.899 us

The NBIAS filter's pole was compared once with an AC run of the whole filter (``sizing/crosscheck.tcl``, 2026-12-23, run again with the capacitors' channels at VSS): the reference diode at 1 uA, the 24-element chain, both gate capacitors and the gates of the 40 load fingers. NBIAS falls 3 dB at 2.36, 1.57 and 3.84 kHz at tt, ss_hot and ff_cold, against 2.61, 1.72 and 4.33 kHz from the sizing code's R times C. The sizing code leaves out the load gates (about 1 pF), so its pole is 10 to 13 % high, on the side of the 10 kHz limit.

The clamp and the line's reset level were compared once with the rows bench on the extracted pixel and column (sign-off run of 2026-12-23). The held line 0.05 us before the release reads 2.258, 2.232 and 2.276 V at tt, ss_hot and ff_cold, within 11 mV of the sizing code's clamp (2.251, 2.221 and 2.274 V). The line at the end of RST reads 2.027, 1.976 and 2.059 V, 21 to 54 mV under the sizing code's reset level, because the soft reset is still rising there (design review G3). The clamp therefore stands 217 to 256 mV above the line at the end of RST in the bench, against 188 to 194 mV in the sizing code, with the same sign and order.

The kT/C check is an ngspice .noise run of a 10 kohm resistor into the 16 kit MIM units, integrated from 1 Hz to 10 THz. The settling check is a transient of MSF and MSEL driving 3 pF against an ideal 8 uA load, with FD falling 1.36 V from its reset level (a 1.10 V step on the line at tt, 1.09 V at ss_hot). Its slew rate is taken between 0.9 V and 0.3 V from the final value and its tail time constant between 10 mV and 1 mV. The sizing code's range for the time constant spans its two FD levels. Both parts agree within 3 %, and the sizing total lies 26 to 27 % above the transient, as an upper bound should.

Not covered
-----------

- The conversion gain, full well and photodiode reset noise from the extracted capacitances are not coded yet.
- The sampling switch charge injection and the capacitor mismatch are not in the offset estimate. The offset bench holds them.
- The column select limit is a stated assumption, not derived from the bus load.
- The buffer candidates' noise is run on a slice of the column, not on the extracted cell. The column bench holds the chain on the extracted cell.
