Settling and column current
===========================

The settle bench (``benches/settle.tcl``) runs the row sequence on the extracted top cell with all four columns, 2 pF on each column line and 2 pF on each bus line. It reads three rows after the frame flush. Row 0 reads full scale. Row 1 is dark and its reset sample lasts 20 us instead of 2 us, so the reset sample follows a full-scale row. Row 2 reads full scale and its signal sample lasts 20 us, so the signal sample takes the line's largest downward step, after a dark row (design review R6). Everything after a long sample in its row moves along with it.

The settling error of a sample is its held value 2 us into the sample against the straight line fitted to the held value from 10 to 20 us and extrapolated back to 2 us. Junction leakage makes the held value drift in a straight line, and the fit takes that drift out (design review R5). The bench prints the error of every column for both samples, the time after which each held value stays within 1 mV of the fitted line, and the current of every column at the end of both long samples. That current is the column's line load and its two standing current sources, each measured by an ammeter that the bench puts in series with them in its own copy of the netlist.

The whole top cell has no DC operating point in ngspice at gmin 1e-15, and a transient that starts from the failed attempt holds NBIAS near 4 V for longer than the NBIAS filter's 60 us time constant. The bench therefore solves the circuit first at gmin 1e-12 and starts the transient from that solution with ``uic``, and the transient itself runs at 1e-15.

Results
-------

From ``signoff run signoff/meadow.toml`` on 2026-12-24 with the crowbar read, the transmission-gate select and the column's edge shields, on the extracted top cell. Each range covers the four columns. The bench drives neither CSEL nor CB, so only the column's line, samples and currents matter here.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - reset sample error at 2 us
     - 0.040 to 0.043 mV
     - 0.186 to 0.192 mV
     - 0.034 mV
     - 1 mV
   * - signal sample error at 2 us
     - 0.081 to 0.083 mV
     - 0.207 to 0.210 mV
     - 0.069 to 0.070 mV
     - 1 mV
   * - reset sample within 1 mV after
     - 1.29 to 1.30 us
     - 1.52 to 1.53 us
     - 1.02 us
     - none
   * - signal sample within 1 mV after
     - 1.40 us
     - 1.61 us
     - 1.14 us
     - none
   * - column current, line at reset and at full-scale level
     - 9.11 to 9.22 uA
     - 8.68 to 8.87 uA
     - 9.48 to 9.58 uA
     - 5 to 10 uA

Before the crowbar read (2 x 100/5 um buffer, 0.5 uA standing sources) the same bench read 0.001 to 0.070 mV for the reset sample, 0.020 to 0.061 mV for the signal sample and 8.41 to 9.02 uA. The samples now settle more slowly at ss_hot, because the old buffer's 1.2 pF gate, bootstrapped by its source, helped the hold node along, and the signal sample's 0.205 mV there misses the project's 0.2 mV goal (design review N3). The specification's 1 mV row holds with five times that margin.

The current is the line load (7.4 to 8.0 uA) and the 1.2 uA of the two standing sources. The sign-off configuration holds both errors to 0.2 mV with goals, well inside the specification's 1 mV, so that a drifting fit or leakage would show first.

The sizing code's estimate for the signal sample is 1.02 us at tt, a slew of 1.1 V into 3 pF at 8 uA and seven time constants of the follower. The bench takes 1.40 us in the sign-off run of 2026-12-24, 37 % longer, which is inside a factor of 2 and on the side that the estimate leaves out. In the bench the step starts from the precharge level, about 1.4 V above full scale, and the hold node also carries the buffer's gate, which the estimate does not count.

The same bench at ngspice's default gmin (1e-12 S, bench settle_gmin) reads 0.211 to 0.214 mV on the signal sample at ss_hot in the sign-off run of 2026-12-24 (0.037 to 0.045 mV before the crowbar read), within 0.005 mV of the run at 1e-15. The default gmin leaks several pA from every floating junction, and the fitted line takes that drift out as it should. The goal holds it to 1 mV.

Faults
------

The patch ``tests/faults/mirror_w_tenth.patch`` leaves one of the ten load fingers of every column on the line and ties the drains of the other nine to VSS, in the schematic and in the layout. The patched top still matches its schematic in LVS. A run of the settle bench on it at tt read 358 to 380 mV of signal sample error and 1.78 uA of column current before the crowbar read, and the sign-off faults mirror_w_tenth_settle and mirror_w_tenth_current fail the rows settle_signal and bias_current with it.

Held node noise for transient benches
-------------------------------------

The sizing code turns the held node's noise into a trnoise source that a transient bench can place in series with the pixel follower. At tt, with the column static, the follower at FD's reset level, the ten-finger load, 2 pF of line, the switch as its on-resistance (1455 ohm) and 1 pF held, ``.noise`` from 1 Hz to 10 GHz gives 138.6 uV rms on the held node. A trnoise source of rms a, resampled every t, is white with a one-sided density of 2 a² t, and through the line's time constant tau (86.8 ns) it gives a² t / (2 tau). At t = 1 ns that needs a = 1827 uV. A transient of the same slice with that source and noiseless devices gives 143.6 uV rms over 50 us, 1.036 of the ``.noise`` figure, against the 20 % that the check allows. The amplitude and step are written to the sizes dict as ``trnoise``.
