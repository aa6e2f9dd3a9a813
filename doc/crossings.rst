Crossing corners
================

The sign-off corners pair slow devices with high resistance and capacitance at 1.62 V and -40 C,
and fast devices with low resistance and capacitance at 1.98 V and 125 C. A die can also cross
these pairings, so we run each block's short benches at three more cases outside CI.

.. list-table:: Crossing cases
   :header-rows: 1

   * - Case
     - Process
     - Supply
     - Temperature
     - res and cap
   * - ff_1v62
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_high
     - ff
     - 1.98 V
     - 125 C
     - high

``make crossings`` writes these corners into a configuration under build that includes
signoff/thermosensor.toml, and runs the benches there with ``signoff sim``. They are kept out of
signoff/thermosensor.toml on purpose, because a corner there would hold every row of the
specification at it. The target records its output in doc/records as the crossings record.

The RC read is held at the crossings of supply and temperature in CI instead: the row
rc_corner_crossings of signoff/thermosensor.toml runs the rc bench at 1.62 and 1.98 V crossed with
-40 and 125 C at each of tt, slow and fast, which takes in ff_1v62 and the supply and temperature
of the other two cases with each corner's own res and cap.

Results
-------

The figures below are from ``make crossings`` at commit 68f84f0 (the record names the run), with
ts_core extracted where a bench instantiates it, the integrating ts_servo in place, and the other
blocks from their schematics. Each row gives its worst value over the three cases.

.. list-table:: Rows at the crossing cases
   :header-rows: 1

   * - Row
     - Worst value
     - At
     - Range over the cases
     - Limit
     - Result
   * - startup (us)
     - 4.444
     - ff_high
     - 2.225 to 4.444
     - 30 max
     - met
   * - stability (deg)
     - 60.49
     - ss_low
     - 60.49 to 65.66
     - 60 min
     - met
   * - buffer_stability (deg)
     - 64.16
     - ff_1v62
     - 64.16 to 69.42
     - 60 min
     - met
   * - servo_stability (deg)
     - 70.75
     - ff_1v62
     - 70.75 to 72.24
     - 60 min
     - met
   * - core_offset (mV)
     - -2.36
     - ff_high
     - -2.36 to 0.53
     - +-50
     - met
   * - loop_gain
     - 1.202
     - ff_1v62
     - 1.202 to 1.241
     - 1.15 min
     - met
   * - follower_window (%)
     - 1.82
     - ff_1v62
     - 0.85 to 1.82
     - 2 max
     - met
   * - clamp_amplitude (V)
     - 0.3259
     - ff_high
     - 0.2236 to 0.3259
     - 0.15 to 0.35
     - met
   * - conveyor_lag (deg)
     - 0.347
     - ff_1v62
     - -0.099 to 0.347
     - 0.5 max
     - met
   * - gate_resistance (%)
     - 0.0958
     - ss_low
     - 0.030 to 0.0958
     - 0.1 max
     - met
   * - hysteresis (mV)
     - 17.67
     - ss_low
     - 7.25 to 17.67
     - 30 max
     - met

Every row is met at the three cases. The thinnest margins are the conveyor's phase margin with the
real xref at ss_low, the switch resistance at ss_low and the follower window at ff_1v62. The first run of the target, at
commit 7442177 before the zn servo and on the schematic core, had one miss: the settled zn amplitude
at ff_high read 0.355 V against 0.35 V. The loop-gain, follower, lag and switch rows come from
benches built of the schematic blocks, and the stability rows open their loops in a copy of the
extracted core.
