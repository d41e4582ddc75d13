Corner crossings
================

Sign-off judges every row at tt 27 C, ss 85 C and ff -40 C, all at 5 V. We also ran the shortest bench of each built block once at the crossings of those ranges, outside CI, with ``signoff sim signoff/crossings.toml BENCH --corner NAME``. The specification gives no supply range, so we took 4.5 V as the low supply. The crossings configuration holds these corners and is not part of CI.

Pixel
-----

The pixel testbench was run on the extracted pixel on 2026-12-22. With VTXH at 3.0 V the pixel missed the barrier margin of at least 0.2 V at a 4.5 V supply:

.. list-table:: Barrier margin with VTXH = 3.0 V
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Supply
     - barrier_margin_v
   * - ff_hot
     - ff
     - 85 C
     - 5.0 V
     - 0.418
   * - ff_hot_low
     - ff
     - 85 C
     - 4.5 V
     - 0.071
   * - tt_low
     - tt
     - 27 C
     - 4.5 V
     - 0.109

FD resets to about one threshold below VDDPIX, so a 0.5 V lower supply moves the lowest FD level down by about the same amount while the TX barrier stays where VTXH puts it. We lowered VTXH to 2.7 V, which lowers the barrier by about 0.3 V, and then to 2.65 V, because the sizing code's barrier check (a 1 pA barrier current against the lowest FD level) gave only 0.192 V of margin at ss 85 C with 2.7 V (sizing note). The photodiode still holds the full-scale charge of the bench (about 73600 electrons) above 0.7 V. The case is kept as the stretch row pixel_barrier_margin_low_supply with a goal of at least 0.2 V at ff, 85 C and 4.5 V, so CI runs it on every landing.

The pixel testbench measures the margin against the photodiode level at the end of the transfer, where the TX current is still near 1 nA. The sizing code measures it against the 1 pA barrier and is the stricter of the two. By that measure the 4.5 V crossing would need VTXH at or below 2.17 V, which is recorded here and not gated.

All figures below are with VTXH = 2.65 V and the row sequence with the held line, the flushed reset, the park and the precharge, from ``signoff sim signoff/crossings.toml BENCH --corner NAME`` on the extracted cells on 2026-12-23. The tt rows repeat the sign-off corner for reference.

.. list-table:: Pixel testbench at the crossings
   :header-rows: 1

   * - Corner
     - barrier_margin_v
     - fd_step_mv
     - fd_cap_ff
     - cg_fd_uv_per_e
     - pd_noise_col_uv
     - device_voltage_v
   * - tt (27 C, 5.0 V)
     - 0.636
     - 0.200
     - 8.23
     - 18.03
     - 692
     - 5.00
   * - ss_cold (ss, -40 C, 5.0 V)
     - 0.663
     - 0.182
     - 8.38
     - 17.74
     - 643
     - 5.00
   * - ff_hot (ff, 85 C, 5.0 V)
     - 0.595
     - 0.208
     - 8.13
     - 18.36
     - 702
     - 5.00
   * - ff_hot_low (ff, 85 C, 4.5 V)
     - 0.247
     - 0.233
     - 8.44
     - 17.50
     - 660
     - 4.59
   * - tt_low (tt, 27 C, 4.5 V)
     - 0.289
     - 0.224
     - 8.57
     - 17.15
     - 648
     - 4.50
   * - sf (27 C, 5.0 V)
     - 0.575
     - 0.155
     - 8.05
     - 18.67
     - 630
     - 5.00
   * - fs (27 C, 5.0 V)
     - 0.692
     - 0.241
     - 8.41
     - 17.36
     - 735
     - 5.00

The flush spread stayed under 0.0001 mV at every crossing. The flushed reset took about 0.05 V of barrier margin at every corner against the soft reset of the earlier runs, and the 4.5 V crossings keep 0.25 to 0.29 V. The pixel has no resistor or capacitor device, so the crossings of passives against transistors (ss with low R and C at 85 C, ff with high R and C at -40 C) gave the same figures as ss_hot and ff_cold of the sign-off run.

Column and two rows
-------------------

The column testbench and the rows bench were run on the extracted pixel and column at the same crossings. Here the MIM hold capacitors make the passive crossings meaningful.

.. list-table:: Column testbench at the crossings
   :header-rows: 1

   * - Corner
     - fd_reset_v
     - dout_dfd
     - line_min_v
     - out_span_v
     - read_noise_uv
     - device_voltage_v
   * - tt
     - 3.729
     - 0.746
     - 0.735
     - 1.133
     - 125.6
     - 5.00
   * - ss_cold
     - 3.562
     - 0.754
     - 0.731
     - 1.002
     - 110.0
     - 5.00
   * - ff_hot
     - 3.878
     - 0.732
     - 0.742
     - 1.244
     - 137.9
     - 5.00
   * - ff_hot_low
     - 3.455
     - 0.743
     - 0.740
     - 0.903
     - 137.5
     - 4.50
   * - tt_low
     - 3.304
     - 0.753
     - 0.733
     - 0.788
     - 125.1
     - 4.50
   * - sf
     - 3.860
     - 0.755
     - 0.773
     - 1.245
     - 125.7
     - 5.00
   * - fs
     - 3.595
     - 0.735
     - 0.697
     - 1.020
     - 125.5
     - 5.00
   * - ss_hot_rc_low
     - 3.725
     - 0.719
     - 0.711
     - 1.118
     - 140.6
     - 5.00
   * - ff_cold_rc_high
     - 3.710
     - 0.759
     - 0.762
     - 1.125
     - 108.2
     - 5.00

.. list-table:: Rows bench at the crossings
   :header-rows: 1

   * - Corner
     - dark_after_bright_mv
     - first row, mV
     - second row, mV
     - fd_reset_spread_mv
     - unselected_pd_shift_mv
     - device_voltage_v
   * - tt
     - 0.00001
     - 986.8
     - 986.8
     - 0.63
     - 0.33
     - 5.04
   * - ss_cold
     - under 0.00001
     - 967.2
     - 967.2
     - 0.55
     - 0.24
     - 5.05
   * - ff_hot
     - under 0.00001
     - 1010.2
     - 1013.4
     - 0.75
     - 0.44
     - 5.04
   * - ff_hot_low
     - under 0.00001
     - 935.0
     - 937.2
     - 0.72
     - 0.42
     - 4.54
   * - tt_low
     - under 0.00001
     - 905.0
     - 905.0
     - 0.61
     - 0.32
     - 4.54
   * - sf
     - 0.00004
     - 1036.2
     - 1036.2
     - 0.83
     - 0.44
     - 5.04
   * - fs
     - under 0.00001
     - 939.1
     - 939.1
     - 0.51
     - 0.26
     - 5.05
   * - ss_hot_rc_low
     - under 0.00001
     - 960.5
     - 963.4
     - 0.54
     - 0.31
     - 5.05
   * - ff_cold_rc_high
     - under 0.00001
     - 1012.9
     - 1012.9
     - 0.76
     - 0.34
     - 5.04

The first and second rows are full scale above each row's own dark level. The forced line moved the dark row by at most 0.002 mV at every crossing. The row sequence holds everywhere: no device passes 5.05 V, a dark row after a full-scale row reads as after a dark row, and the first row after the flush reads within 0.32 % of the second (ff_hot). The column bench carries the drawn NBIAS filter and the bus loads. Its read noise reaches 140.6 uV at ss_hot_rc_low and 137.9 uV at ff_hot, above the 136.0 uV of the sign-off corners and under the 150 uV goal, and the line at FD = 2.3 V falls to 0.697 V at fs, below its goal as at the sign-off corners. The unselected photodiode figure (0.24 to 0.44 mV) misses its 0.1 mV goal at every crossing, as at the sign-off corners (design review D4).

The tables of this section and the pixel section were run before the fill and spill flush, the reset sample clamp and VTXH at 2.55 V (readout note). Of them only the pixel bench at ff, 85 C, 4.5 V has been run again (barrier margin 0.229 V). The settle bench has not been run at the crossings, and the offset bench is not built. These stand in the pending list.

Readout
-------

The readout bench was run on the extracted top cell at every crossing on 2026-12-23 with ``signoff sim signoff/crossings.toml readout``, after the fill and spill flush, the reset sample clamp and VTXH at 2.55 V. Each figure is the worst column.

.. list-table:: Readout bench at the crossings
   :header-rows: 1

   * - Corner
     - Swing (V)
     - Nonlinearity (%)
     - Chain noise (uV)
     - Overexposed over full scale
     - Crosstalk (mV)
     - Highest device voltage (V)
   * - tt
     - 0.810
     - 1.52
     - 145.2
     - 1.104
     - 3.35
     - 5.42
   * - ss_cold
     - 0.793
     - 1.56
     - 126.4
     - 0.978
     - 2.33
     - 5.54
   * - ff_hot
     - 0.826
     - 1.47
     - 160.2
     - 1.198
     - 3.54
     - 5.29
   * - ff_hot_low
     - 0.755
     - 1.25
     - 159.8
     - 0.895
     - 4.28
     - 4.80
   * - tt_low
     - 0.737
     - 1.30
     - 144.9
     - 0.792
     - 4.02
     - 4.92
   * - sf
     - 1.017
     - 1.60
     - 145.3
     - 1.177
     - 2.17
     - 5.33
   * - fs
     - 0.772
     - 1.55
     - 145.2
     - 1.026
     - 3.94
     - 5.45
   * - ss_hot_rc_low
     - 0.786
     - 1.51
     - 162.3
     - 1.095
     - 4.26
     - 5.33
   * - ff_cold_rc_high
     - 0.826
     - 1.54
     - 124.9
     - 1.091
     - 1.23
     - 5.47

Two weaknesses show only at the crossings. At ss, -40 C the pixel follower's gate to drain reaches 5.54 V at 100 times full scale, over the 5.5 V that every bench holds at its own corners, because FD follows the forward-biased photodiode further below 0 V in the cold. At a 4.5 V supply the overexposed pixels read 0.79 (tt) and 0.90 (ff, 85 C) of full scale, because the clamp follows VDD down while the signal does not shrink with it, as the sizing code's clamp table warns at that crossing. Both are design review cases J6 and J7. The image lag stays under 0.05 %, the first row within 0.55 % of a later one, and the dark row after a full-scale row within 0.33 mV at every crossing.
