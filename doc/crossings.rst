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

Results
-------

The figures below are from ``make crossings`` at commit 7442177, which ran
``signoff sim build/crossings/crossings.toml bias_dc vcm_zout ccii_ac ccii_dc bridge_gate clamp_dc
comp_hyst dcop loopgain stability startup --corner ff_1v62,ss_low,ff_high -j 2`` on the schematic
with its estimated wire loads. Where a bench has no row, its main figure is given for reference.

.. list-table:: Block benches at the crossing cases
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - ff_1v62
     - ss_low
     - ff_high
     - Row and limit
     - Result
   * - ts_bias
     - bias_dc
     - dev_pct (%)
     - 1.29
     - 1.15
     - 1.76
     - none
     -
   * - ts_vcm
     - vcm_zout
     - zout_ohm (Ohm)
     - 233
     - 71
     - 298
     - none
     -
   * - ts_ccii
     - ccii_ac
     - lag_deg (deg)
     - 0.415
     - -0.073
     - 0.255
     - conveyor_lag, at most 0.5
     - met
   * - ts_ccii
     - ccii_dc
     - gain_dev_pct (%)
     - 1.82
     - 0.85
     - 1.30
     - follower_window, at most 2
     - met
   * - ts_ccii, ts_vcm
     - stability
     - phase_margin_deg (deg)
     - 64.3
     - 60.4
     - 65.2
     - stability, at least 60
     - met
   * - ts_bridge
     - bridge_gate
     - gate_pct (%)
     - 0.066
     - 0.096
     - 0.030
     - gate_resistance, at most 0.1
     - met
   * - ts_clamp
     - clamp_dc
     - v_on_pos_5u (V)
     - 0.312
     - 0.280
     - 0.384
     - none
     -
   * - ts_clamp
     - startup
     - zn_amp_h_v (V)
     - 0.260
     - 0.251
     - 0.355
     - clamp_amplitude, 0.15 to 0.35
     - missed at ff_high
   * - oscillator
     - startup
     - t_settle_us (us)
     - 1.88
     - 2.20
     - 1.16
     - startup, at most 30
     - met
   * - ts_comp
     - comp_hyst
     - hyst_mv (mV)
     - 7.2
     - 17.7
     - 7.5
     - hysteresis, at most 30
     - met
   * - ts_core
     - dcop
     - zn_offset_mv (mV)
     - 5.0
     - -7.3
     - 11.5
     - core_offset, -50 to 50
     - met
   * - ts_core
     - loopgain
     - gain_min
     - 1.233
     - 1.326
     - 1.331
     - loop_gain, at least 1.15
     - met

Every bench ran at the three cases. The one miss is the settled zn amplitude at ff_high, 0.355 V
on H (and 0.3503 V on G, which the row does not judge) against 0.35 V, while the other two cases
settle near 0.25 V. Its cause is not isolated yet. Three rows come close to their limits at a
crossing: the gate resistance at ss_low (0.096 %), the follower window at ff_1v62 (1.82 %) and the
replica's phase margin at ss_low (60.4 deg).
