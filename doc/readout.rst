Readout bench
=============

The readout bench (``benches/readout.tcl``) runs the full row sequence on the extracted top cell with all four columns and both buses, 2 pF on each column line and 2 pF on each bus line. Its copy of the netlist brings every photodiode net out by its schematic name (``xarray_xRcC_pd``) and adds one PWL current source to each. A missing net stops the bench. Each source is on from the end of its frame's flush to the pixel's TX edge, at its fraction of full scale (73600 e-, the pixel testbench's 2.95 nA over 4 us) over that integration time. An overexposed pixel keeps its light until the next frame's flush.

The schematic netlist keeps the array and the columns as subcircuits. The top-level benches flatten it first, naming inner nets as the extraction does (``xcol0_hr``) and devices by their instance path (``xarray_xr0c0_xmtx``), so the same bench runs under ``signoff sim --schematic``.

The run starts with one dark row that has its own flush and is not read, because the first row after the DC solution reads 2 to 3 mV under the same row a frame later. Four frames follow.

.. list-table:: Frames of the readout bench (fractions of full scale, rows 0 to 3)
   :header-rows: 1

   * - Frame
     - Columns 0 and 2
     - Columns 1 and 3
     - Use
   * - 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - dark reference of every pixel
   * - 1
     - 0, 0.15, 0.3, 0.45
     - 0, 0.15, 0.3, 0.45
     - sweep
   * - 2
     - 1.0, 0.6, 0.8, 1.2
     - 0.6, 1.0, 0.8, 1.2
     - sweep, first row at full scale
   * - 3
     - 0, 1.0, 0, 3 (column 0) or 10 (column 2)
     - 0, 1.0, 0, 0 (column 1) and 0, 0, 0, 100 (column 3)
     - cases

Every column is read twice in each row. The first read follows the signal sample, and the crowbar read follows with CB high, so that HR and HS are shorted and the read carries only the buffer pair's and the bus loads' offsets. Both reads take the same slot order: columns 0 and 1 in the first CSEL window of each pair, columns 2 and 3 in the second. A read is OUTR minus OUTS of the column's bus 0.05 us before its CSEL window closes, and the column's output is its first read less its crowbar read. The bench writes both moments of every read, and a read that the run does not cover stops the post-processing.

A lit read is taken against the same pixel's output in frame 0. Row r integrates from the end of its frame's flush for 4.2 us plus r row times (11 us), so its dark signal is larger (about 15 mV of FD a row at ss 85 C with 10 us rows), and without the dark frame that shows as scatter across the sweep.

The kit's photodiode model stops ngspice at 0.1 V of forward bias through its sidewall term, which an overexposed pixel reaches (design review G2). In the bench's copy each photodiode keeps its area in the kit's model and its sidewall becomes a linear capacitor of the sidewall's value at the flushed level. A small AC run at 1.0 V and 1.8 V gives that value and the split's error at the full-scale level, 0.002 % at every corner.

Changes found with the bench
----------------------------

Three changes to the row sequence came out of the first runs of this bench. None of them touches the layout.

The first sweeps had no linear span at all by the plan's definition. At tt with a 1 us TX flush the dark point sat about 25 mV over the line through the lit points, and the first step had 0.78 of the fitted gain. The photodiode is not pinned and settles to the TX barrier in weak inversion, logarithmically in time. A lit photodiode starts its transfer far under the barrier and ends it at the same level whatever its charge, but a dark one starts near the level that the flush left and goes on settling through its own transfer. A flush with TX up for only 0.1 us made the dark point worse (37 mV). The flush now fills and spills. VDDPIX is low for 0.3 us while RST and TX are high, so every photodiode floods to 1 V through FD whatever its history, and TX then stays up for only 0.2 us after VDDPIX is back. The photodiode spills to a barrier level some n kT/q ln(5) under the one that a 1 us transfer reaches, so every transfer, a dark one too, starts well under its end level. The pixel testbench's low-light conversion gain went from 15.8 to 17.8 uV/e- at FD, against 17.9 over its whole sweep, and the image lag from the 13 to 22 mV that the review of the park reported to under 0.02 %. The bias charge costs about 0.11 V of output at tt (the dark output) and about 0.15 V of FD.

With the light left on at 10 and 100 times full scale the photodiode went to -0.4 V, spilled through TX into FD during the reset sample, and the pixel read black (-0.8 mV, design review R9). HOLD now sits 2.3 V under VDD through each reset sample, so the line hold catches the line about 0.5 V under its reset level (sizing note), and such a pixel reads 1.07 to 1.42 times full scale.

The bias charge took FD lower at full scale, and the pixel testbench read a barrier margin of 0.154 V at ff, 85 C, 4.5 V, under its 0.2 V goal. VTXH went from 2.65 to 2.55 V, which gave 0.229 V there.

Figures
-------

Swing and nonlinearity follow the plan's definitions, on the eight dark-corrected points of each column. The read noise is the column chain (the column testbench, with the buffer noise frozen on the hold node counted) and the photodiode reset noise added as power. The photodiode part is the pixel testbench's kT/C of the extracted photodiode in electrons times the conversion gain that the sweep measured, which is an estimate and not a noise simulation. The dynamic range is the swing over that total. The pixel bound beside it is the smaller charge of the photodiode (14 fF from its flushed level to 0 V) and FD (from its reset level down to the 2.3 V that the column testbench reads to) over the photodiode's noise charge, from ``sizing::pixel_bound``.

The cases are:

- image lag, a dark row 0 after a full-scale row 0 in the frame before, against the dark frame;
- the first row after the flush at full scale against row 1 at full scale, in the same column;
- a dark row after a full-scale row (column 1) against a dark row after a dark row (column 3), with the two columns' own difference one row earlier taken off;
- the dark outputs of columns 3 and 1, which share a bus and are read in the second and first CSEL windows;
- a dark column beside three bright ones, at full scale and overexposed, against the dark frame;
- 3, 10 and 100 times full scale against the same column's full-scale read;
- the highest voltage across any 5 V device over the whole run from the first flush, overexposure included.

Columns 3 and 1 and the crosstalk are also printed from the first read alone (``column31_first_mv``, ``crosstalk_first_mv``), so that the part which the crowbar read takes off can be shown.

The bench checks its own waves before the run. Every figure of this table is zero or positive when the sequence is right.

.. list-table:: Sequence checks of the readout bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``csel_overlap_us``
     - time that any of the four CSEL windows overlaps SHR or SHS
   * - ``cb_overlap_us``
     - time that CB overlaps SHR or SHS outside the precharge windows
   * - ``crowbar_lead_us``
     - least time from the end of CB's rising edge to the start of a crowbar read
   * - ``crowbar_tail_us``
     - least time from the end of a crowbar read to the start of CB's falling edge

The bench also fails when a CB window does not hold exactly one read of each column, or when a column has a read inside CB that should be outside it. With the present timing CB is up 0.03 us before the first crowbar read and falls 0.59 us after the second ends, and the first reads of columns 2 and 3 end exactly where CB starts to rise. CB stays high into the precharge, which is allowed, because its turn-off charge lands on the held line.

Results
-------

From the sign-off run of 2026-12-24 with the crowbar read, the transmission-gate select and the array's edge line (worst column, or the range over the columns). Figures in brackets are from the first read alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Row or goal
   * - swing
     - 0.819 to 1.000 V
     - 0.794 to 0.797 V
     - 0.836 to 1.023 V
     - at least 0.8 V
   * - nonlinearity
     - 1.01 to 1.53 %
     - 0.95 to 1.05 %
     - 1.07 to 1.53 %
     - at most 1.5 %
   * - conversion gain at the output
     - 13.6 to 14.0 uV/e-
     - 13.5 to 13.6 uV/e-
     - 13.9 to 14.2 uV/e-
     - at least 20 (stretch)
   * - column chain read noise
     - 133 uV
     - 144 uV
     - 118 uV
     - 150 uV (goal)
   * - photodiode reset noise (estimate)
     - 652 to 669 uV
     - 761 to 764 uV
     - 535 to 549 uV
     - none
   * - read noise
     - 666 to 682 uV
     - 775 to 777 uV
     - 548 to 561 uV
     - at most 150 uV
   * - dynamic range
     - 61.6 to 63.5 dB
     - 60.2 dB
     - 63.5 to 65.4 dB
     - at least 72 dB
   * - pixel bound
     - 64.0 dB
     - 63.0 dB
     - 65.6 dB
     - none
   * - image lag
     - 0.010 %
     - 0.004 %
     - 0.011 %
     - at most 1 % (stretch)
   * - first row against a later row
     - 0.39 %
     - 0.30 %
     - 0.38 %
     - 1 % (goal)
   * - dark row after a full-scale row
     - 0.004 mV
     - 0.042 mV
     - 0.005 mV
     - 1 mV (goal)
   * - column 3 against column 1, dark
     - 0.04 mV (0.04 from the first read alone)
     - 0.17 mV (0.17)
     - 0.21 mV (0.21)
     - 1 mV (goal)
   * - dark column beside three bright ones
     - 1.00 to 2.80 mV (1.00 to 2.80)
     - 1.69 to 2.42 mV (1.69 to 2.42)
     - 0.16 to 2.89 mV (0.16 to 2.89)
     - 1 mV (goal)
   * - overexposed over full scale
     - 1.41 to 1.64
     - 1.36 to 1.62
     - 1.43 to 1.51
     - at least 1 (goal)
   * - CSEL and CB overlap with SHR or SHS
     - 0 us
     - 0 us
     - 0 us
     - 0 (goal)
   * - highest device voltage
     - 5.41 V
     - 5.30 V
     - 5.47 V
     - at most 5.5 V

The run before the crowbar read (one read a column in 10 us rows, 2 x 100/5 um buffer, sign-off run of 2026-12-23 after the offset sizing) gave these figures where they differ:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - swing
     - 0.810 to 0.994 V
     - 0.787 to 0.947 V
     - 0.826 to 1.013 V
   * - nonlinearity
     - 1.00 to 1.52 %
     - 0.91 to 1.51 %
     - 1.09 to 1.55 %
   * - column chain read noise
     - 143 uV
     - 155 uV
     - 126 uV
   * - dark row after a full-scale row
     - 0.027 mV
     - 0.231 mV
     - 0.0001 mV
   * - column 3 against column 1, dark
     - 3.1 mV
     - 4.2 mV
     - 2.1 mV
   * - dark column beside three bright ones
     - 2.3 to 3.3 mV
     - 2.4 to 3.9 mV
     - 2.0 to 2.2 mV
   * - overexposed over full scale
     - 1.10 to 1.41
     - 1.07 to 1.42
     - 1.10 to 1.24

With the crowbar read but the select pfet alone, the 100 times case read 0.987 of full scale at ss_hot (sign-off run of 2026-12-23 before the select nfets), because the bus could not fall below about 1.53 V (design review N1).

The highest device voltage in every corner is the gate to drain of a pixel follower at 100 times full scale, where FD follows the forward-biased photodiode to about -0.4 V against VDDPIX at 5 V.

Two figures were compared once with other runs, tightly enough that a factor of 2 would fall outside both goals. The conversion gain is 0.92 to 1.01 of q over the pixel testbench's FD capacitance (8.4 fF) times the column testbench's gain from FD to the output. The swing is 0.71 to 0.90 of the column testbench's DC output span, which runs from the reset level down to FD = 2.3 V. The readout's swing ends where the 90 % rule stops it, short of that span.

Misses
------

Read noise and dynamic range miss by a wide margin because of the photodiode's own reset noise, as the plan expected. The column chain alone meets 150 uV at every corner with the crowbar read (119 to 145 uV, read noise budget note). The pixel bound of 63 to 66 dB shows that no readout reaches 72 dB with this photodiode. Both rows wait for the photodiode noise study.

Swing and nonlinearity miss narrowly. The transfer is concave in every column: the incremental gain is 1.09 to 1.10 of the fitted gain between 0.15 and 0.3 of full scale and falls to 0.86 to 0.88 (tt, ff_cold) and 0.80 to 0.81 (ss_hot) between 1.0 and 1.2. The 90 % rule then ends the span at 1.0 of full scale at tt and ff_cold, and at 0.8 at ss_hot. In a probed run at ss_hot (made before VTXH was lowered to 2.55 V) the line's share of the FD step fell from 0.81 to 0.74 over the sweep, as the line nears the 0.8 V that the load needs (goal column_line_min, 0.71 V at FD = 2.3 V), and FD's own step per electron fell too, as its junction capacitance grows with FD going down. The levers are the load's headroom and the bias charge.

Column 3 reads within 0.04 to 0.21 mV of column 1 in the dark. The columns' dark outputs follow the surroundings of their pixels and hold nodes, which the array's edge line, its wider sides and the column's edge shields make the same for the four columns (offset note).

A dark column beside three bright ones reads up to 2.9 mV off (column 3 beside full scale) and up to 1.7 mV (column 1 beside three times full scale). The first read alone gives the same figures, so the crowbar read neither adds nor takes off any of it. In a probed run at tt, before the crowbar read, the filtered NBIAS line moved between 1.381 and 1.386 V with the light. A bright line falls between the two samples and kicks NBIAS, which every load shares, so the dark column's signal sample sees a different load current from its reset sample (review of the reset sample clamp, K2). Each photodiode also couples by 0.071 fF to the bright column line on its left. The column's edge shields removed a 4.44 fF coupling from a bright column's HS node into the HR node of the dark column beside it, which had offset part of the sum: on the extracted top drawn without the shields, the readout bench at ss_hot (2026-12-24) gives column 3 1.55 mV, and 2.43 mV with that coupling taken out of the netlist.

Runtime
-------

``signoff sim signoff/meadow.toml readout`` took 1 min 40 s for the three corners at once on six cores on 2026-12-23, before the rows grew to 11 us. One corner took about 105 s, of which 75 s is the transient of 180 us. The column and pixel testbenches run inside the bench first (about 11 s).

Not covered
-----------

The bench runs without mismatch, so the offsets here are systematic ones. The photodiode noise is the kT/C estimate named above. Blooming into a neighbour's FD through the substrate, which a forward-biased photodiode would cause in silicon, is not in the models, and the bench does not check it.
