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

All figures below are with VTXH = 2.65 V, from ``signoff sim signoff/crossings.toml pixel`` on 2026-12-22.

.. list-table:: Pixel testbench at the crossings
   :header-rows: 1

   * - Corner
     - barrier_margin_v
     - fd_step_mv
     - fd_cap_ff
     - cg_fd_uv_per_e
     - pd_noise_col_uv
   * - tt (27 C, 5.0 V)
     - 0.736
     - 0.199
     - 8.19
     - 18.14
     - 698
   * - ss_cold (ss, -40 C, 5.0 V)
     - 0.772
     - 0.183
     - 8.33
     - 17.89
     - 650
   * - ff_hot (ff, 85 C, 5.0 V)
     - 0.693
     - 0.206
     - 8.10
     - 18.46
     - 708
   * - ff_hot_low (ff, 85 C, 4.5 V)
     - 0.334
     - 0.231
     - 8.41
     - 17.61
     - 665
   * - tt_low (tt, 27 C, 4.5 V)
     - 0.375
     - 0.224
     - 8.54
     - 17.25
     - 653
   * - sf (27 C, 5.0 V)
     - 0.675
     - 0.154
     - 8.02
     - 18.79
     - 635
   * - fs (27 C, 5.0 V)
     - 0.790
     - 0.241
     - 8.37
     - 17.46
     - 741

The flush spread stayed under 1e-5 mV at every crossing. The pixel has no resistor or capacitor device, so the crossings of passives against transistors (ss with low R and C at 85 C, ff with high R and C at -40 C) gave the same figures as ss_hot and ff_cold of the sign-off run. They become meaningful for the column block, whose hold capacitors are MIM devices.

The column block and the top level are not built yet, so their crossings stand in the pending list.
