Column offset and supply rejection
==================================

The dark output of a column is OUTR minus OUTS with both hold capacitors holding the same dark level, so whatever differs between the two channels, or between two columns, is offset. CDS removes the pixel follower and the line load, because both samples pass through them. We count four terms that remain:

- the buffer pair, whose threshold mismatch appears at the output one for one;
- the two standing sources, whose current sets the follower's source-gate voltage when the sample opens;
- the two bus loads of each bus, whose current sets it in the read, and which columns on one bus share;
- the pixel pedestal (TX and RST charge and mismatch), averaged over a column's four rows.

Columns 0 and 2 share the bottom bus and columns 1 and 3 the top one, so neighbouring columns also differ by their bus loads (second review C2).

Buffer coupling
---------------

The follower's gate capacitance to its source and well is about as large as the hold capacitor, and the well is tied to the source. When CSEL closes, the follower current steps from the standing current (0.5 uA) to standing plus bus current (5.5 uA), its source-gate voltage rises, and the floating hold node follows by k times that step. The output is then

   out = hold + (1 + k) Vsg(read) - k Vsg(sample)

A relative current error d moves Vsg by d over the follower's gm/I. A bus-load error acts in the read only. A standing-source error acts in both phases, with opposite signs, and the sample phase dominates because the follower is in weak inversion at 0.5 uA. The current error itself is gm/I of the source times its threshold error. In strong inversion that falls as 1/L whatever the width, so a longer source helps and a wider one does not.

The coupling bench (``benches/coupling.tcl``) settles design review E1 on the extracted pixel and column. It runs one row with the standing sources on and with their ends opened, shifts the reset channel's standing-source gate by 10 mV, and measures the buffer gate capacitance against the rest of the hold node by AC.

.. list-table:: Coupling bench, extracted pixel and column
   :header-rows: 1

   * - Figure
     - 0.42/8 um sources (run of 2026-12-23, before the change)
     - 0.42/16 um sources (sign-off run of 2026-12-23)
   * - k, hold step over source step when CSEL closes
     - 1.21 to 1.25
     - 1.21 to 1.24
   * - hold node step when CSEL closes
     - 134 to 194 mV
     - 137 to 201 mV
   * - difference of the two channels' steps
     - not recorded here
     - 1.0 to 1.4 mV
   * - output shift over standing gate shift
     - 0.100 to 0.105
     - 0.069 to 0.073
   * - dark offset from both standing sources
     - 1.03 to 1.08 mV
     - 0.50 to 0.53 mV

The step is there as the review found it, so E1 holds on the extracted cells. With the sources opened, the hold node steps by 0.95 to 1.20 V when CSEL closes, because the follower then starts from no current at all. That is why the standing current stays.

Sizing
------

We kept the column's architecture and sized for the budget. The standing sources and the bus loads copy the IBUS reference at one length, which went from 8 to 16 um. 16 um is the longest length at which both standing sources still fit the 20 um pitch, in two rows. The buffer pair stays at 2 x 100/5 um per device (0.6 mV). A larger buffer would raise k and with it the frozen buffer noise (design review E2).

The sizing code now estimates the dark offset from the measured mismatch coefficient (13.39 mV um for the pfet), from gm/I of each device taken from two operating points 1 % apart in current, and from k taken as the follower's gate capacitance to its source and well over the hold capacitor. The pixel pedestal and the switch charge are left out. Its k (0.94 to 0.96) is smaller than the coupling bench's, which divides the hold step by the source step on the extracted cells.

.. list-table:: Sizing code estimate at tt, one device's threshold sigma and the output per volt of it
   :header-rows: 1

   * - Term
     - 0.42/8 um
     - 0.42/16 um
   * - standing source, sigma and sensitivity
     - 7.30 mV, 0.093
     - 5.16 mV, 0.064
   * - bus load, sigma and sensitivity
     - 2.31 mV, 0.272
     - 1.63 mV, 0.187
   * - columns on one bus
     - 1.13 mV
     - 0.76 mV
   * - neighbouring columns
     - 1.44 mV
     - 0.87 mV

The estimate is a check in the sizing code against the specification's 1 mV, between neighbours at each locked corner (0.87 to 0.88 mV with the present sizes).

Offset bench
------------

The offset bench (``benches/offset.tcl``) runs a warm-up row and then one dark frame on the extracted meadow_top with both buses and 2 pF on each column line and bus line, at 40 fixed seeds at each corner. Each pixel's dark output is its first read less its crowbar read, and each column's dark output is its mean over its four rows. The bench prints the difference of two columns over the square root of 2 for each bus and for columns 0 and 1 and 2 and 3, and the pixel pedestal as the difference of two pixels of column 0 over the square root of 2. Sign-off takes the sigma of these over the 40 samples. A pair's sigma is taken about the pair's own mean, so it holds only the random part of the offset. The specification's column-to-column offset counts every difference between the columns, the part that every chip shares included, so the bench also prints ``column_variance_mv2``, the variance of the run's four column dark outputs about their own mean with n - 1 = 3, and sign-off takes its mean over the 40 samples, which is the pooled sigma squared (row dark_offset_columns, at most 1 mV2). A sample took 5.3 to 5.4 s on two cores before the crowbar read (3 min 33 s to 3 min 36 s for 40 in ``signoff sim`` runs of each corner on 2026-12-23), against the plan's 8 s.

The crowbar read shorts HR and HS, so it carries the buffer pair's and the bus loads' offsets and the subtraction takes them off. The bench prints each of the four pair figures twice more, from the first read alone (``dark_offset_bottom_first_mv`` and so on) and from the crowbar read alone (``dark_offset_bottom_crowbar_mv``), and the output pair is exactly the first less the crowbar one. The crowbar read does not see what differs between the two channels at the samples: the standing sources' part frozen on the hold nodes, the switch charge, the hold capacitors and the pixel pedestal, so we expect those to remain.

.. list-table:: Dark offset over 40 seeds with the crowbar read, sign-off run of 2026-12-24: pair sigma (rows dark_offset_bottom, _top, _01 and _23, at most 1 mV), pixel pedestal sigma, and the mean column variance (row dark_offset_columns, at most 1 mV2) with its square root
   :header-rows: 1

   * - Corner
     - columns 0 and 2
     - columns 1 and 3
     - columns 0 and 1
     - columns 2 and 3
     - pixel pedestal
     - column variance
   * - tt
     - 0.200 mV
     - 0.230 mV
     - 0.214 mV
     - 0.160 mV
     - 0.381 mV
     - 0.064 mV2 (0.25 mV)
   * - ss_hot
     - 0.309 mV
     - 0.291 mV
     - 0.273 mV
     - 0.215 mV
     - 0.506 mV
     - 0.087 mV2 (0.29 mV)
   * - ff_cold
     - 0.144 mV
     - 0.182 mV
     - 0.167 mV
     - 0.145 mV
     - 0.258 mV
     - 0.076 mV2 (0.28 mV)

From the first read alone the same pairs give 1.82 to 2.92 mV at every corner, and from the crowbar read alone 1.81 to 2.85 mV, so the crowbar read takes off a tenfold larger offset than the one it leaves. That is the 2 x 20/1 um buffer's own offset, which no longer has to be small. What remains follows the pixel pedestal: half the pedestal's sigma (the column mean of four pixels) with the sizing code's crowbar estimate of 0.022 mV added as power gives 0.192, 0.254 and 0.131 mV at tt, ss_hot and ff_cold, against 0.160 to 0.230, 0.215 to 0.309 and 0.144 to 0.182 mV from the bench. With the first read alone the sizing code estimates 3.0 mV between neighbours, against 2.0 to 2.8 mV from the bench.

A schematic run at tt with 40 seeds (``signoff sim signoff/meadow.toml offset --corner tt --schematic --samples 40``, 2026-12-23, buffer 2 x 10/2 um of the first sizing) gave 0.17 to 0.26 mV, against 2.60 to 2.93 mV from the first read alone.

.. list-table:: Dark offset sigma over 40 seeds before the crowbar read, sign-off run of 2026-12-23 (pair rows dark_offset_bottom, _top, _01 and _23, at most 1 mV)
   :header-rows: 1

   * - Corner
     - columns 0 and 2
     - columns 1 and 3
     - columns 0 and 1
     - columns 2 and 3
     - pixel pedestal
   * - tt
     - 0.677 mV
     - 0.759 mV
     - 0.882 mV
     - 0.900 mV
     - 0.348 mV
   * - ss_hot
     - 0.719 mV
     - 0.813 mV
     - 0.925 mV
     - 0.917 mV
     - 0.454 mV
   * - ff_cold
     - 0.652 mV
     - 0.720 mV
     - 0.869 mV
     - 0.886 mV
     - 0.256 mV

These figures predate the crowbar read (one read a column, 2 x 100/5 um buffer). With the 0.42/8 um sources and loads, the same bench at tt had given 1.26, 1.28, 1.63 and 1.47 mV and a pedestal of 0.36 mV. The sigma of 40 samples has a relative standard error of about 11 %.

The sizing code's estimate, with half the measured pedestal added as power, gives 0.78 mV on one bus and 0.89 mV between neighbours at tt, against 0.68 to 0.76 mV and 0.88 to 0.90 mV from the bench. Before the change it gave 1.14 and 1.45 mV against 1.26 to 1.28 and 1.47 to 1.63 mV. It agrees within 16 % in every case, which is our comparison of the offset figures with a second method. Its standing sensitivity is 7 to 12 % under the coupling bench's.

Without mismatch (``signoff sim signoff/meadow.toml offset --samples 0`` on 2026-12-24) the four column dark outputs lie within 0.34, 0.31 and 0.50 mV of each other at tt, ss_hot and ff_cold, a column variance of 0.024, 0.020 and 0.044 mV2. The mean column variance over the seeds is about this systematic part plus the mean square of the four pair sigmas: 0.065, 0.096 and 0.069 mV2 at tt, ss_hot and ff_cold against 0.064, 0.087 and 0.076 mV2 from the bench, which is our comparison of the column variance with a second figure.

The dark output follows the capacitance of each photodiode and FD and the charge that moving lines couple into them, so the columns agree only where their pixels and hold nodes have the same surroundings. In the extracted top each photodiode couples by 0.071 fF to the column line on its left, which for the first column is the array's edge line on COL[0]; the HS node of one column and the HR node of its neighbour couple by 0.024 fF through the column's edge shields; and the first column's photodiodes and the last column's FD see 0.05 and 0.04 fF more of the array's VSS ring than the inner columns see of their neighbours (top level note, column block note).

Supply rejection
----------------

The PSRR bench (``benches/psrr.tcl``) reads three dark frames on the extracted top with a 50 mV sine at 10 kHz in series with VDD, then with VDDPIX, and once without ripple. The row drives, CB, HOLD and the bias currents stay clean. Each column's outputs (first read less crowbar read), less those of the quiet run, are fitted with a level for each array row and a sine and cosine at 10 kHz, and the rejection is the ripple amplitude over the largest fitted amplitude. The sine's phase is taken at the first read, which the crowbar read follows by the same 1.7 us in every row, so the amplitude does not depend on that choice.

The post-processing script (``benches/psrr_post.py``) fails without a figure when a read names a column or row outside the 4x4 array, a negative moment or one read twice, when a column's reads span less than one ripple period, and when the fit's condition number exceeds 100, so that reads which keep the ripple's phase nearly fixed within each row fail instead of giving an amplitude swamped by the tables' rounding. The bench's reads give a condition number of 1.67. ``tests/psrr_bench.test`` holds a case at 111.4 that fails and one at 92.8 that passes.

The first run found VDD's rejection at 8.9 dB at tt. The NBIAS filter capacitors were pfet gates with their channels at VDD, so above the filter's pole NBIAS carried VDD's ripple, and the line loads turned it into 18 mV at the output. The capacitors are now nfet gates of the same size with their channels at VSS (11.4 pF, the filter's pole unchanged), and the array's n-well ring, which took VDD through the capacitors' ring, reaches the VDD trunk on metal 4.

.. list-table:: Supply rejection at 10 kHz, stretch goal 40 dB
   :header-rows: 1

   * - Corner
     - VDD, before the crowbar read
     - VDDPIX, before the crowbar read
     - VDD, crowbar read
     - VDDPIX, crowbar read
   * - tt
     - 39.6 dB
     - 32.3 dB
     - 39.0 dB
     - 32.5 dB
   * - ss_hot
     - 38.7 dB
     - 32.6 dB
     - 40.3 dB
     - 32.0 dB
   * - ff_cold
     - 38.4 dB
     - 32.4 dB
     - 40.3 dB
     - 31.7 dB

The first two columns are from a sign-off run of 2026-12-23, the last two from the sign-off run of 2026-12-24 with the crowbar read, the transmission-gate select and the array's edge line. The crowbar read changes little, because the ripple reaches the output through the samples, which both reads share.

The outputs follow the ripple's slope rather than its level, as a CDS difference of a sampled supply should. A second run at tt with 25 mV gave 40.3 and 31.7 dB, within 0.7 dB of the 50 mV run, so the bench scales with the amplitude. The fit leaves up to 0.43 mV on single reads at 50 mV and 0.34 mV at 25 mV, about the size of the VDD figure, so the VDD figure is known to about a dB. The VDDPIX path is not through the selected pixel's FD alone: an AC run of the extracted pixel with RST and TX off puts 3.9 % of VDDPIX on FD and 0.4 % on the line at 10 kHz, less than the bench shows. We have not found the rest, nor the remaining VDD path.

Not run
-------

- The offset, coupling and PSRR benches have not been run at the corner crossings.
- The review's split run of R4 (pixel devices only, column devices only, one TX gate at +1 sigma) has not been run. The pedestal is measured on its own instead.
- The switch charge and the hold capacitor mismatch are in the bench but not in the sizing code's estimate.
