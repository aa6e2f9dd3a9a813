Integrating zn servo
====================

The zn servo now has an integrator beside its proportional path. The proportional path is the
one we had: the two RC sections and the transconductor with its 8 uA tail, straight into zn. The
integrator is a five-transistor OTA with a 0.5 uA tail that compares the filtered zn (zf2) with
vcm and charges 3 pF of MIM (XCI) between its output, the state node hold, and vcm. The state
drives a correction pair with two 1 uA sinks and 200 kOhm of res_high_po between its sources,
whose drains go to zn and to the proportional path's mirror, so the correction adds at most
2 uA either way and is linear over about 0.3 V of the state. The integrator nulls its own input,
so only its input offset stays at zn. Its pair is 8/8 um and its mirror 2/16 um for that reason.

Every tail comes from nref, which follows the clamp's pfet gate line, so the whole servo turns
off with en. The integrator's output then floats and XCI holds the state against vcm between
conversions. A state held at vcm rather than at avss also survives vcm's own collapse while en is
low. The ports are unchanged (avdd avss zn vcm bias), so ts_analog and every bench that places
ts_servo stay as they were.

Two diode-connected lvt nfets between hold and vcm bound the state. Neither conducts within a
threshold of vcm, and beyond it they stop the state about 0.30 V below and 0.47 V above vcm (at
slow). At the bound the correction pair is saturated, so the worst stored state puts 2 uA into zn
or takes it out, and the proportional path holds that until the integrator has taken it back,
which it does within the logic's wait (below).

The command benches now wait 4,096 cycles after en, as the logic does (``WAIT_CYCLES`` in
``thermosensor/oscillator.py`` and ``tb/ts_logic_clocked.sv``). That moved the end of the slowest
conversion, 125 C at the slow corner, past the 330 us at which the conversion deck stopped, so it
now stops at 400 us (the deck still ends at done). ``CONVERSION_JOBS`` caps the conversions that
one bench runs at once, for a shared machine.

Servo loop
----------

The loop is broken at the gates of both input pairs (XMSI and XMII) with the oscillator's loop
broken at y (``python3 -m analysis.servo_loop`` with the headers and ``.spiceinit`` of ``signoff
sim signoff/thermosensor.toml dcop --corner tt,slow,fast --samples 0``). The sweep now starts at
1 Hz, because the integrator's gain is still rising at 100 Hz.

.. list-table:: Servo loop, proportional servo (commit e096c6c) and with the integrator (commit dd4062e)
   :header-rows: 1

   * - Corner, network
     - Gain at low frequency
     - Crossover (kHz)
     - Phase margin (deg)
     - abs(T) at 1 MHz
   * - tt, H and G
     - 5.91 / 66.6
     - 46.6 / 50.7
     - 78.5 / 51.2
     - 1.08e-2 / 1.03e-2
   * - slow, H
     - 6.87 / 66.0
     - 44.6 / 48.0
     - 74.1 / 48.9
     - 9.66e-3 / 9.14e-3
   * - slow, G
     - 7.08 / 68.0
     - 45.7 / 49.0
     - 73.1 / 48.5
     - 9.70e-3 / 9.18e-3
   * - fast, H
     - 4.81 / 62.6
     - 46.2 / 51.2
     - 84.7 / 55.0
     - 1.64e-2 / 1.55e-2
   * - fast, G
     - 4.85 / 63.0
     - 46.4 / 51.4
     - 84.5 / 54.9
     - 1.64e-2 / 1.56e-2

The gain is at 100 Hz for the proportional servo and at 1 Hz with the integrator. It stops near
65 because the integrator's own gain is only about 125. The same limit leaves -2.3 mV at zn on the
nominal die at fast, where the state has to sit 128 mV above vcm. The bound's leakage there is 5 pA,
which is about 1 uV at the integrator's input, so the bound is not the cause. The lvt nfets of its pair give gm/gds of
90 to 140 at 0.2 uA for any length from 2 to 8 um (ss, -40 C), against about 260 for nfet_01v8 and
over 1,200 for pfet_01v8. A cascode on the OTA's output, or a pfet_01v8 pair, would be the next
step if more DC gain is needed. The ripple at the pair is unchanged, since abs(T) at 1 MHz is
the same.

Settling from the stored state
------------------------------

``python3 -m analysis.servo_settle`` runs the start-up of the H network from en three times: from
the state of the operating point with en low (what a conversion bench starts from), and from
beyond either end of the range, which the bound takes back to its edge. It reads the state and zf2
averaged over 4 us, since zf2 still carries about 1 mV of the oscillation.

.. list-table:: Settling at slow (-40 C, 1.62 V), schematic core, commit 158e5b3
   :header-rows: 1

   * - Start
     - State at en (mV)
     - State after 40.96 us (mV, final -26.6)
     - zf2 - vcm within 0.5 mV of final from (us)
   * - Operating point with en low
     - -304
     - -26.4
     - 40.9
   * - Upper bound
     - +469
     - -28.9
     - 43.4
   * - Lower bound
     - -287
     - -22.1
     - 45.1

At tt and fast the start from avdd did not reach the upper bound, because vcm itself sits near
avdd while en is low, so the upper bound was tried at slow only.

.. list-table:: Settling at tt and fast, same analysis (commit dd4062e)
   :header-rows: 1

   * - Corner, start
     - State at en (mV)
     - State after 40.96 us (mV)
     - zf2 - vcm within 0.5 mV of final from (us)
   * - tt, operating point with en low
     - -284
     - +30.4 (final +31.0)
     - 37.3
   * - tt, lower bound
     - -293
     - +29.0
     - 42.4
   * - fast, operating point with en low
     - -78
     - +114.0 (final +113.9)
     - 21.5
   * - fast, lower bound
     - -489
     - +111.8
     - 40.3

The H window's first counted edge comes 16 periods after the wait, about 65 us after en at slow,
so zn's mean has settled about 20 us before the count starts. In the trim bench's 125 C
conversion of slow sample 6 (extracted core), the state went from -266 mV at en to 4 mV from its
final value at 41 us (about 0.3 mV at zn) and to within 0.3 mV by 54 us, and zn - vcm averaged
over blocks of eight periods was -0.70 mV in the whole H window and -0.64 mV in the whole G
window. The switch to G moved the state by about
4.5 mV, and it settled within the 16 periods that the G window discards.

Results
-------

.. list-table:: Benches before (commit e096c6c unless noted) and with the integrator
   :header-rows: 1

   * - Bench
     - Before
     - With the integrator
   * - zn - vcm at DC, 8 samples at slow (mV)
     - -15.75 to +12.09, sigma 10.3
     - -1.25 to +2.62, sigma 1.39
   * - zn - vcm at DC, tt, slow, fast (mV)
     - +2.40, -0.79, +7.19
     - -0.80, +0.59, -2.33
   * - Trim at slow, nominal (C)
     - 0.00 (commit 47646b3)
     - 0.00
   * - Trim at slow, 8 samples (C)
     - -2.38 to +3.06, sample 6 outside (commit de2a8d9)
     - -1.00 to +3.94, sample 6 outside
   * - Trim at tt, nominal (C)
     - +0.06 (commit 47646b3)
     - +0.25
   * - Trim at tt, 8 samples (C)
     - -1.69 to +1.50 (commit 47646b3)
     - -1.31 to +1.56
   * - Start-up at slow, worse network (us)
     - 1.55 (commit 47646b3)
     - 1.41
   * - avdd current at tt, code 16 (uA)
     - 125.4 (commit 47646b3)
     - 127.9
   * - Smallest loop gain, tt, slow, fast
     - 1.250, 1.204, 1.213 (commit 47646b3)
     - 1.248, 1.199, 1.217

The commands were ``signoff sim signoff/thermosensor.toml dcop --corner slow --samples 8`` (the
before column with the servo of commit e096c6c put back for the run), ``trim --corner slow -j 1``
with ``CONVERSION_JOBS=2`` at commit 696a1cd, ``trim --corner tt --samples 8 -j 1`` with
``CONVERSION_JOBS=2`` at commit 158e5b3, ``dcop --corner tt,slow,fast --samples 0`` at commit
dd4062e, ``startup --corner slow`` and ``idd --corner tt`` at
commit 7ec634f, and ``loopgain --corner tt,slow,fast`` at commit 696a1cd. The circuit is the same in
all of these commits. The before figures of the trim and start-up benches are those of the design
notes and the README and were not run again.

.. list-table:: Trim at slow with the integrator, the eight mismatch samples (C)
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - From counts
     - -0.81
     - +1.06
     - +0.31
     - -0.38
     - -1.00
     - +3.94
     - -0.19
     - -0.75
   * - From interpolated edges
     - -0.67
     - +0.91
     - +0.29
     - -0.48
     - -1.14
     - +3.90
     - -0.04
     - -0.86

At tt the eight samples read -1.13, +0.13, +0.56, -0.56, -1.31, +1.56, -0.13 and -1.00 C from
counts (-1.25, +0.11, +0.43, -0.43, -0.88, +1.67, -0.06 and -0.63 C from interpolated edges).

At slow seven of the eight samples now lie within 1.1 C, and sample 6 is worse than before. Its zn is
centred, so its error is not zn's offset. Against the nominal die its rho is 0.076 % low at 27 C
and 0.10 % low at -40 C but 0.25 % low at 125 C (0.912134 against 0.914414), so the trim's gain
is too steep for that die. The cause is a 125 C effect of that die, not found yet. Before, the
proportional servo left -6.5 mV at zn on this die (dcop at -40 C), and centring zn added about
0.9 C to its error, which suggests the clamp's own asymmetry about vcm. A servo that nulls the
clamp's mean current instead of zn's mean, which the design notes already name, would need nodes
inside ts_clamp.

Attempts
--------

First cut, 6 pF and a 4 um long pair
   The first integrator had its pair at 8/4 um and 6 pF. The servo loop at slow gave a gain of 62
   at 1 Hz but only 50 at 1 kHz, 45.5 kHz crossover and 59.8 degrees on H. XMIR's output
   conductance (56 nS at 0.23 uA) put the integrator's pole near 1.6 kHz, so the integral path
   acted only from a few kHz. From the loop's plot we put the slow closed-loop pole near 9 kHz
   (about 18 us), too slow for the wait. The pair went to 8 um length and XCI to 3 pF, which moved the integral path up
   by about two and gave the figures above. It was not run in a transient.

Clamp probe with the integrator running
   ``analysis.samples`` reads the clamp's onsets with zf2 held at vcm, which cut the proportional
   path. With the integrator, the integrator's own offset would then wind the state to its bound
   and put up to 2 uA into zn during the probe. The probe now holds the state at vcm as well.

Conversion deck stopped before done
   With the 4,096-cycle wait, the 125 C conversion of slow sample 1 ended without counts, because
   the deck stopped at 330 us while the G window at 125 C and slow ends near 322 us and the
   division after it. The deck now stops at 400 us.

Still open
----------

``analysis.samples`` at slow (zn - vcm in the measured windows of the schematic dies, and its
correlation with the reading) was not run on the integrator within this round. The DC figures and
the windows of slow sample 6 above stand in for it. The supply, noise, skew, rc, model, agree and
top benches were not run either, and slow sample 6 of the trim bench is still outside the limit.
``doc/simulation_time.rst`` still counts the 1,024-cycle wait as a saving, and every conversion is
now about 31 us longer.
