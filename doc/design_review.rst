Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a second review of the
plan and the specification followed. Each finding below was kept once the failing case held for
the plan. The last column names the bench or test that covers the finding, and the runs are those
of ``signoff run signoff/thermosensor.toml`` in CI unless a row says otherwise. Figures are on the
schematic with estimated wire loads. The drawn core, the model and the extracted runs come later
and are listed in ``signoff/pending``.

A review of the first whole circuit followed (DR12 to DR17), and a fresh reviewer then worked the
failing cases through the zn servo that DR14 led to (R1 onwards).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The clamp makes the period depend on Rx' as well as on Rp. With a fixed Rx, rho keeps 31 % of
       its sensitivity and the gain code leaves its range.
     - Serious
     - Rz, Rp and Rx all switch, of the network's material, built from equal 20 kOhm units so that
       the ratios are exact.
     - ``trim.slope_27_pct_per_k`` at tt (row ``ratio_slope``: -0.0342 to -0.0418 %/K), and the trim
       and rc benches at every corner.
   * - DR2
     - The follower offset times Rz/Rx moves zn by up to 0.68 V and stops the oscillator.
     - Serious
     - Rx returns to xref, the output of a replica of the follower driven from vcm.
     - ``dcop.zn_offset_mv`` at every corner (row ``core_offset``, within 50 mV) and the planted
       fault ``rx_return_to_vcm``.
   * - DR3
     - A fixed K on rho - 1 fails where the resistor corners scale rho.
     - Serious
     - The correction acts in temperature, T = T1 + K (T - 27)(T - 125), solved by iteration.
     - ``tests/test_reference.py`` on rho tables with rho at 27 C of 0.95, 1.00 and 1.01, and the trim
       bench at slow and fast.
   * - DR4
     - A noiseless simulation gives no averaging, and one count exceeds the supply row.
     - Serious
     - One conversion per trim point, the supply row taken from interpolated edge times.
     - ``trim.error_m40_c`` (counts) beside ``trim.error_m40_exact_c`` (interpolated edges), the
       supply bench, and ``tests/test_quantisation.py``, which sweeps the clock phase in 32 steps at
       the fast corner's periods and prints the worst trimmed reading at -40 C (0.75 C from the
       phase-averaged reading).
   * - DR5
     - Losses take the loop gain below one at the worst corners and at trim code 0.
     - Serious
     - Gates at the quiet ends, loop gain budgeted from the loss list.
     - ``loopgain.gain_min`` at every corner, H and G at codes 16 and 0 (row ``loop_gain``, at least
       1.15), start-up at codes 0 and 31 in the startup bench, and ``idd.iavdd_code31_ua``.
   * - DR6
     - The y swing and the clamp spread leave the follower no headroom at the slow corner.
     - Serious
     - Clamp level set by replica-biased gates, vcm at mid-supply, comparator hysteresis at most
       30 mV.
     - ``ccii_dc.gain_dev_pct`` at slow (row ``follower_window``, at most 2 %), the zn and y
       amplitudes of the startup bench (row ``clamp_amplitude``) and ``comp_hyst.hyst_mv``.
   * - DR7
     - A truncated quadratic cannot invert rho(T) to 1 C.
     - Minor
     - The logic iterates the forward quadratic's inverse.
     - ``tests/test_reference.py`` checks the iteration against the exact root from -55 to 150 C. The
       model sweep over -40 to 125 C comes with the model.
   * - DR8
     - Phase-lag drift of the conveyor leaves an untrimmable curvature.
     - Minor
     - y-to-z lag below 0.5 degree at 1 MHz, with a lead branch at x that cancels the mean lag.
     - ``ccii_ac.lag_deg`` at every corner (row ``conveyor_lag``). The lead does not reduce the lag's
       drift with temperature (about 2.5e-3 degree/K), whose curvature shows in ``trim.error_m40_c``.
   * - DR9
     - 0.1 % of model agreement is 2 fF at zn.
     - Minor
     - The model's bridge terms come from the extracted core.
     - The agree bench, which comes with the drawn core and the model.
   * - DR10
     - CI time had no count behind it.
     - Minor
     - One conversion per temperature, mismatch in one row only, and a CPU table.
     - The timed conversion and the table of conversions in Simulation time, and the CI run time.
   * - DR11
     - bias_trim 31 draws more than the supply-current row allows.
     - Minor
     - Narrowed trim range, the row judged at code 16.
     - ``idd.iavdd_code31_ua`` beside ``idd.iavdd_ua``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Thermal noise of the loop resistors and current sources makes the period wander. No row sees
       it, because ngspice devices are silent in a transient, and the estimate puts the trimmed
       reading near 1.9 C rms at -40 C.
     - Serious
     - Partly. The noise bench estimates the jitter from ``.noise`` at each corner, and the trim
       procedure averages 16 conversions at each trim point. The conveyor's current sinks still
       leave the spread near 2.3 C at tt (design notes, Noise of the conveyor).
     - The row ``noise_jitter`` (noise bench), listed in ``signoff/pending``.
   * - 2
     - Plain anti-parallel diodes need a W/L in the thousands to hold zn within 0.35 V at the slow
       corner.
     - Serious
     - ts_clamp has a bias port. Its gates sit at an offset from vcm set by threshold replicas, so
       conduction starts near 0.25 V at every corner.
     - ``clamp_dc`` and the startup amplitudes (row ``clamp_amplitude``).
   * - 3
     - With the materials 10 % apart, the offset code needed (313 C) is beyond +-256 C.
     - Serious
     - The offset code is 16 bits in 1/16 C, so it covers +-2048 C.
     - ``tests/test_reference.py::test_skewed_materials_trim`` with rho at 27 C of 1.10 and 0.90. A
       circuit run with the two materials skewed apart is listed as ``skewed_materials`` in
       ``signoff/pending``.
   * - 4
     - Trimming at the supply the die is read at hides the supply error at -40 C.
     - Serious
     - The trim bench takes the 27 and 125 C conversions at 1.8 V at every corner and the -40 C
       reading at the corner's supply.
     - ``trim.error_m40_c`` at slow and fast.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - With equal resistors rho is 0.980 at tt and 27 C. The off network hangs on zn, y and x, and
       only res_high_po carries substrate capacitance in the kit's model.
     - Serious
     - Not fixed. The period accounting puts 34.6 ns (2.8 %) of the G period on the off H network's
       load and -2.2 ns on the off G network's.
     - The rung ``detached`` of ``python3 -m analysis.period`` (Period accounting in the design
       notes), and ``trim.rho_27`` in every run.
   * - DR13
     - A fifth of the period is not set by the resistors.
     - Serious
     - Accounted cause by cause. The clamp's harmonic pull is 12.6 % of the H period, node
       capacitance 2.9 %, vcm and xref 1.1 %, the conveyor 0.7 %. Not yet shrunk.
     - The table in Period accounting, one rung a run. The model's agreement row comes with the model.
   * - DR14
     - The clamp clips hard and mismatch bends ln(rho) one way.
     - Serious
     - The cause is zn's DC offset from the conveyor's standing-current mismatch (correlation +0.83
       with the reading error, against 0.07 for x - xref). A DC servo, the block ts_servo, holds zn's
       mean at vcm.
     - ``trim.error_m40_c`` on eight samples in CI (row ``temp_error_trimmed_mismatch``), the dcop
       offsets on eight samples, ``python3 -m analysis.samples`` and ``make mismatch-32``.
   * - DR15
     - rc_corner and stability had little margin before extraction.
     - Minor
     - Both judged on the extracted core. The conveyor's loop has 62.1, 61.0 and 66.0 degrees at tt,
       slow and fast with vcm and xref from ideal sources, and 61.2, 60.7 and 64.2 with the real ones.
     - Row ``stability`` of ``signoff/ts_core.toml`` and row ``rc_corner`` at every corner. The
       loop-gain and block benches still use the schematic blocks (``core_rows_on_schematic`` in
       ``signoff/pending``).
   * - DR16
     - CI time doubles between machines.
     - Serious
     - A 5 ns step limit in the conversions, a 1,024-cycle settling wait in the benches' copy of the
       logic, the supply change at slow and fast moved to ``make supply-corners``, and parallel
       extracted fingers merged. Not met: the run took 407 CPU-minutes and 80 minutes of wall time,
       because the extracted core and the new benches cost more than these changes saved.
     - CPU and wall time of the clean-clone run in Simulation time.
   * - DR17
     - The waveform reader refused a repeated time point.
     - Minor
     - A repeated point is dropped, and time that goes back is refused.
     - ``tests/test_waveform.py``: ``test_read_accepts_a_repeated_time_point`` and
       ``test_read_refuses_time_that_goes_back``.

Review of the zn servo
----------------------

The servo of DR14 changed the architecture, so a fresh reviewer, who read only the specification,
the plan and the change, worked the failing cases through it by hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The servo is proportional, with a DC loop gain of 4.8 to 6.9, so about a sixth of the offset
       stays (9.5 mV sigma at tt). At about 0.05 C per mV that is 0.45 to 0.5 C sigma of reading
       error, and with the other terms a 3-sigma die reads near -2.8 C. Code 31 and the lowest loop
       gain make it worse. Eight samples do not show it.
     - Serious
     - An integrator beside the proportional path, onto 3 pF, driving zn through a small correction
       pair, leaves only the integrator's own offset (Integrating zn servo, DR27).
     - ``make mismatch-32`` (32 samples at tt, all within the limit, worst -1.44 C at 68f84f0), the dcop bench
       at slow with eight samples (sigma 1.39 mV). The runs at code 31 are not built.
   * - R2
     - The stated filter corners (40 and 80 kHz) do not match the parts, whose poles sit near 9 and
       170 kHz. The simulated loop figures fit the parts.
     - Minor
     - The comment in ts_servo now gives the poles.
     - The servo's loop gain from ``python3 -m analysis.servo_loop``. A bench row for the servo
       loop is not built (``servo_loop`` in ``signoff/pending``).
   * - R3
     - The servo's 4 MOhm of res_high_po and 8.5 pF of MIM take about 0.012 mm2.
     - Minor
     - Not changed. res_xhigh_po would cut the strips about sixfold, and the MIMs can sit over the
       resistors.
     - The area of the servo's layout, which is not drawn yet.
   * - R4
     - A bench that runs the drawn core without ts_servo brings the offset back.
     - Minor
     - ts_servo sits in ts_analog, and the loop-gain and noise benches, which build the loop from
       blocks, include it.
     - The cells list of every bench in ``signoff/thermosensor.toml``, and the dcop offsets on eight
       samples.

The reviewer found no failing case for the servo's stability and start-up, its leak at the
oscillation frequency (a net loss of 3 to 5 % of loop gain), its resistor's substrate capacitance
(the same in both states), its own offset, its settling against either wait and the H-to-G switch,
its noise (about +0.03 to 0.05 C rms a conversion by the reviewer's estimate), the supply row, its
headroom at slow, or the supply current (about 125 uA against 150 uA).

The noise bench disagrees with the reviewer's noise estimate. With ts_servo in its broken loop the
servo gives 15 % of the noise power at y at tt, and the bench's 3-sigma spread at -40 C rises from
4.00 to 4.81 C at tt (``signoff sim signoff/thermosensor.toml noise --corner tt,slow,fast`` at commit
46f03ca, against the same bench before the servo). Both are estimates from ``.noise``, and the row
``noise_jitter`` misses either way.

Review of the drawn core and of the period budget
-------------------------------------------------

The drawn core was read as at a design review (DR18 to DR22), and a fresh reviewer then worked the
failing cases through the Period budget of the plan (DR23 to DR29). These findings are the
architecture's, and the table gives what this project has built against each so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - About a fifth of the period is not set by the network, and no budget held it.
     - Serious
     - The budget is measured share by share (The period budget in the design notes). The shares are
       not yet within it.
     - ``python3 -m analysis.period`` on the schematic core at tt, slow and fast, with the wiring
       step from the extracted core, and the rows it moves.
   * - DR19
     - rc_corner was met on the schematic and then missed on the extracted core.
     - Serious
     - The core redrawn for less wiring on a, pa, zn and y (RC read, fourth layout attempt), then
       its chain wiring (Chain wiring redrawn). The change of k0 from tt to fast is 2.62 %.
     - Row ``rc_corner`` at tt, slow and fast.
   * - DR20
     - The mismatch tail does not follow the offset at zn, and the 32-sample record read 23 samples.
     - Serious
     - ``make mismatch-32`` runs two samples at a time so that none reaches the bench's time limit,
       and on the redrawn core it reads all 32 samples at tt within the limit (worst -1.69 C, and
       -2.00 C on the integrating servo with the model's K, -1.44 C at 68f84f0). At slow
       one of CI's eight seeds read +3.06 C, and the per-sample figures put that tail on zn's offset
       and the clamp's skew (Mismatch at slow and fast). The integrating servo now holds zn's offset
       over the eight slow seeds to a sigma of 1.39 mV, and seven of them read within 1.1 C, but seed 6
       reads +3.94 C with zn centred, so the rest of the tail is not zn's offset (Integrating zn
       servo). Its cause, a ratio 0.25 % low at 125 C on that die alone, is not found.
     - ``make mismatch-32`` (``doc/records/mismatch_32.txt``), ``python3 -m analysis.samples``, and
       ``mismatch_tail`` in ``signoff/pending``.
   * - DR21
     - The model's periods are 3 to 6.5 % long and its K 11 % low.
     - Serious
     - In part. The model's arms carry the G body capacitance, its K is 6.8 % below the circuit's
       (11.4 % before), and its periods are still 3 to 6.7 % long (Model on the redrawn core).
     - Rows ``ratio_residual`` (met) and ``model_agreement`` (open).
   * - DR22
     - The datasheet gave 70 cycles for the divider and the inversion.
     - Minor
     - The whole-circuit bench prints the time from start to done (``top.conversion_us``), and the
       datasheet quotes it.
     - The top bench at every corner.
   * - DR23
     - The k0 budget did not add up to the RC row.
     - Serious
     - The split into fixed capacitance, conveyor and clamp is measured (The period budget).
     - The rc bench at three corners and the split in the design notes.
   * - DR24
     - A 1 % clamp pull, the loop gain and the follower's window cannot all hold.
     - Serious
     - Not fixed. Nine clamp candidates were run against the supply ladder (Supply change, fourth
       attempt), and none held the period against the supply, because the conveyor's loop gain moves
       with it.
     - ``python3 -m analysis.supply_ladder``, rows ``loop_gain``, ``clamp_amplitude``,
       ``follower_window``.
   * - DR25
     - Halving the resistor units breaks the class-A swing and the supply current.
     - Serious
     - The impedance level is not changed. The period ladder with the materials skewed shows that the
       fixed capacitance does not move the skewed readings (0.03 C), while the resistive shares that do
       (rx, the xref and vcm outputs) would rise with a lower impedance at the same currents (Skewed
       materials split by cause).
     - ``python3 -m analysis.skew_split``, rows ``supply_current``, ``loop_gain``, ``conveyor_lag``,
       ``gate_resistance``, and ``impedance_level`` in ``signoff/pending``.
   * - DR26
     - Detaching the off network puts gates on the signal nodes.
     - Serious
     - The gates stay at the quiet ends, and the off network's load is made alike by equal poly area
       per unit and by chain wiring redrawn alike. rho at tt is 0.049 % off the resistors' own ratio
       on the extracted core (The two networks alike).
     - Row ``network_likeness`` (``rc.likeness_pct`` at tt, within 0.3 %) and ``python3 -m
       analysis.likeness``.
   * - DR27
     - An integrating servo cannot settle in the logic's wait.
     - Serious
     - A bounded integrator holds its state on 3 pF while en is low, beside the proportional path,
       and the conversion benches wait 4,096 cycles as the logic does. From either bound of its state
       zn settles within 0.5 mV by 44.1 us at slow, before the H window's first counted edge at about
       65 us (Integrating zn servo).
     - Row ``servo_stability`` (servo loop bench, at least 60 degrees), ``python3 -m
       analysis.servo_settle``, the dcop bench at slow with eight samples, and the startup row.
   * - DR28
     - A soft clamp alone makes the supply row three times worse.
     - Serious
     - No soft clamp was kept. The supply ladder's common period change and its share in the ratio are
       printed for the chosen circuit (Supply change, fourth attempt).
     - Row ``supply_error`` and ``python3 -m analysis.supply_ladder``.
   * - DR29
     - The G network's body capacitance was in no simulation.
     - Serious
     - Every simulated netlist carries it from the kit's p2ps model, and the G units have the poly
       area of an H unit.
     - ``tests/test_body_capacitance.py``, the simulated bridge and core of ``make build``, and row
       ``network_likeness``.

Findings of the model, logic and trim work
------------------------------------------

These came up while the model, the logic's flow and the production trim were built. They were not
put to a fresh reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ``make run`` took 28.5 minutes on 651f4f7 and printed nothing until it ended.
     - Minor
     - The clock runs inside the co-simulated logic, the deck uses KLU, and the logic prints the
       conversion's progress every 20 us of simulated time.
     - ``make run`` (README, with its time), the top bench in CI.
   * - M2
     - The conversion arithmetic missed 100 MHz at the slow corner by 21.7 ns.
     - Serious
     - A sequential multiplier in ts_convert and one wide operation a state.
     - The flow bench's rows flow_violations, slack_slow and slack_fast.
   * - M3
     - A slip in the window count (63 periods) would pass a bench that only checks that a code comes
       out.
     - Serious
     - The logic bench compares whole conversions with the Python reference.
     - The planted fault window_one_period_short.
   * - M4
     - The reverse case of the skewed materials needs a gain of about -5000 C per unit of rho, beyond
       the old gain code.
     - Serious
     - The gain code's unit is 1/4 C per unit of rho.
     - The skew bench, which trims both cases (the row itself is still open).
   * - M5
     - The model's K at tt is about 10 % below the circuit's, and its periods are 11 to 18 % long.
     - Serious
     - The model takes the drawn core's chain and port wiring from its extracted capacitors and the
       conveyor's own x pin from a third x load (Model against the extracted core). Its periods are
       within -0.9 to +0.6 % of the core's and its ratio within 0.081 % at the corners and at every
       crossing of supply and temperature, and the logic takes its K (code 2277, the circuit's 2330
       at commit 9d45f64, K from the model).
     - The model and agree benches (rows ratio_residual, model_agreement, model_agreement_crossings
       and the stretch row temp_error_model).
   * - M6
     - The trim bench trims from its count model, which differs from the logic's counts by one sampled
       half-cycle on two of the four counts at tt, about 0.3 C at -40 C.
     - Minor
     - Not fixed. A production line trims from the logic's counts, as the trim command does.
     - Not covered by a test yet.
   * - M7
     - d_cosim cannot replay a step that ngspice abandons after Icarus ran to its end, and the
       whole-circuit bench on the new core printed one time reversal at tt.
     - Minor
     - A 1.25 ns step limit in that bench, which makes it rarer without ruling it out.
     - The top bench, which signoff refuses on any such error line.
   * - M8
     - The model fault, planted in the bridge schematic alone, made the extracted core no extraction
       of the patched schematic, so the model bench gave no figure and the fault was not caught.
     - Serious
     - The fault crosses the first Rp units of the two networks in the layout script and the
       schematic alike, and the model traces an arm of mixed material as drawn.
     - The faults check (rp_units_crossed fails ratio_residual) and
       ``tests/test_model_wiring.py``.
   * - M9
     - Held at their reference, the off switches' capacitance steps with the sign of Vds; the model
       missed by 0.164 % at ff, 1.62 V.
     - Serious
     - Ports, clamp and comparator taken at +-half their swing, averaged.
     - Row model_agreement_crossings.

Findings of the stability work
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With real loads the vcm buffer's loops had 0.2 to 21 degrees and the replica 25 to 31.
     - Serious
     - Loops a quarter apart in frequency, more output gm, nulling resistors, conveyor Cc 2 um.
     - Rows stability and buffer_stability.

Findings of the RC work
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - rc_corner ran at three corners without top-level wire; fast, 125 C, 1.62 V read 3.19 %.
     - Serious
     - Conveyor bias and copy devices resized to stay saturated hot and at 1.62 V (RC read at the
       crossings).
     - Row rc_corner_crossings.
