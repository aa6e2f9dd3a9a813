Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from
``signoff sim`` on the schematic unless an entry says otherwise.

Blocks
------

Conveyor input device body effect
   With the input nfet's body at avss the y-to-x gain was 0.86 and x sat at 0.30 V at tt. The body
   is now tied to the source, which puts the device in an isolated p-well (deep n-well) in layout.
   The gain is 0.98 and x sits at 0.42 V (0.25 V at slow).

Conveyor alpha of 0.93
   The z output resistance (1.2 MOhm) took its share of the current from the 80 kOhm load. Longer
   sinks (L = 2) and cascodes on every z branch raised it to 2 to 3 MOhm.

Conveyor loop without compensation
   The follower's local loop crossed over in the GHz range, beyond the pole at x. A Miller capacitor
   from the gate of the shunt device to x gives 61 to 65 degrees.

Conveyor lag of 0.8 to 1.3 degree
   The current that charges the gates of the shunt device and its z copy is drawn through the
   input device, so it reaches x but not z, and z lagged x. A lead branch from x (36 kOhm of
   res_high_po and 130 fF of MIM) draws a current through the shunt device that the z copy repeats,
   and the lag at 1 MHz is now -0.29 to 0.45 degree over the six corners. The lead cancels the mean
   lag and not its drift with temperature, which stays near 2.5e-3 degree/K. Wider or shorter
   devices on the follower path traded the lag against rx or phase margin and were dropped.

Replica output resistance
   A second shunt unit in the replica lowers its output resistance, so rx and the replica together
   are 320 Ohm at tt. At fast they are still 650 Ohm against 600 Ohm, because the cascode over the
   input device's current source leaves saturation when node a sits 0.5 V below avdd.

Replica offset of 8 to 10 mV
   Half-width devices in the replica landed in other model bins than the conveyor's, and the zn
   offset reached 55 mV. Both are now built of repeated unit devices, and x - xref is below 1.3 mV.

vcm buffer and replica with their real loads
   The first stability bench measured the buffer's outer loop with its inner loop broken and the
   reverse, loaded vcm with Rz, Rp and Cp to a quiet source and the replica with 20 kOhm alone, and
   gave 61.9 to 64.4 degrees. Measured in place, each loop broken inside ts_vcm by double injection
   with every other loop closed and the drawn core as load (the stability bench at commit 4804336),
   the inner loop read 5.2, 13.9 and 0.2 degrees at tt, slow and fast, the outer loop 8.1, 21.1 and
   0.3, and the replica 25 to 31. The outer loop crossed near 7 MHz, on top of the inner one, because
   the 0.2 pF gate capacitor sees the amplifier's 13 uS. xref carries about 1.3 pF of Rx switches and
   vcm about 2 pF, mostly Cp through the bridge.

   The outer loop now crosses near 2 MHz and the inner one near 9 MHz. Slowing the outer loop alone
   raised vcm's impedance at 1 MHz from about 110 Ohm to 350 to 700 Ohm, and on a trial with that
   buffer k0 moved 0.5 % further at fast and the reading at -40 C 0.4 to 0.7 C (rc and trim benches),
   so the output stage carries 28 uA instead of 14, M1 2.3 uA instead of 1, and Cc has a nulling
   resistor. A decoupling capacitor on vcm or xref does not help, since 10 pF is still 16 kOhm at
   1 MHz. A class-AB sink in the buffer, its gate coupled to d1, halved the current needed, but its
   rectification moved the extracted core's ratio at slow by 0.12 % against the model, and was
   dropped. The replica keeps such a sink (the agree bench does not move), with M2 four units wide
   and Cc with a nulling resistor.

   The conveyor's own loop then read 59.5 degrees at tt with the real xref, against 61.3 with xref
   held at AC ground. A larger Cc lowered it, because the gates on node a set the crossover and more
   Cc moves it down into the doublet of the Rl and Cl lead. Cc went from 4.3 to 2 um a side, and Cl
   from 8 to 7.6 um to keep the lag centred. The divider went from 2 x 180 to 2 x 900 kOhm to pay for
   part of the current. ts_vcm draws 53.9 uA at tt, 14.2 uA more than before.

Switch resistance with bodies at the rails
   The body effect at mid-rail would have needed about 570 um of nfet for Rx at slow. The switch
   bodies are tied to their vcm or xref end (isolated p-well again) and the gates are nfet-heavy.

Loop gain at the fast corner
   With Rz of four units the small-signal loop gain was 1.11 at fast and bias code 0, against 1.15,
   once the real conveyor replaced the ideal one of the bridge bench. Five units give 1.24 there and
   1.34 at slow. The zn amplitude at slow rose to 0.30 V, still inside 0.35 V, and the trimmed
   error at -40 C at fast fell from -1.56 C to -0.56 C.

zn offset from the conveyor's standing currents
   The z output forms Ix as the difference of three copies (Mz of the shunt device, Mpz of the input
   device's bias and Ms2 of the x sink), about 41 uA of standing current in all. Their mismatch, about
   0.6 uA (sigma), sits on the 100 kOhm of Rz, and the eight mismatch samples of the dcop bench put zn
   between -82 and +67 mV from vcm (sigma 60 mV). The clamp then clips one side harder than the other,
   and the trimmed reading at -40 C follows the offset (correlation +0.83 over the eight samples, far
   ahead of x - xref, rx, alpha or the clamp onsets). On sample 1 (-74 mV) zn's second harmonic rose
   to -13 dB and the reading from the sel-held ratios was -5.58 C. An analysis-only current source
   that cancelled the error at each temperature brought the same die to -1.19 C, so the offset is the
   cause and not a bystander. Larger mirror devices were not an option, because the gate capacitance
   of the shunt device and its copy sets rx and the lag at 1 MHz.

   A DC servo now holds the mean of zn at vcm. Two RC sections (2 MOhm with 8 pF, then
   2 MOhm with 0.5 pF) feed a five-transistor transconductor with an 8 uA tail, whose output goes
   straight to zn. Its DC loop gain with Rz is 4.8 to 6.9 and it crosses over near 46 kHz with 74 to 85
   degrees of phase margin over the three corners. At 1 MHz its loop gain is 1e-2 to 1.7e-2. The dcop
   offset over the eight samples is now -11 to +13 mV (sigma 9.5 mV), and the sel-held readings at
   -40 C lie between -0.94 and +0.99 C. The cost is 8 uA (124.8 uA at tt), about 4,200 um2 of MIM and
   8.4 mm of narrow res_high_po, and the smallest loop gain falls from 1.26 to 1.22 (fast, code 0),
   because the first filter section hangs 0.5 uS and some substrate capacitance on zn.

   .. list-table:: Mismatch samples at tt, before and after the servo
      :header-rows: 1

      * - Sample
        - zn - vcm at 27 C (mV)
        - Reading error at -40 C (C)
      * - 1
        - -74.3 / -6.4
        - -5.58 / +0.44
      * - 2
        - -7.3 / +3.0
        - -2.01 / -0.93
      * - 3
        - +56.7 / +12.9
        - -0.58 / +0.99
      * - 4
        - +52.8 / +12.7
        - -1.12 / -0.82
      * - 5
        - +66.6 / +10.4
        - -2.74 / -0.79
      * - 6
        - +32.1 / +9.0
        - -1.42 / -0.19
      * - 7
        - -81.9 / -11.3
        - -4.71 / +0.24
      * - 8
        - -36.7 / -4.8
        - -2.53 / +0.51

   The readings are the exact trim arithmetic on sel-held periods (``python3 -m analysis.samples``
   with the headers and ``.spiceinit`` of ``signoff sim signoff/thermosensor.toml dcop --corner tt
   --samples 8``), not counts. The offsets are the operating point with the oscillator enabled.
   ``python3 -m analysis.nulled`` is the cancelling run, and ``python3 -m analysis.servo_loop`` the
   servo's loop gain with the oscillator's loop broken at y. From counts,
   ``signoff sim signoff/thermosensor.toml trim --corner tt --samples 8 -j 1`` reads -0.31 C at tt and
   -1.63 to +0.69 C over the eight samples (-5.25 C worst before).

   The servo does not mend the supply row. From sel-held periods of the typical die, trimmed at 1.8 V
   (``python3 -m analysis.supply``), 27 C reads +0.16 C at 1.62 V and -0.37 C at 1.98 V without it, and
   +0.49 C and -0.28 C with it. The cause of the supply dependence is still open.

Servo inside the drawn core
   The first cut (commit c4132ce, where the figures above were taken, on the schematic core) put the
   servo inside ts_clamp, which is part of the drawn core. The layout holds no servo, so LVS of ts_core
   would have refused it and every bench on the extracted core would have run without it. The servo
   is now a block of its own, ts_servo, placed in ts_analog beside the comparator. Its tail is mirrored
   from the clamp's pfet gate line through one more 1/4 um finger on each side (0.5 uA), as the clamp's
   own nref is. On the extracted core with ts_servo, the eight dcop samples put zn between -4.7 and
   +16.9 mV from vcm (sigma 7.9 mV), from ``signoff sim signoff/thermosensor.toml dcop --corner tt
   --samples 8`` at commit 0d11ea0.

Lopsided clamp thresholds
   The clamp first conducted at +0.21 V and -0.33 V, with 0.5 uA flowing into vcm. The lvt
   narrow-width shift between single-finger mirror devices of different width caused it. Every
   clamp mirror is now built from 1 um fingers at L = 4, and the sides agree within 25 mV.

Comparator without hysteresis
   A 1.2 width ratio in the cross-coupled load at L = 0.5 gave 0.2 mV, because output conductance
   cancelled the extra loop gain. L = 1 and a ratio of 1.42 give 7 to 21 mV over the corners.

Bias mirror outputs moving 8 %/V
   Units of 1.5/4 sat in weak inversion, where DIBL moved the outputs by 8 %/V. Fingers of 0.5/16
   (two to a unit) keep the deviation below 2 % from 0.3 V to avdd - 0.5 V.

Bias trim steps off by 30 %
   Multi-finger devices of different finger width fall into different model bins, and a single
   finger (nf = 1) models about 8 % stronger than one of many. Every mirror device now has the same
   0.5 um finger and at least two of them, so the trim LSB is two fingers.

Simulation time of the bias mirror
   The first cut built the mirror from 244 separate unit instances, two thirds of all devices, and the
   startup bench (four runs of 45 us) took 229 s at tt. Merging each branch into one multi-finger
   device (34 devices in ts_bias) brought the same bench to 99 s, with the outputs within 0.5 % of
   before.

Logic
-----

Divider reading a moving divisor
   The divider took count_g straight from the window counter, whose value follows the free-running
   stamp once the window closes. The first whole-logic run read 893 instead of 755. The divider now
   holds its divisor at start.

Reset test flagging known outputs
   ``$isunknown`` on the concatenation of the outputs reported unknown values in Icarus 13 while
   every bit printed as known. The bench checks the reduction XOR of the outputs against x instead.

Conversion arithmetic at 31 ns on the slow corner
   The first run of the stock flow (ss, -40 C, 1.60 V, 5 % derates) gave -21.7 ns of setup slack.
   ts_convert formed each product in one cycle (16 by 19, 23 by 23 and K by 36 bits), and the
   platform's full-adder map built every sum as a ripple carry. ts_convert now uses one sequential
   shift-add multiplier (ts_multiply, one bit of the multiplier a cycle, both operands taken at
   start) and gives each state at most one wide addition or one limit. The flow builds its wrapped
   parallel-prefix adders, because Yosys's own adders ripple too (0.8 ns a bit on that corner). A
   conversion now takes 747 cycles from start to ready instead of about 35, or 7.1 us more, and
   the logic bench still matches the reference on every vector.

Window stamp and divider start in series
   With the arithmetic split, the worst path ran from the edge sampler through the stamp's
   decrement, the window length and the fault logic into the divider's load enables (-5.8 ns).
   The stamp now comes from delayed copies of the free-running counter, so it is a plain mux, and
   the divider starts a cycle after the G window closes, from the count_g register.

Negated multiplicand in the multiplier
   The sign bit's partial product was added as a negated operand, which put a 38-bit negation ahead
   of the 38-bit sum (-3.1 ns after placement). The multiplier now subtracts instead.

Limit behind a sum
   The saturating limit after a sum is a second carry chain, and the sum and limit of T1, of each
   step and of the rounding missed by 2.6 ns together. Each now takes two states.

An undriven product while editing
   A slip in an edit of ts_multiply left its product undriven. The reset test counted 18 unknown
   output samples and the logic bench read every code as unknown, so the slip could not pass.

Unconstrained comparator input
   The flow's check_setup listed the first sampler stages as unconstrained, because comp had a
   max delay but no launch clock. The SDC now gives comp a zero input delay, so that the 2 ns max
   delay bounds its wire, and leaves its hold unchecked.

Arithmetic
----------

Second-order coefficient
   The plan quoted K near 1.9e-3 per C, which is the curvature of rho over its tangent slope at
   27 C. The inversion divides by the chord slope between 27 and 125 C, because T1 is the chord
   reading, and the kit's body coefficients then give K = 2.22e-3 per C (code 2330 in 2^-20 per C).

Second-order coefficient from the circuit
   The kit's coefficients miss the circuit's own curvature, because the res_high_po head has no
   temperature coefficient and the clamp and the conveyor drift too. ``make curvature`` runs the
   curvature bench at tt, which holds sel on each network at eight temperatures from -40 to 125 C,
   fits rho with a quadratic and writes K to ``rtl/ts_curvature.svh`` and
   ``thermosensor/curvature_constant.py``. On the schematic core with estimated wire loads (commit
   d144eec) the bench gave code 2543 at tt, 2685 at slow and 2428 at fast, with the quadratic within
   0.06, 0.21 and 0.07 C. The spread between the corners is curvature that one fixed K cannot follow.
   The 142 codes between tt and slow are 1.5 C at -40 C. The slow and fast figures are from
   ``signoff sim signoff/thermosensor.toml curvature --corner slow`` (and ``fast``).

Iteration count
   Twelve fixed-point steps left 0.05 C at -55 C, where the contraction factor is 0.58. Sixteen
   steps keep every temperature from -55 to 150 C within 0.01 C of the exact root.

Period accounting
-----------------

At tt and 27 C the settled H period is 1208.0 ns and the G period 1232.5 ns, with sel held on each
network, against 985.0 ns from 2 pi C sqrt(Rs Rp) with C = 2.4 pF, Rp = 80 kOhm and Rs = 53.3 kOhm.
We split the gap into causes with a ladder of runs. Each rung makes one more part of the oscillator
ideal and keeps the rungs before it, so the steps add up to the whole gap. The ideal parts are
analysis-only stand-ins under ``analysis/period/`` and never enter the product.

.. list-table:: Period steps at tt, 27 C
   :header-rows: 1

   * - Cause (rung)
     - H (ns)
     - H (%)
     - G (ns)
     - G (%)
   * - Off network's load on zn, y and x (detached)
     - -2.2
     - -0.2
     - 34.6
     - 2.8
   * - res_high_po's own substrate capacitance (ideal_r)
     - 12.4
     - 1.0
     - 0.0
     - 0.0
   * - Harmonic pull of the clamp (linear_clamp)
     - 151.7
     - 12.6
     - 151.7
     - 12.3
   * - Output impedance of vcm and xref (ideal_returns)
     - 13.7
     - 1.1
     - 13.7
     - 1.1
   * - Conveyor alpha, rx and lag at the oscillation frequency (ideal_conveyor)
     - 8.5
     - 0.7
     - 8.5
     - 0.7
   * - Capacitance at zn, y and x: wire loads, pins, clamp, comparator (no_node_caps)
     - 35.4
     - 2.9
     - 35.4
     - 2.9
   * - MIM value, unit values and switch resistance (exact)
     - 0.2
     - 0.0
     - 0.2
     - 0.0
   * - Left against the formula
     - 3.3
     - 0.3
     - 3.3
     - 0.3

Percentages are of the real period of each network. The rungs replace, in turn: the bridge by the on
network alone, its resistors by ideal ones of the same value at 27 C, the clamp by a linear
conductance that a slow amplitude loop holds at the same amplitude (0.310 V), vcm and xref by ideal
sources at their operating points, the conveyor by an ideal one with its pin capacitances, then every
capacitance at zn, y and x is removed, and last the units are exactly 20 kOhm and the MIM pair exactly
2.4 pF. The ideal conveyor's amplitude loop had not settled in the 20 us allowed (0.23 to 0.26 V instead
of 0.31 V), which the linear rungs do not care about. The residual 3.3 ns is of that order.

The clamp is by far the largest share. It clips hard (zn's third harmonic at -16 dB), and the
harmonics that it puts into zn shift the phase balance of the loop, so about an eighth of the period
is set by the clamp's shape rather than by the resistors. Both networks see the same share only while
R_H equals R_G. The off H network's substrate capacitance adds 2.8 % to the G period and gives most of
the 0.980 ratio at equal resistors.

The table comes from ``python3 -m analysis.period HEADER SPICEINIT`` with the tt header and
``.spiceinit`` of ``signoff sim signoff/thermosensor.toml dcop --corner tt --samples 8 -j 3 --out
build/dcop8``, on the circuit before the zn servo below.

Linear clamp without its bias diode
   The clamp's stand-in of the ladder (``analysis/period/clamp_agc.spice``) had no bias diode, and
   since the servo came in, the servo's tail mirrors that diode's gate line. So every run of the
   linear-clamp rungs with the servo in place had the servo unbiased, among them the 6.2 % pull
   below and the shares of the oNdD candidates. With the diode kept (``clamp_agc_quadrature.spice``)
   the clamp's step at tt is 93.9 ns, against 81.6 ns with the gate line floating. The old
   stand-in's amplitude loop also hunted on an 8 us cycle in the last rungs and let the oscillation
   die at fast. The new one senses the envelope without ripple (the signal squared plus its
   integral squared) and damps the loop. The supply ladder still uses the old file, but only in
   rungs without the servo.

Clamp's harmonic pull
   With the servo the hard clamp still held 6.2 % of the H period at tt (1160.7 ns against 1088.8 ns
   with the clamp alone replaced by the linear conductance, zn's third harmonic at -18.3 dB). Source
   degeneration of the clamp devices was tried with pieces of the offset resistor (42.5 kOhm each),
   ``python3 -m analysis.period HEADER SPICEINIT --rungs real,clamp_alone --clamp FILE`` on the
   schematic at tt. The offset resistors carry N pieces and the degeneration D pieces (oNdD).

   .. list-table:: Clamp candidates at tt, H held
      :header-rows: 1

      * - Candidate
        - zn amplitude (V)
        - Third harmonic (dB)
        - Clamp share (%)
        - Loop gain at fast, code 0
      * - o6d0 (as before)
        - 0.287
        - -18.3
        - 6.2
        - 1.217
      * - o5d1
        - 0.319
        - -21.8
        - 1.8
        - 1.183
      * - o5d2
        - 0.422
        - -24.1
        - 0.2
        - 1.185
      * - o4d2
        - 0.358
        - -25.9
        - -0.5
        - 1.129
      * - o3d2
        - 0.263
        - -28.8
        - -1.3
        - 1.046

   A lower onset lets the subthreshold tail conduct at zn = vcm (1.8 uS at fast for o4d2, 3.5 uS for
   o3d2), and that small-signal load takes the loop gain below 1.15. More degeneration raises the
   amplitude above 0.35 V. o5d1 is the one that keeps every clamp row. The loop gain is the worse of
   the ``loopgain`` bench at fast, and the clamp's share uses its capacitance at zn from clamp_dc.
   The linear stand-in did not settle its amplitude in 20 us for the low-amplitude candidates (0.217 V
   instead of 0.263 V for o3d2), so their shares are uncertain by about 1 %.

   With o5d1 (commit 6d5c586) ``signoff sim signoff/thermosensor.toml startup loopgain dcop clamp_dc
   clamp_tran --corner tt,slow,fast -j 2`` gives a zn amplitude on H of 0.304, 0.276 and 0.254 V, a
   settling time of 3.0, 1.6 and 3.1 us, a smallest loop gain of 1.244, 1.210 and 1.183 and a zn offset
   of 2.4, -0.8 and 7.2 mV (tt, slow, fast). clamp_dc now sweeps to 0.7 V, because the 5 uA points lie
   near 0.5 V. The core grows to 197.5 by 292.9 um, since zc takes a track above the array, and
   ``signoff run signoff/ts_core.toml`` passes. The change moves the period by -1.9 % at tt and
   -0.5 % at fast, so it moves K and K0, which were not taken again here. It was not kept (reverted
   in commit c5cd5b0), because it makes the RC read at fast worse (RC read at the fast corner, below).
   The drawn core and every figure elsewhere in these notes are of the clamp before it.

Mismatch seeds in runs outside signoff
   A seed drew another die when the same deck ran outside signoff (sample 7 gave -1.9 mV at zn instead
   of -81.9 mV). The cause is the ``.spiceinit`` that signoff writes for its runs, most likely its
   ngbehavior=hsa line (not isolated further). The analysis scripts take that file and run with it. Note
   also that every device added ahead of ts_comp in the netlist order moves the comparator's draw for a
   given seed.

The two networks alike
----------------------

The kit's res_generic_po model carries no capacitance, and Magic extracts none for a resistor's
body, so until now no bench saw the G film's capacitance to the substrate. The film sits on field
oxide like res_high_po, whose model places half of its body's p2ps capacitance (0.106 fF/um2) at each
end. A 1 x 391.7 um G unit carries about 42 fF of it against 13 fF for an H unit, and the review of
the period budget (Design review of the architecture, DR29) found rho at 27 C of 1.046 instead of
0.9785 on the schematic core once it was placed.

Every simulated netlist now carries it. ``benches/body_capacitance.py`` adds the kit's
sky130_fd_pr__model__parasitic__cap_p2ps, half of the piece's w x l at each end, to every
res_generic_po piece of a netlist. ``make build`` runs it on the bridge schematic
(``build/sim/ts_bridge.spice``, which the main configuration names as ts_bridge's schematic) and on
the merged extraction of the core (``build/core/ts_core.spice``), and the drawn core's stability
bench applies it to its copy of the extraction. LVS still compares the layout with the plain
schematic, and signoff's match of the project's extraction compares the two netlists with the
capacitors on both.

The G units are now four pieces of 0.575 x 53.84 um, 124 um2 of poly a unit like an H unit, so
that both networks carry the same body capacitance. With the same 48.2 Ohm/sq and 56 nm width loss
a unit is 20.0 kOhm at tt and 27 C, like before. The narrower film has about 1.1 % mismatch a unit
instead of 0.6 %, which scales a network's resistance at every temperature and so moves ln(rho) by
a constant that the trim takes out.

.. list-table:: Networks at tt, 27 C, sel held, with the body capacitance
   :header-rows: 1

   * - Core
     - H period (ns)
     - rho
     - Resistors' own ratio
     - Difference (%)
   * - Schematic
     - 1199.8
     - 0.99992
     - 0.99992
     - +0.0004
   * - Extracted
     - 1296.0
     - 1.0041
     - 0.99992
     - +0.41

The resistors' own ratio is 2 pi sqrt(Rs Rp) of each network from its measured Rx and Rp, with
Rs = 2 Rx Rp / (Rp - Rx). The figures come from the rc bench, which now prints them as
``likeness_pct`` for the row network_likeness (within 0.3 % at tt): ``signoff sim
analysis/schematic.toml rc --corner tt`` at commit 2cdb2f0 and the rc run of ``python3 -m
benches.typical`` at commit b5b0e26. ``analysis/schematic.toml`` runs the main benches with the
schematic core in place of the extraction.

On the schematic the networks are now alike to 4 ppm. On the extracted core of commit b5b0e26 H ran
0.41 % slower, which missed the row. The difference is the wiring on the chain nets, the nets of the resistor
pieces other than zn, y and x, and it acts mostly through the network that is off:

.. list-table:: Held rho at tt with the wiring of the chain nets taken out
   :header-rows: 1

   * - Wiring
     - rho
   * - As extracted
     - 1.004085
   * - None on the H chains
     - 1.009120
   * - None on the G chains
     - 0.984659
   * - None on either
     - 0.999926

Taking the H chains' wiring out makes G faster than H, because the off H network hangs on zn, y
and x through its own resistors, and the G chains' wiring slows H by about 1.5 % the same way. The
G chains carry 264 fF on 40 nets (with the pieces' own nodes) and the H chains 233 fF on 10. So
the layout must give both networks' chain nets the same wiring, node for node along the chain, and
less of it. From ``python3 -m analysis.likeness``
on the rc run of ``python3 -m benches.typical`` at commit b5b0e26.

Chain wiring redrawn
   The chain nets now run on their own tracks right under the array, each chain's nodes sharing one
   track, with the far ends between the Rz and Rp tracks (below the array Rp of G, Rp of H, the far
   ends, Rz of H, Rz of G, going up). The stubs fell from about 26 um to a few um. The G pieces' own
   nodes are joined by a narrow met2 strip, and their heads are only as wide as their one contact.

   .. list-table:: Held rho at tt against the resistors' own ratio, extracted core
      :header-rows: 1

      * - Layout
        - Difference (%)
        - Chain wiring H, G and G's inner nodes (fF)
        - Change of k0 at fast (%)
      * - Before (commit 8047760)
        - 0.442
        - 231, 208, 58
        - 2.74
      * - Chain tracks under the array
        - 0.242
        - 222, 188, 58
        -
      * - G tracks stretched to the H bars' length
        - 0.286
        - 222, 198, 58
        -
      * - And narrow met1 joints on the G pieces, G's far ends raised to H's
        - 0.206
        - 229, 222, 53
        -
      * - Narrow joints kept, the stretch and the raised ends dropped
        - 0.163
        - 222, 188, 53
        -
      * - The joints on met2, narrow G heads (commit b6a372b)
        - 0.055
        - 222, 187, 48
        - 2.61
      * - Tracks grouped by chain (commit 0d27efc)
        - 0.049
        - 219, 181, 48
        - 2.62

   Node for node the two networks are still not alike. Each H unit node carries 2 to 3 fF more than
   its G twin, and the far ends differ by 8.7 fF at Rz and 7.4 fF at Rx, because the five-unit Rz
   and one-unit Rx chains end at the top of the array and their spines cross it to the switches.
   The G pieces' own nodes (about 0.6 fF a pair of heads) have no twin in the H bar and weigh as much
   as that difference. Stretching G's tracks to the H bars' length made the likeness worse (0.286
   against 0.242 %), and raising G's unit nodes and far ends to H's on the kept layout moved it from
   0.055 to 0.057 % and added 25 fF, so neither was kept. Taking the wiring out moves rho by +0.57 % for H and -1.42 % for G, so the off
   networks still load the on one unequally. The phase margin stays at 60.42, 60.25 and 63.89
   degrees (``signoff run signoff/ts_core.toml``), and the figures come from the rc bench at tt and
   fast and ``python3 -m analysis.likeness`` on each layout.

The body capacitance on the off G network also lengthens the H period, so k0 rose from 0.9254 to
0.9606 and K from code 2288 to 2328 (``make curvature`` and ``python3 -m benches.typical`` at
commit b5b0e26, on the redrawn core). The kit's own coefficients give code 2330. On that core the
trim bench reads -0.13, +0.25 and -0.56 C at tt, slow and fast (``signoff sim
signoff/thermosensor.toml trim --corner slow`` and ``--corner fast`` at commit 2cdb2f0). On the core
as drawn now (RC read, fourth layout attempt, and Chain wiring redrawn) k0 is 0.94195 and K code
2311, and the trim bench reads +0.06, 0.00 and -1.00 C (commit de2a8d9).

The period budget
-----------------

The Period budget of the plan holds each share of the period that the resistors do not scale, at
tt, slow and fast and on both networks. We measure the shares with the period ladder, now run at
every corner: the ideal units, vcm and xref take their values from an operating point of the real
circuit at the corner, each linear-clamp rung runs twice with its amplitude loop tuned to the first
run's frequency, and a rung ``extracted`` at the top puts the drawn core's extraction in place of
the schematic core, so that the core's wiring shows as its own step. The rung ``no_body_cap``
removes the resistors' body capacitance after ``ideal_r`` has made the resistors ideal.

.. list-table:: Period steps on the schematic core, in % of each network's period
   :header-rows: 1

   * - Step (rung)
     - tt H
     - tt G
     - slow H
     - slow G
     - fast H
     - fast G
   * - Settled period, real (ns)
     - 1199.7
     - 1199.7
     - 1501.1
     - 1551.8
     - 974.7
     - 980.9
   * - Off network removed (detached)
     - 3.04
     - 3.03
     - 2.94
     - 2.98
     - 2.86
     - 2.83
   * - Resistors ideal, body capacitance kept (ideal_r)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Resistors' body capacitance removed (no_body_cap)
     - 1.06
     - 1.07
     - 1.09
     - 1.09
     - 1.04
     - 1.05
   * - Clamp replaced by a linear conductance (linear_clamp)
     - 7.82
     - 7.82
     - 5.96
     - 5.75
     - 4.98
     - 4.99
   * - vcm and xref from ideal sources (ideal_returns)
     - 1.16
     - 1.16
     - 0.81
     - 0.77
     - 2.57
     - 2.54
   * - Ideal conveyor with the real pin capacitances (ideal_conveyor)
     - 1.17
     - 1.17
     - 4.88
     - 4.87
     - 3.33
     - 3.30
   * - No capacitance at zn, y and x (no_node_caps)
     - 3.64
     - 3.63
     - 3.55
     - 3.58
     - 3.66
     - 3.67
   * - Left against 2 pi sqrt(Rs Rp Cs Cp) of the instances
     - -0.01
     - -0.01
     - -0.03
     - -0.03
     - 0.07
     - 0.07

At tt the last rung, ideal 20 kOhm units and 2.4 pF with the switches shorted, moves the period by
0.2 ns more, and the ladder closes on 2 pi C sqrt(Rs Rp) = 985.0 ns to within 0.1 ns. The runs are
``python3 -m analysis.period HEADER SPICEINIT --rungs extracted,real,detached,ideal_r,no_body_cap,linear_clamp,ideal_returns,ideal_conveyor,no_node_caps,exact
--extracted NETLIST --settle-us 40`` at commit f768f08, with the header and ``.spiceinit`` of a dcop
run of ``analysis/schematic.toml`` at each corner (without ``exact`` at slow and fast), and
``--table`` prints each column.

The clamp's pull is the largest share, 5 to 7.8 % against 2 %. The conveyor's step grows from
1.2 % at tt to 4.9 % at slow and 3.3 % at fast. The off network, the resistors' body capacitance
and the capacitance of pins, clamp, comparator and servo add up to 7.7 % of fixed capacitance on
the schematic core against 5 %, and they are alike on both networks to 0.05 points.

On the drawn core as it stands the shares are these, in % of each network's extracted period
(``python3 -m analysis.period_budget final_tt final_slow final_fast`` on the ladders above run
again with ``--extracted build/core/ts_core.spice`` at commit de2a8d9):

.. list-table:: Shares against the Period budget, drawn core
   :header-rows: 1

   * - Share of the period (%)
     - Budget
     - tt H
     - tt G
     - slow H
     - slow G
     - fast H
     - fast G
   * - Clamp's harmonic pull
     - 2
     - 7.39
     - 7.39
     - 5.68
     - 5.48
     - 4.62
     - 4.63
   * - Fixed capacitance at zn, y and x
     - 5
     - 12.88
     - 12.84
     - 11.94
     - 11.99
     - 14.29
     - 14.23
   * - of it the core's wiring
     -
     - 5.59
     - 5.54
     - 4.72
     - 4.69
     - 7.27
     - 7.22
   * - of it the off network
     -
     - 2.87
     - 2.86
     - 2.80
     - 2.84
     - 2.65
     - 2.63
   * - of it the resistors' body capacitance
     -
     - 1.00
     - 1.01
     - 1.04
     - 1.04
     - 0.96
     - 0.98
   * - of it pins, clamp, comparator and servo
     -
     - 3.43
     - 3.43
     - 3.38
     - 3.41
     - 3.40
     - 3.41

.. list-table:: Change of k0 from tt, drawn core
   :header-rows: 1

   * - Part (%)
     - Budget
     - slow
     - fast
   * - Whole change
     - 2.2
     - 0.73
     - 2.62
   * - Fixed capacitance
     - 0.65
     - -0.86
     - 1.78
   * - Conveyor (rx, xref, alpha, lag)
     - 1.0
     - 3.26
     - 3.42
   * - Change of the clamp's pull
     - 0.5
     - -1.66
     - -2.64
   * - Rest (resistor model, switches, against the formula)
     -
     - -0.02
     - 0.07

The fixed capacitance counts its share of the period, as the plan's budget does, and includes the
resistors' body capacitance. rho at tt is 1.00041 against 0.99992 for the resistors alone, 0.049 %
against the 0.3 % of the budget. Only that share and the whole k0 change at slow are within their
budgets. The RC row (3 %) holds at fast at 2.62 %, because the conveyor's rise (+3.4 %) and the
clamp's falling pull (-2.6 %) cancel most of each other and the wiring's 1.8 points are what is
left. The fixed capacitance on the schematic core moves k0 by only -0.03 to -0.11 %, because the
device and body capacitances there follow their own corners in the same direction as the MIM, while
the extracted wiring follows none. The impedance level is unchanged, so the share of fixed
capacitance is still about two and a half times its budget.

The supply ladder's two figures for this circuit, from ``python3 -m analysis.supply_ladder
--rungs=real --extracted=CELLS`` with the cells.spice of the supply bench of the clean-clone CI run
of commit 47646b3 (the schematic row is the fourth supply attempt's):

.. list-table:: Change from 1.62 to 1.98 V at tt, held networks
   :header-rows: 1

   * - Core
     - 27 C: H, G period (%)
     - 27 C: ln(rho) (ppm), share of the common change
     - 125 C: H, G period (%)
     - 125 C: ln(rho) (ppm), share of the common change
   * - Drawn
     - -0.344, -0.342
     - -14, 0.4 %
     - -0.657, -0.628
     - -287, 4.4 %
   * - Schematic
     - -0.249, -0.248
     - -12, 0.5 %
     - -0.508, -0.482
     - -259, 5.2 %

Both networks move alike to within 5 % of the common change, as the budget asks, but each period
moves three to six times the 0.1 % that the budget allows, so the ratio still moves 287 ppm at
125 C against its 100 ppm.

Oscillator model
----------------

``model/ts_oscillator.va`` computes the settled H and G periods and their ratio at the simulator's
temperature, so one ``.dc temp`` run sweeps it from -40 to 125 C. The ``model`` and ``agree`` benches
compile it with OpenVAF into their own run folder and fit every parameter from block runs at the corner
(``benches/model.py``). The model carries the terms of the period accounting above:

.. list-table:: Terms of the model
   :header-rows: 1

   * - Term
     - In the model
     - Fitted from
   * - Arm resistance
     - res_high_po body on the kit's tc1 and tc2 plus a head with none, res_generic_po body on its own
       coefficients, per arm, so that an arm of mixed material is modelled as drawn
     - each arm of ts_bridge re-instantiated alone, DC at -40, 42.5 and 125 C
   * - Body capacitance of both films
     - half of each piece's share at either end, along the chain of pieces (res_high_po's from its
       model, the G pieces' from the p2ps capacitors of the simulated bridge)
     - the same arm runs at 1 MHz
   * - Off network's load
     - the off arms as open chains with the switch capacitance at their far ends
     - ts_bridge's port admittances at 1 MHz, with each network on
   * - alpha, rx, the y-to-z lag and the x pin
     - i_z = alpha exp(-j w lag) i_x, x terminal rx + j w lx, i_x counting the x pin's own gx + j w cx,
       quadratic in temperature
     - ts_ccii into 20 kOhm, 40 kOhm and 20 kOhm with 400 fF at 1 MHz, three temperatures
   * - Capacitance at zn and y
     - conveyor pins, clamp, comparator and servo as conductance and capacitance
     - the blocks on a held zn at 1 MHz, three temperatures
   * - Wiring of the chain nets
     - capacitance at each inner unit node of an arm, on and off, and at the off arm's far end
     - the extracted core's capacitors on each arm's nodes, weighted by the voltage across them
   * - Wiring at zn, y and x
     - capacitance to ground at each port, and zn to y beside Cs
     - the extracted core's capacitors on the ports
   * - Harmonic pull of the clamp
     - harmonic balance of the loop's admittance at zn with the clamp's current to the fifth harmonic,
       zn's mean held at vcm as the servo holds it
     - the clamp's current on a slow ramp of zn - vcm, three temperatures

The clamp's curve is fitted on each side as I F((v - V)/s) with F(u) = ln(1 + e^u)^2, plus a small
linear conductance. The harmonic update moves the clamp's mean conductance to the left-hand side,
because the plain update V_n = -I_n/Y(n w) did not converge (the periods moved by several percent
between 40 and 120 iterations). With the mean conductance moved, 40 and 120 iterations give the same
periods to the printed digit.

On the schematic blocks alone the model gives 1161.2 ns for H and 1187.2 ns for G at tt and 27 C and
rho = 0.97807, with a clamp share of 8.4 % and 7.6 %. The extracted core held on each network runs at
1301.0 and 1325.9 ns with rho = 0.98122, so the ratio was 0.32 % off. With the wiring term the ratio is
0.98004 (-0.12 %, and -0.089 % at slow, -0.081 % at fast), but both periods come out 15 % long (1497.5 and 1528.0 ns) and the clamp share drops
to about 2 %. The port admittances are taken with the conveyor running, so the difference between the
extracted and the schematic core holds changes of the conveyor as well as wiring. At x that difference
is dominated by the follower's output impedance, so x gets no wiring term. Figures are from
``signoff sim signoff/thermosensor.toml model --corner tt,slow,fast -j 1`` and ``agree --corner tt -j 1``.

.. list-table:: Model rows with the wiring term
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Residual, logic's K_CODE 2309 (% of span)
     - 0.535
     - 0.739
     - 0.447
   * - Reading error after the trim, K_CODE (C)
     - 1.75
     - 2.19
     - 1.31
   * - Model's own k_code
     - 2075
     - 2000
     - 2132
   * - Residual, own K (% of span)
     - 0.039
     - 0.082
     - 0.073
   * - Reading error, own K (C)
     - 0.125
     - -0.188
     - -0.188

The table above is from the model's first cut, against the core of commit 8e0ecef and K_CODE 2309.
On the redrawn core the circuit's K is code 2288 (``make curvature``, commit c4d4402), and in the
clean-clone CI run of a2912bf the model's K at tt is code 2027, 11.4 % below it. The logic keeps the
circuit's K. The model's would move the trimmed reading at -40 C by about 2.8 C (261 codes of 2^-20
per C over (T - 27)(T - 125) = 11,055 at -40 C), and the trimmed-error rows, which the circuit meets,
would then miss. With the circuit's K the model reads 0.557, 0.705 and 0.424 % of span at tt, slow
and fast, so ratio_residual misses at slow.

Integrating zn servo
--------------------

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
~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~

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
~~~~~~~~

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

Second filter section and the servo loop bench
   The servo loop bench (``benches/servo_loop.py``, row servo_stability, at least 60 degrees)
   opens the loop at the filter input in a copy taken from signoff's netlist, with the drawn core in
   the loop and the oscillator's own loop closed, as it runs in a conversion. The proportional servo
   read 89.96, 86.36 and 93.50 degrees there at tt, slow and fast, and this integrator 58 to 60
   degrees, below the row. The second filter section (2 MOhm into 0.5 pF, a pole near 170 kHz) was
   the largest lag at the crossover, so it went to 1 MOhm. The bench then reads 71.96, 72.09 and
   71.50 degrees at a crossover of 52 to 54 kHz (``signoff sim signoff/thermosensor.toml servo_loop
   --corner tt,slow,fast``), the ripple at the pair is 0.5 mV peak to peak at slow, and zn settles
   within 0.5 mV by 39.2, 41.7 and 44.1 us from the free start and the two bounds at slow (``python3
   -m analysis.servo_settle`` with the slow header, -40 C, 1.62 V). The trim figures above are from
   the servo before this change.

Still open
~~~~~~~~~~

``analysis.samples`` at slow (zn - vcm in the measured windows of the schematic dies, and its
correlation with the reading) was not run on the integrator within this round. The DC figures and
the windows of slow sample 6 above stand in for it, and slow sample 6 of the trim bench is still
outside the limit. The other benches ran on the servo with its second section halved in the
clean-clone CI run of commit 381137f: supply +1.02 C, noise 2.38, 2.31 and 2.60 C, skewed materials
+4.69 and -8.88 C, RC read 0.00, 0.72 and 2.27 %, model agreement -0.077 to +0.044 %, and the whole
circuit reads 27 C within +0.19 C with the typical codes (README, Results). Every conversion is now
about 31 us longer (Simulation time).

Model against the extracted core
--------------------------------

The model's period ratio missed the extracted core by -0.13, -0.11 and +0.28 % at tt, slow and fast
(limit 0.1 %), and its periods were 3.0 to 6.7 % long. It now reads -0.078, +0.044 and +0.053 %,
and its periods are 0.8 to 2.1 % short. Three changes did it:

- the wiring of the drawn core comes from the extracted capacitors, at the chain nets and at zn, y
  and x, in place of the port admittance difference between the extracted and the schematic core;
- the conveyor is fitted into three x loads instead of two, which gives it an x pin of its own
  (about 140 fF) whose current the z output copies;
- each arm is chained piece by piece, so a G unit is four pieces as drawn.

.. list-table:: Model against the held extracted core
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Ratio error before (%)
     - -0.133
     - -0.112
     - +0.280
   * - Ratio error with the extracted wiring alone (%)
     - -0.077
     - +0.074
     - +0.074
   * - Ratio error now (%)
     - -0.078
     - +0.044
     - +0.053
   * - H period error before, now (%)
     - +5.24, -0.89
     - +2.99, -2.01
     - +6.69, -1.03
   * - G period error before, now (%)
     - +5.38, -0.81
     - +3.10, -2.06
     - +6.39, -1.08
   * - ratio_residual with K code 2311, before, now (% of span)
     - 0.338, 0.115
     - 0.342, 0.093
     - 0.395, 0.150
   * - Model's own K code, before, now (circuit 2311)
     - 2155, 2264
     - 2184, 2305
     - 2134, 2260
   * - Trimmed error with code 2311, before, now (C, stretch row)
     - 1.062, 0.312
     - 0.875, -0.250
     - 1.312, 0.438

All rows come from ``signoff sim signoff/thermosensor.toml model agree --corner tt,slow,fast -j 1``:
"before" at commit e096c6c (``--out build/try/before``), the extracted wiring alone at commit ad80b7e
(``build/try/after``) and "now" at commit a0aae7d (``build/try/after2``). Each of the two benches
runs two ngspice of its own, so ``-j 1`` keeps the run at two. The conveyor's x pin moved the
model's own K from code 2150 to 2264 at tt, and the model's trimmed-error row now passes at every
corner.

Where the periods went
~~~~~~~~~~~~~~~~~~~~~~

``python3 -m analysis.agreement`` reruns the agree bench's held decks with parts of the extracted
wiring taken out, and the model with the matching terms set to zero. A chain net is any node of an
arm's resistor pieces other than its port, so the far ends count as chain nets. The core rows come
from the held decks of build/try/after at commit ad80b7e and do not depend on the model, and the
model rows from build/try/after2 at commit a0aae7d.

.. list-table:: Held periods (ns), H and G
   :header-rows: 1

   * - Case
     - tt
     - slow
     - fast
   * - Core as extracted
     - 1271.0, 1270.5
     - 1575.0, 1627.7
     - 1051.7, 1057.8
   * - Core without chain wiring
     - 1239.7, 1239.8
     - 1541.7, 1593.6
     - 1019.9, 1026.4
   * - Core without wiring at zn, y and x
     - 1237.3, 1237.5
     - 1538.7, 1591.0
     - 1017.6, 1024.2
   * - Core without any wiring
     - 1199.5, 1199.7
     - 1499.4, 1550.1
     - 977.8, 984.0
   * - Schematic core
     - 1200.0, 1200.1
     - 1500.8, 1551.5
     - 975.2, 981.4
   * - Model, every term
     - 1259.7, 1260.2
     - 1543.3, 1594.3
     - 1040.9, 1046.3
   * - Model without chain terms
     - 1232.2, 1233.2
     - 1513.7, 1563.9
     - 1012.3, 1018.0
   * - Model without port wiring terms
     - 1226.7, 1227.2
     - 1507.4, 1557.0
     - 1008.2, 1013.5
   * - Model without wiring terms
     - 1200.0, 1200.9
     - 1478.6, 1527.4
     - 980.5, 986.0
   * - Old model (port admittance difference)
     - 1337.6, 1338.9
     - 1622.1, 1678.3
     - 1122.0, 1125.4

The core without any wiring runs within 0.3 % of the schematic core, so the drawn devices add
nothing worth a term and the whole difference is wiring. The old port term put 225 fF at zn and 152
fF at y, about twice what the extracted capacitors at those nets and their chains explain, and made
the periods 5 % long at tt. The chain wiring and the port wiring each lengthen the core's periods by
about 2.5 %. The model's chain terms give 2.2 % (3 to 4 ns short of the core at each corner) and its
port terms match the core's to 1.5 ns.

The effects on the ratio do not add up term by term, because the capacitors from zn, y and x to the
chain nets fall in both cases. With that caveat, the core's chain wiring moves the ratio by +0.049,
+0.022 and +0.059 % and the model's chain terms by +0.040, +0.012 and +0.036 %. The core's port
wiring moves it by +0.058, +0.047 and +0.067 % and the model's port terms by +0.002, -0.009 and
-0.005 %.

What is left is the model without wiring against the schematic core, which ``python3 -m
analysis.agreement --linear`` splits into the linear loop and the clamp's pull. The linear loop's
period is where the susceptance at zn crosses zero, in an AC run of the core about its operating
point with en high, and in the model where its own Newton step stops. The figures come from
``python3 -m analysis.agreement --linear build/try/after2/spec/agree/CORNER`` and the held runs of
the same script at commit a0aae7d.

.. list-table:: Model against the core, commit a0aae7d (%)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Linear period without wiring terms against the schematic core, H and G
     - +0.04, +0.13
     - -0.04, -0.06
     - +0.12, +0.05
   * - Linear period with every term against the extracted core, H and G
     - -0.56, -0.47
     - -0.50, -0.49
     - -0.80, -0.86
   * - Settled period without wiring terms against the schematic core, H and G
     - 0.00, +0.07
     - -1.48, -1.55
     - +0.54, +0.47
   * - Clamp's pull without wiring terms, model against schematic core (%)
     - 7.18 against 7.23
     - 6.59 against 8.15
     - 4.66 against 4.23

So the linear loop of the blocks is now within 0.13 % at every corner, and the settled periods'
error at slow and fast is the clamp's pull. The last row of the table has the wiring in as well, and
its 0.5 to 0.9 % is mostly the chain terms' shortfall. The clamp is fitted from a slow ramp, so at slow, where its own poles are
slowest, it pulls the period 1.6 % more in the circuit than in the model. At tt the ratio's error
comes from the linear loop's H and G differing by 0.086 % in the model against 0.004 % in the core.
Setting the off G network's far-end capacitance at x to the H network's value takes all of it away.
The bridge alone with zn and y held shows the asymmetry at x (5.4 fF more with H on than with G on
at 27 C), but the same bridge in the running core shows 2.1 fF, and the 2.1 fF is what the arms'
own capacitance explains with equal switch ends. Driving x alone in the running core's deck, with
the bridge's x cut from the conveyor, gives the 5.4 fF again, so the difference appears only while zn
and y swing. We have not found the path. It is neither the AC on vcm and xref (holding both with
1 uF leaves the 2.1 fF) nor the sel lines (5e-5 of zn). The bridge's transadmittances from zn and
y to x are 6 pS, and driving zn, y and x of the bridge's block copy together, at the running core's
ratios (zn 2.31 times x at -23.9 degrees, y 1.02 times x at 0.3 degree), leaves the 5.4 fF. These checks were one-off runs of edited copies of the agree bench's held decks.

Chain terms
~~~~~~~~~~~

Every arm of the extracted core is traced from its port to its switch end (``xbridge_zh_end`` and
so on) through its resistor pieces, and the extracted capacitors on its nodes become three terms of
the model's chain: a capacitance at each inner node with the arm on, the same with the arm off, and
one at the far end of the off arm, where it adds to the switch capacitance.

A capacitor from a chain node to another net counts as C (1 - v_other / v_node) to ground, with the
voltages of a plain chain. An on arm falls linearly from its port to zero at its switch, an off arm
sits at its port, and y and x are at the real part of y / zn of a plain Wien network of the H arms
(3/7 for Rp = 4 Rx). For the on arm the mean over its nodes is weighted by (1 - k/n)^2, the share of
a node's current that reaches the port.

At zn, y and x the extracted capacitors to nets outside the chains count to ground (56.8, 54.4 and
50.8 fF), and the 12.0 fF from zn to y sits beside Cs. A capacitor between x and zn or y is left out,
because x follows y. Note that the far ends of the Rx arms carry about 80 fF each, mostly to xref
across the switch, and this is the largest single wiring term at x.

Conveyor's x pin
~~~~~~~~~~~~~~~~

The conveyor was fitted from its z current into 20 and 40 kOhm at x, as i_z = alpha v_y / (z_x + R).
That form puts every current that the z output copies into the load. In the circuit the x node also
carries the off Rx arm's far end (about 350 fF), and the follower's own x pin takes current that the
z output copies as well. A third load of 20 kOhm with 400 fF now gives i_z / v_y = alpha (Y +
y_pin) / (1 + z_x (Y + y_pin)) in closed form. At tt and 42.5 C, y_pin is 50 nS and 139 fF, alpha
0.974 with a lag of 0.5 degree, and z_x 337 + 160j Ohm. Into eight loads from 20 to 40 kOhm with up
to 800 fF, the three-load form gives the z current to 0.0006 % and 0.0003 degree, against 0.18 % and
0.13 degree for the two-load form (one-off AC runs of ts_ccii, each copy on its own bias set).

Attempts
~~~~~~~~

Chain capacitors to ground
   The first cut counted every capacitor on a chain node as one to ground and spread an arm's wiring
   evenly over its unit nodes, and it kept the port admittance difference with the modelled chain
   share taken off. The periods came out 4 % long (the port term was still about twice the port
   wiring). With the port wiring from the extracted capacitors instead, the ratio read -0.028, +0.111
   and +0.125 % and the periods -0.3, -1.5 and +0.2 % at tt, slow and fast. The chain terms moved the
   ratio by about 0.04 % more than the core's chain wiring does, because a node of the on arm that
   couples to the off arm of the same port sees almost no voltage across that capacitor.

Voltage weights with a plain mean
   Weighting each capacitor by the voltage across it but averaging the on arm's nodes plainly gave
   -0.132, +0.025 and +0.010 %. Near the switch end of an on arm the weight is strongly negative
   (a fifth of zn against an off G node at zn), and the plain mean moved that node's share to the
   port end, where it counts about sixteen times as much. Weighting the mean by (1 - k/n)^2 gave
   the figures of commit ad80b7e.

Conveyor fit with shared bias
   The first AC runs of the conveyor into capacitive loads put two copies on one bias set, so each
   took half of its bias current, and no fit matched them. Each copy now has its own.

Pieces alone
   Chaining the G arms piece by piece on their own, without the x pin, moved the linear periods by
   less than 0.02 ns, because the far-end fit absorbs the difference at 1 MHz. It is kept because it
   chains the arms as drawn and makes the chain wiring's split between unit nodes unnecessary.

The attempts before commit ad80b7e ran from a working copy on top of commit e096c6c, on the held
decks of build/try/before, and were not committed. The conveyor and bridge checks were one-off
ngspice runs of copies of the model bench's block deck.

Still open
~~~~~~~~~~

The margin on the ratio is 0.022 % at tt. The clamp's pull at slow (1.6 % short) and the x-end
asymmetry of the held bridge (above) are the two known errors left. The chain terms are still 12 %
short of the core's chain wiring in period. The x-end asymmetry was later found to be the off
switches' capacitance step at zero drain-source voltage (Model agreement at the crossings of supply
and temperature).

K from the model
----------------

The logic's second-order term K is taken from the model at typical, as the specification asks.
Until the model agreed with the extracted core the logic used the circuit's own K, because the
model's was 6.8 to 11.4 % lower and would have cost the trimmed rows up to 2.8 C. With the chain and
port wiring and the conveyor's x pin in the model (Model against the extracted core), ``make
curvature`` now runs the model bench at tt and writes its K, code 2270 (commit 04de59f). The
curvature bench, which holds sel on each network of the extracted core at eight temperatures, gives
the circuit's own K as code 2349 (``signoff sim signoff/thermosensor.toml curvature --corner tt``
at commit dc01a92), 3.4 % higher. The integrating servo moved the circuit's K from 2311 and the
model's from 2264 to 2270. The difference moves the trimmed reading at -40 C by about 0.8 C, and
the trim bench at tt then reads -0.31 C from counts and -0.63 C from interpolated edges (``python3
-m benches.typical`` on commit 04de59f, which also wrote k0 = 0.94127 and the typical trim codes).
The model agrees with the extracted core's ratio within -0.077 to +0.044 % at the three corners on
the same circuit (``signoff sim signoff/thermosensor.toml agree --corner tt,slow,fast``), so the 3.4 %
is the curvature of a ratio that both reproduce to better than 0.1 %. With the vcm buffer and
replica compensated for their real loads (clean-clone CI run of commit 68f84f0) the model's K is
code 2259 and the circuit's 2380, 5.4 % higher, the trim bench at tt reads -0.69 C from counts and
-0.54 C from edges, and the model agrees within -0.022 to +0.062 %. With the conveyor resized for
the RC read (commit 9d45f64) the model's K is code 2277 and the circuit's 2330, 2.3 % higher, the
trim bench at tt reads -0.56 C from counts and -0.48 C from edges, and the model agrees within
+0.016 to +0.080 % (its clean-clone CI run). With the model's block deck taken either side of each
node's reference (commit c12a3f6, Model agreement at the crossings of supply and temperature) the
model's K at tt is still code 2277.

Model agreement at the crossings of supply and temperature
-----------------------------------------------------------

The agree bench ran only at tt, slow and fast, and fast is at 1.98 V. At the twelve crossings of
1.62 and 1.98 V with -40 and 125 C the model's ratio read -0.035 to +0.164 % against the extracted
core, and missed the limit of 0.1 % on fast transistors at 1.62 V: +0.164 % at 125 C and +0.153 % at
-40 C (``signoff sim signoff/thermosensor.toml agree --corner tt,slow,fast --at vdd=1.62,1.98 --at
temp=-40,125`` on commit 7668ff3, whose row ``model_agreement_crossings`` now holds every crossing).

Cause. From 1.98 to 1.62 V at fast and 125 C the core's ratio moved by 0.005 % and the model's by
0.149 %. Swapping each fitted parameter alone from the 1.98 V fit into the 1.62 V one put all of the
model's move on the far-end capacitances of the off Rx arms, end_x_h and end_x_g; every other
parameter moved the ratio by 0.003 % or less. Those two come from the bridge's x port held at xref,
where the off switch pair sits at zero drain-source voltage. There the kit's lvt models'
capacitance steps with the sign of that voltage: 244 fF just below and 271 fF just above for the off
Rx switch pair at ff, 125 C and 1.62 V, and 253 fF as the fundamental's mean over an 85 mV swing. The
fixture sat within 1e-12 V of the step, so rounding picked the side: at 1.98 V both networks' x
ports landed on one side and the two end capacitances came out equal, as the drawn arms are alike;
at 1.62 V they landed on opposite sides and came out 9 fF apart. The comparator on zn, held at
vcm, is the same kind of case: it sat balanced between its latched states in one run and latched in
another, 12 fF apart at zn, which moved both of the model's periods by 0.43 % at tt, 125 C, 1.98 V
and its ratio by 0.002 %. The x-end asymmetry that Where the periods went left unexplained is this
step too: at tt and 27 C the bridge's x port held at xref reads 5.24 fF more with H on than with G
on, and 2.07 fF both with the swing averaged and in a transient with the swing applied.

Mend (commit c12a3f6). The model bench's block deck takes each bridge port, and the clamp and
comparator at zn, at two DC offsets of plus and minus half the node's swing in the core (zn 0.25 V,
y and x 0.085 V), and averages the two admittances. That is the two-point quadrature of the
fundamental's describing function, whose weight is the square of the phase's sine. The servo stays
at zn = vcm, where it holds zn's mean, with a clamp beside it for their shared bias.

.. list-table:: Capacitance at the port, single point at the reference, the two offsets averaged, and the fundamental of a transient with the swing applied (fF)
   :header-rows: 1

   * - Case
     - Single point
     - Averaged
     - Transient
   * - x port, H on, tt, 125 C, 1.98 V
     - 290.56
     - 293.93
     - 294.17
   * - x port, H on, ff, 125 C, 1.62 V
     - 286.03
     - 267.27
     - 267.98
   * - x port, G on, ff, 125 C, 1.62 V
     - 284.32
     - 265.56
     - 266.28
   * - clamp and comparator at zn, tt, 125 C, 1.98 V
     - 14.98
     - 18.28
     - 18.05
   * - clamp and comparator at zn, ff, 125 C, 1.62 V
     - 6.25
     - 15.53
     - 12.53

These were one-off ngspice runs of the bridge, clamp and comparator on one bias set, with the
headers and cells of the agree runs and signoff's .spiceinit; the x swing was 85 mV and the zn swing
0.25 V.

With the mend (``signoff sim`` runs of commit c12a3f6's content) the model reads -0.037 to +0.081 %
at the twelve crossings: +0.014 % at fast, 125 C, 1.62 V and +0.006 % at fast, -40 C, 1.62 V. The
thinnest is slow at -40 C and 1.62 V, +0.081 %, which is also the slow corner and read +0.080 %
before; it is not this cause, since both networks' ports there landed on one side. The model's
periods are now -0.86 to +0.57 % off the core's at the crossings, against -1.07 to +0.26 % before.
The model's K at tt stays code 2277, so the logic's K and the trim codes stand; ratio_residual reads
0.056, 0.158 and 0.069 % of span and the stretch row temp_error_model +0.13, -0.44 and -0.19 C at
tt, slow and fast.

Benches on the drawn core
-------------------------

Command benches on the schematic core
   Once ts_core had its layout key, the deck benches ran on its extraction, but the command benches
   (trim, supply, rc, curvature, skew) still included ``spice/ts_core.spice`` and so simulated the
   schematic core. With the estimated wire loads gone from ts_analog they ran with no wiring load at
   all. Each of them now takes ts_core from signoff's netlist and refuses a netlist without it. On the
   extracted core the H period at tt and 27 C is 1335.4 ns against 1184.6 ns for the schematic core
   without wire loads (sel held on H, ``benches.rho_sweep`` on the two netlists of commit 1fd9232).
   Magic puts 218 fF on zn, 301 fF on y and 79 fF on x. About 115 fF of it lies between zn and y and
   105 fF between y and vcm, mostly as met4 over the met3 plates of the MIM pair. We have not checked
   whether the MIM's top plate shields that area in silicon. Both networks see it alike, so it moves
   the periods and k0 and not, to first order, the ratio.

Clock of the whole-circuit bench
   The whole-circuit bench drove the logic's clock from a pulse source with 100 ps edges. Every edge
   was two breakpoints, and ngspice restarted with small steps after each, so one conversion took
   690,387 time points and 36 to 44 minutes in the sign-off run. The clock now runs inside the
   co-simulated logic, as in the conversion benches. Without breakpoints the analog step can pass a
   clock edge at which the logic's outputs change, ngspice then backs up behind Icarus, and the
   co-simulation prints "time reversal in Icarus Shim VPI" (once at 2 ns, eight times at 5 ns). A
   10 ns triangle source that drives nothing now puts a breakpoint on every clock edge. The run at tt
   then takes 145,659 points, 5.4 CPU-minutes and no time reversal, with the same counts as without
   the triangle (66,596 and 67,868). The slow and fast runs read count errors of -0.26 and +0.44
   half-cycles (``signoff sim signoff/thermosensor.toml top --corner slow,fast``, commit ac0ba58). The
   conversion benches still print zero to four such messages a run at their 5 ns step. Their figures
   come from the comparator's interpolated edge times, not from the logic's counts, so a late
   sample of comp in the logic does not reach them.

Time reversal in the whole-circuit bench
   On the core of commit c4d4402 the tt run of the whole-circuit bench printed one "time reversal in
   Icarus Shim VPI" at 244.08 us, at the end of the G window, and signoff refused the run. d_cosim
   runs Icarus forward once ngspice reports a step as done, and it has no way back, so a step that
   ngspice abandons afterwards cannot be replayed. With the same deck d_cosim's output delay at 0.1 ns instead of 1 ns
   or the gear method still gave three reversals, and a 1.25 ns step limit (four steps a clock
   half-period instead of three) gave none, with count_h 4 lower (one sampled half-cycle) and a code
   0.19 C higher. The bench now runs at 1.25 ns. This makes a reversal rarer but does not rule it out.

Extracted fingers
   Magic writes every finger as a device of its own, 145 MOS devices in the core against 51 groups of
   parallel fingers, and the same held run took 61.8 s of CPU against 36.6 s on the schematic core.
   ``layout/merge_fingers.py`` writes each group as m copies of one finger with mult = m, so each copy
   is evaluated as Magic's fingers are, and the kit's mismatch term, which scales with
   1/sqrt(l w mult), gives the group's mean threshold the spread of m independent fingers. The merged
   netlist gives 1335.4243 ns against 1335.4186 ns from Magic's own, in 35.6 s. A first merge into one
   device of nf fingers gave 1324.7 ns and a zn amplitude of 0.270 V instead of 0.299 V, because the
   kit's threshold shift depends on the instance's whole width (the 0.017 x 7/w term of delvto), so it
   was dropped.

Step limit of the conversions
   In the conversion benches a 5 ns step limit gives counts within 1.0e-4 and rho within 3.1e-6
   (0.01 C) of a 2 ns limit, with 60,322 time points against 118,515 and 130.5 s against 225.0 s
   (one conversion at tt and 27 C through ``oscillator.run``, schematic core of commit 914e789). In the
   whole-circuit bench, whose 100 MHz clock is a source in the netlist, the same change moved the H
   period from 1208.0 to 1194.1 ns (1.2 %) with about the same number of points (640,359 against
   647,933), so that bench keeps 2 ns. Every clock edge there is a breakpoint, and the cause of the
   shift is not isolated further. The runs were the top deck of ``signoff sim
   signoff/thermosensor.toml top --corner tt`` at commit 3375ebb, run again with only the step limit
   changed.

Settling wait of the conversion benches
   The logic waits 4,096 cycles (41 us) after en, and the conversion benches' copy of it waits 1,024.
   With sel held on H, the period over blocks of eight periods was within 1e-5 of its final value from
   6 us after en at slow (-40 C, 1.62 V, ss with res and cap high, schematic core before the servo),
   and within 4e-5 from 11 us on two tt mismatch samples with the servo (seeds 1 and 7, extracted
   core, commit 0d11ea0). The window then discards 16 more periods before it counts, so the shorter
   wait changes no settled count, and it saves about a sixth of every conversion.

Planted Rx fault on the extracted core
   The fault ``rx_return_to_vcm`` patched only the schematic, so on the extracted core it left zn at
   -4.08 mV and the row it must fail passed. It now makes the same slip in the layout script's device
   table, with the switch wells left at xref so that LVS still matches, and zn sits 387 mV from vcm at
   tt.

Model on the redrawn core
   With the networks alike and the G pieces' body capacitance in each arm, the model's residual is
   0.34, 0.34 and 0.39 % of span at tt, slow and fast (limit 0.6 %), and its own K is code 2155 at
   tt, 6.8 % below the circuit's 2311 (11.4 % before). The agreement with the extracted core is
   -0.13, -0.11 and +0.28 % (limit 0.1 %), and its periods are still 3 to 6.7 % long. The model
   has no term for the core's chain wiring, which moves the held rho by +0.57 % through H's chains
   and -1.42 % through G's (The two networks alike). From ``signoff sim signoff/thermosensor.toml
   model agree --corner tt,slow,fast -j 2`` at commit 586b8dc. Before the body capacitance entered
   the arms the same run gave 0.33, 0.32 and 0.38 % and an agreement of -0.15, -0.13 and +0.27 %.
   The model has since taken the chain and port wiring from the extracted capacitors and the
   conveyor's own x pin, and agrees within the limit (Model against the extracted core).

Model fault on the drawn core
   The planted fault for the model rows is ``rp_units_crossed``. It crosses the first Rp units of the
   two networks: in ``layout/ts_core.py`` the H bar and the G unit of the first P block swap their far
   nodes (ph1 and pg1), and the bridge schematic is entered the same way, with the H chain's first unit
   as four res_generic_po pieces from y to ph1 and the G chain's as one res_high_po bar from y to pg1.
   Both units are 20 kOhm at 27 C and tt, so every arm keeps its value at the trim points and only the
   temperature behaviour of the two Rp arms changes. Each Rp then holds one unit of the other material.

   The fault used to put one H Rp unit of res_generic_po into the bridge schematic alone. The model
   bench lists ts_core for its wiring estimate, signoff refused the extracted core as no extraction
   of the patched schematic, and the bench gave no figure, which the faults check does not count
   as a catch. The crossed units are drawn in the layout script and entered in the schematic alike,
   and the fault's build remakes both (``make build/core/ts_core.spice build/sim/ts_bridge.spice``).
   Only nets change in the drawing, so the geometry stays legal. On a copy of commit e096c6c with
   the patch applied, ``signoff run signoff/ts_core.toml --only drc,lvs`` passes both checks, and the
   core grows by one channel track (197.5 x 291.3 um against 197.5 x 290.5 um).

   The ratio's span then shrinks by a fifth to a quarter and the model's own K falls from code 2155
   to 1787 at tt, far from the logic's fixed 2311, so the residual after that K triples. With the
   model's own K the residual stays at 0.05 to 0.13 % of span, so nearly all of it is the K mismatch.

   With the model's chain and port wiring (Model against the extracted core) the model first refused
   the patched core, because it took every arm to be a whole number of units, and the H Rp arm of
   the fault has three bars and four G pieces. It now traces a mixed arm as drawn, and the fault
   reads 0.819 % of span at tt (the model bench on a patched copy of commit 3160f2c, after the
   build line), against 0.115 % without it.

   .. list-table:: Model bench with and without the fault
      :header-rows: 1

      * - Figure
        - Corner
        - Without
        - With the fault
      * - Residual, logic's K (% of span, limit 0.6)
        - tt / slow / fast
        - 0.338 / 0.342 / 0.395
        - 1.109 / 1.508 / 1.260
      * - Model's own K (code)
        - tt / slow / fast
        - 2155 / 2184 / 2134
        - 1787 / 1667 / 1719
      * - Residual, own K (% of span)
        - tt / slow / fast
        - 0.023 / 0.074 / 0.066
        - 0.046 / 0.113 / 0.131
      * - rho at -40 and 125 C
        - tt
        - 1.0255 and 0.9702
        - 1.0180 and 0.9758

   Both columns are ``signoff sim signoff/thermosensor.toml model --corner tt,slow,fast -j 1``, the
   first on commit e096c6c, the second on a copy of it with the patch applied and the build line
   run. The faults check reads the same 1.1085 to 1.5077 % when it plants the fault (``signoff run
   signoff/thermosensor.toml --only faults -j 1`` at commit ff1d718), but see the time-out below.

RPM marker left off one H bar
   We also tried the other slip that fits both views, the RPM marker left off the first P block's H
   bar. Magic then extracts the bar as res_generic_po of w = 1.41 and l = 85.63, the schematic unit
   was entered the same way, and DRC and LVS pass. The residual reads 3.72, 4.21 and 4.59 % of span
   at tt, slow and fast (same model command on a patched copy of commit ff1d718). That slip is far
   coarser, because the bar is about 3 kOhm instead of 20 kOhm. H's Rp drops by a fifth, its period at
   27 C and tt by 8 % (1228.5 against 1337.6 ns), and its clamp share from 4.3 to 1.0 %, so many rows
   would see it. The crossed units keep every arm's value and move only the temperature behaviour,
   which is what the model rows are there to catch, so we kept those.

Faults check on its own
   ``signoff run signoff/thermosensor.toml --only faults -j 1`` at commit ff1d718 planted all three
   faults, and each planted run failed its own row: ratio_residual at 1.1085 to 1.5077 % of span for
   rp_units_crossed, core_offset at -335.2 to -301.6 mV for rx_return_to_vcm, and logic_bench with 6
   failures for window_one_period_short. To judge a catch, the check also needs the same rows on the
   clean tree. With spec left out of the run it runs the whole specification check once more for
   that, and at one job this took more than signoff's 60 minute time-out, so every fault came out as
   an error after 3,702 s. A whole run has the clean spec results already and skips this. To run
   the faults check alone, spec must go in the same run, or -j must be larger than the two ngspice
   processes we allow ourselves.

Arms read by instance name
   The model bench takes each arm of ts_bridge from its instance names (XRPH for H's Rp, XRPG for
   G's) and follows the chain from the port. A schematic that keeps the clean names and crosses only
   the far nodes is the same circuit and passes LVS, but the bench stops with "arm ph of ts_bridge
   is not one chain from y", which is a crash and no catch. The patched schematic therefore names
   each unit after the chain it sits in.

Planted Rx fault out of step with the layout
   The layout attempts of this round moved the lines that the Rx fault patches in
   ``layout/ts_core.py``, and its hunk no longer applied, so the faults check could not plant it. The
   patch was made again from the new script, and ``tests/test_fault_patches.py`` now applies every
   planted patch to the tree in a dry run.

Mismatch at slow and fast
   The trim bench's eight mismatch samples, which CI runs at tt only, read -2.38 to +3.06 C at slow
   (sample 6 outside the limit) and -1.88 to +1.06 C at fast, against -1.69 to +1.50 C at tt
   (``signoff sim signoff/thermosensor.toml trim --corner slow,fast`` and ``--corner tt --samples
   8``, commit de2a8d9). The spread at slow is about twice that at tt.

   Per-sample figures at slow point at zn's offset again. We ran the eight slow seeds on the
   schematic core at 1.62 V with ``python3 -m analysis.samples --supply=1.62`` (the trim bench's
   headers of that run, the blocks of ``python3 -m analysis.common``, then ``--table=slow_``). The
   schematic core draws other dies than the extracted one for the same seeds, and these readings are
   from held periods at 1.62 V at all three temperatures, so they read -5.80 to +0.29 C (mean
   -1.88 C). Over the eight, zn's DC level has a sigma of 9.1 mV at 27 C, against the budget's 2 mV,
   and correlates with the error by -0.69 (-0.68 at -40 C). The clamp's skew seen from zn's own
   centre correlates by +0.63 at every temperature, the clamp's onsets by +0.4 and +0.5, alpha by
   -0.28, the y-to-z lag by +0.2 to +0.5 and rx not at all. So at slow the tail follows the offset
   that the proportional servo leaves at zn and the clamp's asymmetry about it, which is what the
   integrating servo of DR27 must take out. The samples script now takes the schematic core for its
   held runs when the blocks it is given have none.

Accuracy rows still open
------------------------

Supply change of the reading, first attempt
   The reading at 27 C moved by -0.57 C between 1.62 and 1.98 V. At equal resistance the two
   networks differ mainly in the poly-to-substrate capacitance that the kit's res_high_po model
   carries and res_generic_po does not. H units of w = 0.5 instead of 1.41 (about eight times less of
   that capacitance) brought the change at 27 C down to -0.06 C, but at 125 C it grew to +1.56 C
   (124.03 C at 1.62 V, 125.59 C at 1.98 V), so the change was not kept. The same copy read -1.38 C at
   -40 C at the slow corner, against -2.69 C with the wide units. Both figures are from
   ``signoff sim signoff/thermosensor.toml supply --corner tt`` and ``trim --corner slow`` on a copy of
   commit 3babf5b with the H units changed. The cause of the 125 C dependence is not isolated yet.

Supply change on the redrawn core
   The core redrawn for the RC read (commit c4d4402) moves the supply change at tt from -0.81 to
   -1.34 C (27.53 to 26.62 C at 27 C, 125.99 to 124.65 C at 125 C, clean-clone CI run of a2912bf).
   A likely reason is that less wiring at zn and y gives the clamp's harmonic pull a larger share of the period,
   which is where the held-period ladder put the change. The share of each layout step was not measured.

Supply change at the other corners
   The stretch rows that ran the supply bench at every corner printed +1.73 C at the slow process
   corner and -0.79 C at the fast one on the schematic of commit 3babf5b. Most of it was at 125 C at
   slow (123.83 C at 1.62 V against 125.56 C at 1.98 V), which points at headroom in the oscillator at
   125 C and 1.62 V, not confirmed yet. The rows gated nothing, so they are now the recorded sweep
   ``make supply-corners``. On the extracted core with the servo that sweep reads +0.58 C at slow
   (26.98 to 26.89 C at 27 C, 125.58 to 125.03 C at 125 C) and -0.68 C at fast
   (``doc/records/supply_corners.txt``, commit 3774d82), so the slow corner's 125 C dependence has
   shrunk and the change at every corner is now of the size of the one at tt.

   On the circuit as it stands (the redrawn core with the G units, the integrating servo and K from
   the model) the sweep reads +2.25 C at slow (26.79 to 27.24 C at 27 C, 123.79 to 126.05 C at
   125 C) and -0.41 C at fast (``doc/records/supply_corners.txt``, commit 9b14fec). The slow
   corner's 125 C dependence has grown again, four times the one at tt. The core, the G units, the
   servo and K have all changed since commit 3774d82, and the share of each was not measured. The
   specification judges this change at typical process alone, so no row gates it.

Supply change with the servo
   On the extracted core the change at tt was -0.55 C before the servo and is -0.81 C with it (27.37
   to 26.72 C at 27 C, 125.63 to 124.82 C at 125 C), from ``signoff sim signoff/thermosensor.toml
   supply --corner tt`` at commits 1fd9232 and 3e4fe5a. The held-period analysis of the first cut
   showed the same direction. The cause is still not isolated.

Supply change, third attempt
   We split the change with held-sel runs at 1.62 and 1.98 V (``python3 -m analysis.supply_ladder`` with
   the tt header and ``.spiceinit`` of ``signoff sim signoff/thermosensor.toml dcop --corner tt``). The
   reading moves by the change of ln(rho) over the trimmed slope, which is -3.08e-4 per C on the
   extracted core, so the limit of 0.5 C is 154 ppm. The rungs ran on the schematic core of commit
   3d19f4a, which moves by 236 ppm at 27 C and 314 ppm at 125 C (271 and 297 ppm extracted).

   .. list-table:: Shares of the ln(rho) change from 1.62 to 1.98 V (ppm)
      :header-rows: 1

      * - Cause
        - 27 C
        - 125 C
      * - zn servo
        - +45
        - +267
      * - Output impedance of vcm and xref
        - +22
        - +9
      * - Conveyor, inside the real clamp
        - +75
        - -126
      * - Left with an ideal conveyor, ideal returns and no servo
        - +94
        - +164

   Nothing in the supply dependence is linear. The resistors and their substrate capacitance have no
   voltage term in the kit. Every share acts through the clamp, whose harmonic pull (about an eighth
   of the period) moves the G period 12 % more than the H period, because G carries the off H network.
   With supply the conveyor's alpha rises from 0.963 to 0.973 and rx falls from 153 to 134 Ohm, the
   clamp's negative onset moves from -0.249 to -0.258 V (27 C) while the positive one stays, and the
   zn amplitude rises by 4.5 to 6.5 %. With an ideal conveyor the amplitude still rises by 2 %, which
   is the clamp's own share. Replacing the clamp by a linear conductance at a fixed amplitude does not
   isolate anything, because the conveyor then moves both periods by 1.6 % instead of 0.14 %.

   The first servo put the drain of its input device on zn. That device left saturation at the
   negative peaks, so the servo acted as a one-sided load (H period 1200.6 ns without it, 1163.7 ns
   with it, h2 from -40 to -29 dB). The servo now mirrors both halves of its pair into zn through long
   saturated devices (commit 916c839). Its loop gain is 7.1 at DC with 72.8 degrees at 55 kHz at tt
   (``python3 -m analysis.servo_loop``), and zn sits -3.0 mV from vcm in the dcop bench. On the
   extracted core the change is now 279 ppm at 27 C and 166 ppm at 125 C (-0.91 and -0.54 C from held
   periods), so 125 C improves and 27 C does not. The servo still raises h2 (-34 dB against -40 dB
   without it), because it centres zn on vcm while the clamp's window is centred near -8 mV and that
   centre moves by about -3 mV over the supply range. A servo that nulls the clamp's mean current, or
   onsets that do not move with supply, would be the next step. Both need nodes inside ts_clamp.
   The supply bench at commit 916c839 reads -0.79 C (27.38 to 26.67 C at 27 C, 125.62 to 124.83 C at
   125 C) against -0.81 C before, from ``signoff sim signoff/thermosensor.toml supply --corner tt -j 2``.
   The row is still missed. The trim, loopgain, idd and startup benches were not run on this servo,
   so it was not kept (reverted in commit e61cf5d), and the integrating servo of review finding R1 was
   not built. This is the third recorded attempt. The best figure so far is -0.55 C, on the extracted
   core before the servo, and the circuit in the project reads -0.81 C.

Supply change, fourth attempt
   With the networks made alike (The two networks alike) the held-period ladder on the schematic core
   at tt gives -11.8 ppm of ln(rho) at 27 C but -258.9 ppm at 125 C, where the resistors differ by
   3 %. Each period moves -0.25 % at 27 C and -0.5 % at 125 C from 1.62 to 1.98 V. We then tried the
   clamp as the lever, nine candidates against the ladder (``python3 -m analysis.supply_ladder
   --clamp FILE`` on the schematic core at commit 7e0abaa, sel-held runs).

   .. list-table:: Clamp candidates, change from 1.62 to 1.98 V at tt
      :header-rows: 1

      * - Clamp
        - 27 C: H, G (%), ln(rho) (ppm)
        - 125 C: H, G (%), ln(rho) (ppm)
      * - As drawn
        - -0.249, -0.248, -11.8
        - -0.508, -0.482, -258.9
      * - Linear conductance at a fixed amplitude (ladder rung)
        - -1.664, -1.664, -2.8
        - -2.058, -2.057, -8.5
      * - o5d1, the soft clamp of Clamp's harmonic pull
        - -1.362, -1.363, +11
        - -1.537, -1.481, -566
      * - Gates switched by sel, no degeneration
        - -0.250, -7 (ln(rho))
        - -0.023, +0.007, -293
      * - One 20 kOhm unit of the on network's own material as degeneration
        - -1.057, -28 (ln(rho))
        - -0.734, -0.694, -407
      * - Two such units, five offset pieces
        - -1.288, -1.290, +27
        - -1.123, -1.087, -362
      * - Cascoded nfet sinks, offset resistors centred again
        - -0.438, -0.437, -11
        - -0.496, -0.468, -286
      * - G clamp devices 6 % narrower (a test only)
        -
        - -0.508, -0.503, -54

   The linear rung shows where the change comes from. With the clamp at a fixed amplitude the ratio
   hardly moves, but each period moves by 1.7 to 2 %, because the conveyor's small-signal loop gain
   rises from 1.2413 to 1.2547 over the supply range (``loopgain`` bench). The hard clamp takes back
   about 85 % of that move by changing its conductance, and at 125 C the G network needs about 6 %
   less of it than H, although the resistors differ by 3 %. That difference is what reaches the ratio,
   as the narrower G clamp devices show. Degeneration in the network's own material scales the clamp
   with R once and only in part, so it removes little, and a clamp with at most 2 % pull cannot
   cancel a 2 % move at all. The cascoded sinks centre the clamp's window (+1.0 and +0.1 mV at tt
   against -4.6 and -8.6 mV) and hold its onsets within 3 mV over the supply, but they make both
   figures slightly worse, so no clamp was kept. This is the fourth recorded attempt. The conveyor's
   loop gain must be held against the supply first. On the extracted core with the new G units the
   supply bench reads +1.02 C at tt (27.05 to 26.98 C at 27 C, 124.48 to 125.50 C at 125 C, from
   ``signoff sim signoff/thermosensor.toml supply --corner tt`` at commit 2cdb2f0).

Supply change, fifth attempt
   The conveyor's loop gain at the oscillation frequency rises by 1.29 % at 27 C and 2.11 % at 125 C
   from 1.62 to 1.98 V (H, code 16, schematic core at tt). Split into its factors with probe decks,
   the loaded current gain from x to z gives +1.03 and +1.62 %, the y-to-x gain +0.22 and +0.23 %
   (rx falls from 159 to 140 Ohm and from 246 to 222 Ohm), the x-side admittance +0.1 % and the load
   on zn outside the conveyor -0.04 and +0.28 %. Most of the current gain's rise is the z output
   resistance, 2.72 to 4.66 MOhm at 125 C, nearly all of it in the Mz and Mzc stack. The pcas diode
   (Mpc, Vsg 1.03 V) holds Mz's Vsd near 0.4 V, which leaves Mzc only 0.35 to 0.51 V at 125 C against
   a Vdsat of 0.2 V, and at 1.62 V the +0.3 V peak of zn drives Mzc and Mpzc into triode. A
   small-signal model accounts for 1.0 to 1.1 % of the 1.66 to 2.06 % period change of the linear
   rung, so about 40 % of it is that excursion at the peaks. With an ideal conveyor the linear rung's
   period change is about zero, and with the real clamp, no servo and ideal returns ln(rho) at 125 C
   falls from -383 to -2 ppm.

   Resizing within the present topology helps only in part. The best version (M2, M2b, Mz and Mzb
   8/1 instead of 4/1, their cascodes 8/0.5, Mpc 0.7/4 in the conveyor and in the replica of ts_vcm,
   Cc 5.5 um and Cl 9.1 um square) takes ln(rho) from -12 to +4 ppm at 27 C and from -259 to
   -200 ppm at 125 C, and the linear rung's period change to -1.35 and -1.33 %. It keeps every block
   row on the schematic (smallest loop gain 1.219, lag -0.37 to +0.47 degree, y-to-x deviation
   1.49 %, phase margin 62.1 degrees, 125.5 uA at tt). A stronger pcas diode put Mz in triode, wider
   cascodes alone put Mpac in triode at 125 C, larger sinks cancelled the servo's help, and larger
   cascodes without a larger Cc took the phase margin to 54.6 degrees. The figures are from
   ``python3 -m analysis.supply_ladder --ccii FILE`` and the block benches on the schematic core of
   commit 2cdb2f0 with ts_ccii and ts_vcm resized as above. At -200 ppm the row would still miss (154 ppm is 0.5 C), and the resizing would
   have to be drawn into the core again, against the RC read's layout, so it was not kept. This is
   the fifth recorded attempt. Mpac already sits in triode at 125 C at both supplies (0.09 V of Vsd
   against 0.21 V of Vdsat), because one pcas line serves both the z stack and Mpac, so the next step
   is a cascode bias of its own for Mpac and regulated cascodes at z, which add devices. The core as
   drawn now reads +1.04 C in the clean-clone CI run of commit 47646b3 (27.00 to 27.01 C at 27 C,
   124.50 to 125.54 C at 125 C).

Error at -40 C after the trim
   With K from the kit's body coefficients the errors from interpolated edge times (-1.35 C at tt,
   -2.71 C at slow, -1.27 C at fast) were as large as those from the counts, so the curvature left
   after the fixed K missed, not the quantisation. With K from the circuit (code 2309), the servo and
   the extracted core, the trim bench reads -0.44 C at tt, 0.00 C at slow and -0.94 C at fast
   (+0.01, -0.30 and -1.08 C from interpolated edges), and the eight mismatch samples at tt read
   -0.81 to +0.81 C (+0.06, -0.69, +0.31, -0.38, +0.13, +0.81, +0.44 and -0.81 C), from ``signoff
   sim signoff/thermosensor.toml trim --corner tt,slow,fast --samples 8`` at commit 3e4fe5a.

Mismatch beyond the eight samples
   ``make mismatch-32`` ran the trim bench on 32 samples at tt (``signoff sim signoff/thermosensor.toml
   trim --corner tt --samples 32 -j 8``, started at commit 97c694c, whose circuit is that of the CI
   run). It shared the machine with the CI run at nice 19, seeds 1 to 7 timed out after 3,600 s of
   ngspice, and seeds 28 and 32 were stopped unfinished at the end of the session, so 23 of the 32
   samples were read. They average -0.19 C with a standard deviation of 0.82 C, and one of them (seed 22) reads
   -3.25 C (-3.03 C from interpolated edges), outside the limit. The eight samples of CI (seeds 1 to
   8, -0.81 to +0.81 C) do not show it. This is the case of review finding R1, a proportional servo
   that leaves about a sixth of the offset.

   The record was taken again on the core as drawn now (``make mismatch-32``, two samples at a time,
   started at commit 5f837fe, 21.6 minutes of wall time). All 32 samples were read and all lie
   within the limit: mean -0.16 C, standard deviation 0.76 C, worst -1.69 C (seed 1). Seed 22 now
   reads -1.44 C. The summary is ``doc/records/mismatch_32.txt``.

   On the integrating servo and with K from the model the record was taken once more (``make
   mismatch-32``, started at commit a6834ae, 40.4 minutes of wall time, the conversions waiting
   4,096 cycles). All 32 samples were read and all lie within the limit: mean -0.61 C, standard
   deviation 0.68 C, worst -2.00 C. The mean moved by about -0.45 C with the model's K, which is
   3.4 % below the circuit's, and the spread fell from 0.76 to 0.68 C. With the vcm buffer and
   replica compensated for their real loads (commit 68f84f0, 36.4 minutes) the record reads all 32
   within the limit again: mean -0.62 C, standard deviation 0.45 C, worst -1.44 C.

RC read at the fast corner
   On the extracted core with the servo the RC read is -0.01 % at tt and 0.07 % at slow but 3.66 % at
   fast, against 3 %. k0, the simulated H period over 2 pi sqrt(Rz Rp Cs Cp), is 0.964 at tt and slow
   and 0.9995 at fast, so a share of the period that the instances' R and C do not scale moves at
   fast. The figures are from the clean-clone run at commit 468a8ea.

   Most of it comes from the extracted core. On the schematic core (no wiring) k0 is 0.8605 at tt and
   0.8678 at fast, a change of 0.85 %, against 3.66 % on the extracted one (``signoff sim
   signoff/thermosensor.toml rc --corner tt`` and ``--corner fast``, with and without ``--schematic``,
   at commit 3d19f4a). Magic's capacitances in ts_core add 140 ns to the H period at tt (1160.8 to
   1300.8 ns) and 143 ns at fast, where the instances' RC product is 19 % smaller. Scaling them by the
   MIM's own change at fast (0.885) brings the change of k0 from 3.67 % to 3.16 % for the two across
   the MIM pair alone (zn to y, y to vcm) and to 2.12 % for all 622 of them (``python3 -m
   analysis.rc_parasitics`` on the folders of those rc runs, held H periods). The MIM-plate
   capacitance is thus 0.5 points, the rest of the wiring 1.0 point, and about 1.3 points is left
   that follows neither the MIM nor the resistors, of the order of the 0.85 % of the schematic core.

   The softer clamp (Clamp's harmonic pull, below) makes it worse. k0 on the extracted core falls to
   0.9459 at tt and 0.9941 at fast, so the row reads 3.11 % with the old K0 and 5.10 % once K0 is taken
   again at tt (``signoff sim signoff/thermosensor.toml rc --corner tt,fast -j 2`` at commit 6d5c586).
   The hard clamp's share of the period had been partly cancelling the wiring's share at fast. So
   the row needs less wiring capacitance at zn and y, or a MIM-plate parasitic that follows the MIM,
   before a softer clamp can land.

RC read, three layout attempts
   The RC row asks for less wiring capacitance where the period feels it. We held the H period at
   tt and fast with groups of Magic's capacitances in ts_core taken out (an analysis run on copies of
   the cells.spice of ``signoff sim signoff/thermosensor.toml rc --corner tt,fast``, settled H
   period, not committed) and redrew the core three times. Each step below keeps the ones above it.

   .. list-table:: Change of k0 from tt to fast on the extracted core (%)
      :header-rows: 1

      * - Layout
        - k0 at tt
        - Change at fast
      * - As drawn before (commit 8e0ecef)
        - 0.9642
        - 3.67
      * - Top plates of Cs and Cp reached by three met4 strips and a bar
        - 0.9376
        - 3.45
      * - H chains turn zn and y down, the clamp's zn pfet first in its group
        - 0.9311
        - 3.31
      * - Clamp left of the conveyor in both rows, its zn nfet beside Mszc
        - 0.9254
        - 3.16

   Magic counts met4 over met3 inside the MIM as wiring (84 aF/um2 over the whole plate, 115 fF
   across Cs and 105 fF across Cp), although under the top plate the field ends on capm. The strips
   leave 37 and 28 fF. The rows now put zn's tracks at 213 um and y's at 94 um (253 and 148 um
   before). Reaching the MIMs' top plates at their inner ends made no difference that the bench can
   resolve (3.20 %, about 0.04 points of run-to-run spread), so it was not kept.

   What is left, from the same analysis on the last layout: without any of the core's wiring the
   change is 1.16 %. Taking out the wiring of one group at a time lowers it by 0.76 points for the
   conveyor's own nodes (0.41 for a alone, at 60 fF, and 0.24 for pa), 0.43 for zn (other than across
   Cs), 0.35 for x, 0.26 for the switches' far ends, 0.25 for y and 0.06 for the clamp's own nodes.
   Cl of 4 instead of 8 um only moves it from 3.32 to 3.24 % (11 and 14 um make it worse). So the next
   step is the conveyor's a and pa nodes, whose capacitance adds a lag that grows with the oscillation
   frequency at the fast corner, then zn and x. The rc bench at commit of this change reads 0.00 % at
   tt, 0.46 % at slow and 3.16 % at fast (``signoff sim signoff/thermosensor.toml rc --corner
   tt,slow,fast``), so the row still misses after three attempts.

RC read, fourth layout attempt
   The core with the new G units (The two networks alike) read 3.15 % at fast (k0 0.96062 at tt,
   0.99085 at fast). The fourth attempt went after the conveyor's nodes a and pa, then zn and y. The
   conveyor now stands at the left of the pfet row with the clamp to its right, M2, Mpa and Mz in the
   middle, and the follower under the conveyor's middle. The cascode nodes s2, pa and sz are joined
   by short buses along the devices instead of channel tracks, sources on a ring net are strapped
   straight to the ring, M1 and M1b are one device of two 8 um fingers on a shared drain, and Cc and
   Cl hang from the capacitor row's top with Rl between them. The MIMs' top plates are reached by the
   met4 bar alone.

   .. list-table:: Fourth attempt, change of k0 from tt to fast
      :header-rows: 1

      * - Layout
        - Change (%)
        - a, pa, zn, y, x (fF)
        - Phase margin at tt, slow (deg)
      * - New G units (commit b5b0e26)
        - 3.15
        - 65, 31, 107, 124, 81
        - 60.56, 60.56
      * - a and pa given free neighbour tracks
        - 2.99
        - 46, 18, 111, 125, 82
        - 59.28, 59.26
      * - Conveyor left, follower under it, Cc and Cl hung from the top
        - 2.92
        - 36, 15, 97, 124, 80
        - 58.86, 58.79
      * - s2 and pa buses, the MIMs reached by the bar alone (commit 2e93fc8)
        - 2.76
        - 32, 9, 71, 71, 58
        - 60.29, 60.13
      * - sz bus above the pfets (commit 462c2c8)
        - 2.74
        - 33, 9, 71, 71, 58
        - 60.40, 60.23

   Each change was measured on held H runs with the rc bench's netlist edited (they gave the bench's
   k0 to 2e-5), and the kept rows with ``signoff sim signoff/thermosensor.toml rc --corner tt,fast
   -j 2`` and ``signoff run signoff/ts_core.toml`` (63.87 degrees at fast). Drawing M1 and M1b as
   4 um fingers read 2.54 %, but those fingers fall in another model bin than the schematic's and the
   replica's 8 um units, which accounts for about 0.2 points, so it was undone. Placing Cc beside the
   follower took the margin at slow to 59.90 degrees, and two free tracks beside each quiet net gave
   nothing, so neither was kept.

   On this layout the change is 1.10 % with no core wiring at all. Taking out one net's wiring gives
   2.50 % for a, 2.65 % for pa, 2.39 % for zn, 2.51 % for y and 2.75 % for x, so x no longer matters
   for k0. Node a's capacitance holds up the phase margin (about 0.08 degree per fF at slow) and x's
   costs it, so cutting a further needs the x pole moved first. Building the follower from 4 um units
   in the conveyor and in its replica alike would be worth about 0.2 points, and is not tried yet.

RC read at the crossings of supply and temperature
   The rc bench ran only at tt, slow and fast, and the benches that run the drawn core carried no
   wire estimate on zn, vcm and xref between it and the undrawn blocks. With 10 fF on each (now in
   ``spice/ts_analog.spice``) and the shipped k0 the read at the twelve crossings of 1.62 and 1.98 V
   with -40 and 125 C, at tt, slow and fast, ran from -0.64 to +3.19 %, and +3.19 % at fast
   transistors, 125 C and 1.62 V (``signoff sim signoff/thermosensor.toml rc --corner tt,slow,fast
   --at vdd=1.62,1.98 --at temp=-40,125`` on the circuit of commit 8ca5c6c, whose row
   ``rc_corner_crossings`` now holds every crossing). Taking k0 again with the wire would have left
   +2.84 % there.

   The period ladder on that circuit (``python3 -m analysis.period`` with the extracted rung first,
   headers of ``signoff sim`` dcop runs) gives at fast, 125 C and 1.62 V against tt and 27 C: the
   core's wiring 7.3 against 5.5 % of the period, the clamp's pull 3.5 against 7.3 %, and the
   conveyor with vcm and xref 6.4 against 2.1 %. The supply ladder at fast and 125 C (``python3 -m
   analysis.supply_ladder --temps=125`` with the extracted core) puts the supply change on the
   conveyor: with the amplitude held by a linear clamp the H period moves -1.81 % from 1.62 to
   1.98 V, and +0.02 % once the conveyor is ideal. A conveyor bench with y driven at 0.1 V and z into
   50 kOhm (analysis only, not committed) shows the conveyor's z current per x current falling
   2.2 % from small to large signal at fast, 125 C and 1.62 V, and 0.6 % at 1.98 V.

   At small signal the conveyor lost 1.4 % of its z current at fast and 125 C (0.1 % at tt and 27 C),
   because M1's bias cascode Mpac sat on 0.06 V under M2's Vsg of 0.49 V. M1's current then moved
   with node a, and pa's capacitance reached a, which added lag there. A further 0.5 to 1.6 % came
   from the 0.4 V between x and z, which set the two copies of M2's current apart (with z held at
   x's level the loss was gone), and Mzc kept only 0.1 V at the top of the zn swing at 1.62 V.
   Another 0.4 to 1.0 % came from Mszc, which ran at twice M1's current density, put sn 35 mV below
   x and so took more of the sinks' output current through Ms2 than Ms gave.

   Each change below was measured with the rc bench at the three crossings that bound the read, in
   scratch clones of the circuit of commit 8ca5c6c, as k0 against the clone's own at tt and 27 C.
   The rows with a star ran all twelve crossings, and those were within the figures shown.

   .. list-table:: k0 against tt and 27 C (%)
      :header-rows: 1

      * - Change
        - fast, 125 C, 1.62 V
        - slow, 125 C, 1.98 V
        - slow, -40 C, 1.98 V
      * - Circuit of commit 8ca5c6c (star)
        - +2.84
        - -0.98
        - -0.74
      * - Conveyor bias +20 %
        - +2.90
        - -0.95
        - -0.70
      * - Conveyor bias -20 %
        - +2.81
        - -1.03
        - -0.80
      * - Mpzc taken out, Mpz straight onto z
        - +3.60
        - -1.00
        - -1.51
      * - Mpa and Mpz 16/4, Mszc 64 um, the pcas diode 0.5/8 (star)
        - +3.62
        - -0.82
        - -0.93
      * - Mpa and Mpz 8/2
        - +2.67
        - -1.08
        - -0.89
      * - Mszc 64 um
        - +2.73
        - -0.98
        - -0.72
      * - M2c and Mzc 8/0.5
        - +2.68
        - -0.94
        - -0.60
      * - Mpa and Mpz 8/2, Mszc 64 um, M2c and Mzc 8/0.5
        - +2.36
        - -1.03
        - -0.72
      * - The same with Cl 9 um (star)
        - +2.38
        - -1.04
        - -0.73
      * - The same with Mpac and Mpzc 2/1 (star)
        - +2.10
        - -1.09
        - -0.70
      * - Mpa and Mpz 8/2, M2c and Mzc 8/0.5, Mpac and Mpzc 2/1, Mszc and Cl as before (star)
        - +2.19
        - -1.08
        - -0.72
      * - Mpa and Mpz 8/2, Mpac and Mpzc 2/1, Cc 1.5 um, the rest as before (star, commit 93f1d9d)
        - +2.38
        - -1.12
        - -0.86
      * - Mpa and Mpz 8/2, Mpac and Mpzc 2/1, M2c and Mzc 8/0.5, Mszc 64 um, Cc 1.5 um, Cl 8.7 um
          (clean-clone CI run of commit 9d45f64, row rc_corner_crossings against that run's k0)
        - +2.09
        - -1.09
        - -0.69

   With the wider cascodes and Mszc and Cl as before (the last row but one) the stability bench read
   59.87 degrees at tt and slow against 60, so commit 93f1d9d kept Mszc, M2c and Mzc as they were
   and took Cc down to 1.5 um. Its clean-clone CI run met every locked row but model_agreement, 0.1397 % at
   slow against 0.1. In scratch clones the longer Mpa units alone put the model 0.063, 0.141 and
   0.127 % off the core at tt, slow and fast; the wider M2c and Mzc bring tt and fast back (0.016
   and 0.021 %) and Mszc at M1's current density with a larger Cl bring slow back (0.080 % with Cl
   8.7 um, 0.031 % with 9 um, whose lead of 0.53 degree at slow breaks the lag row). So the kept
   circuit (commit 9d45f64, the last row) is the set of ``The same with Mpac and Mpzc 2/1`` with
   Cc 1.5 um and Cl 8.7 um: Mpa and Mpz 8/2, long, so that their output resistance holds on the 0.3 V left to them;
   Mpac and Mpzc 2/1, narrow, so that their Vsg lifts pa and pz and Mpac keeps 0.15 V at fast and
   125 C; M2c and Mzc 8/0.5, for a lower Vsg and more room for Mzc at the top of zn; Mszc 64/0.5,
   M1's current density, so that sn sits at x. The replica in ts_vcm takes the same Mpa and Mpac
   units.

   The supply row pays for it. The trimmed reading's change from 1.62 to 1.98 V at tt was 0.83 C on
   the circuit of commit 8ca5c6c; Mszc alone made it 1.05 C and the set with Cl 9 um and Cc 2 um
   1.08 C, against 0.90 C at commit 93f1d9d (``signoff sim signoff/thermosensor.toml supply --corner
   tt`` in the same clones), and the clean-clone CI run of commit 9d45f64 reads 1.06 C. Making the
   whole conveyor's bias current 20 % larger or smaller hardly
   moves the read, so the lag left at 125 C is not a matter of gm.

   What is left: fast transistors with res and cap low read about 1 to 2 % above tt at every
   crossing, slow ones about 1 % below. The core's wiring grows as a share of the period when the
   MIM falls 11.5 % at cap low (impedance_level in ``signoff/pending``), the conveyor still lags
   more at 125 C, and its copy of M2's current still loses part of a percent to the 0.4 V between x
   and z.

Noise and skewed materials
--------------------------

Noise settling check
   The noise bench first checked the settled amplitude from 13.5 us on, which saw fewer than four
   periods at slow. The transient now runs 30 us, measured from 10 us, with the check from 20 us.

Linearised loop on an ideal tank
   The first ``jitter.linearise`` divided by the imaginary part of the probe's effect, which is zero
   for a plain tank. It now solves for the complex conductance that makes the loop gain one and takes
   the frequency where that conductance is real and positive. ``tests/test_jitter.py`` checks it on a
   parallel RLC tank.

Sheet parameters of one material
   A ``.param`` of our own for res_generic_po's sheet parameter, before or after the header, did not
   change the kit's resistors, because ngspice orders parameters by their dependencies. The skew bench
   replaces the included res parameter file instead.

Skewed materials
   With the materials 13 to 14 % apart, the circuit's errors that cancel at equal networks no longer
   do. res_high_po high and res_generic_po low reads +5.31 C at -40 C, and the reverse case needs a
   gain of -5014 C per unit of rho, beyond the gain code's range, so it cannot be trimmed
   (``signoff sim signoff/thermosensor.toml skew --corner tt`` at commit 46f03ca).

   The kit moves the head resistance of res_high_po with its sheet (+-12.5 % against +13.8 and
   -14.8 %), so the resistors alone keep K. What moves it is the share of the period that the
   resistors do not scale. With a fixed share b, the weight a R / (a R + b) of each network's
   temperature coefficient differs once R_H and R_G differ, and it varies with temperature itself,
   which adds a curvature of the order of the kit's tc2 terms. The two readings are the K fitted at
   equal networks acting on a ratio 25 % off one.

   Three attempts are recorded. The softer clamp (Clamp's harmonic pull, above) read -1.00 C in the
   first case but needed a gain of -5965 in the reverse one and made the RC read worse. The drawn core
   with less wiring (RC read, three layout attempts) reads +5.13 C (+5.23 C from the exact
   arithmetic) and -7.49 C exact in the reverse case, whose gain of -4999 C per unit of rho was still
   outside the gain code. The gain code's unit is now 1/4 C per unit of rho instead of 1/8 C, which
   covers +-8192 C per unit in steps of 0.008 % of the typical -3150 C, so every die at the kit's
   resistor corners can be trimmed. The skew bench then reads +5.13 C and -7.88 C (``signoff sim
   signoff/thermosensor.toml skew --corner tt -j 2``, the core of commit c4d4402 with the new gain
   unit). The row needs the share of the period outside the resistors about three times smaller.

Skewed materials split by cause
   To find which share moves the skewed readings we ran the period ladder with the materials skewed
   as the skew bench skews them, on the schematic core with both networks held, at -40, 27 and 125 C,
   for the nominal materials and both skew cases (``python3 -m analysis.period HEADER SPICEINIT
   --temp T --rungs real,ideal_r,linear_clamp,ideal_returns,ideal_conveyor,no_node_caps --settle-us
   30`` with the tt header of a dcop run and the skew bench's headers, at commit e096c6c; ``python3 -m
   analysis.skew_split`` runs the nine ladders with ``--run`` and prints the split). Each rung's
   reading at -40 C is formed from its three ratios with the logic's K, as the skew bench forms its
   exact reading, and the skew effect is that reading less the nominal case's on the same rung.

   .. list-table:: Skew effect on the reading at -40 C, schematic core, held networks
      :header-rows: 1

      * - Rung (everything above it kept)
        - res_high_po high, res_generic_po low (C)
        - res_high_po low, res_generic_po high (C)
      * - Real circuit
        - +5.36
        - -6.59
      * - Off network removed, resistors ideal with their body capacitance
        - +5.87
        - -6.84
      * - Clamp replaced by a linear conductance
        - +5.09
        - -3.56
      * - vcm and xref from ideal sources
        - +2.92
        - -3.45
      * - Ideal conveyor with the real pin capacitances
        - -0.24
        - +0.20
      * - No capacitance at zn, y and x
        - -0.03
        - -0.03

   The conveyor (3.2 and 3.7 C) is the largest part in both cases, the returns take 2.2 C in the
   first case and 0.1 C in the second, and the clamp 0.3 and 3.0 C. The off network and the body
   capacitance move the readings by 0.5 C at most, and the capacitance at zn, y and x by 0.03 C. The
   last figure is what the circuit's equations say. A capacitance scales the period with the
   resistance that it sees, so a fixed capacitance moves both networks' periods in proportion to their
   own resistors and leaves the ratio's temperature law alone. What does not scale is a resistance or
   a delay. The conveyor's x terminal (rx 143 Ohm, the ccii_ac bench at tt) and the xref replica (197
   Ohm at 1 MHz, the vcm_zout bench at tt) stand in series with the 20 kOhm of Rx, vcm's 111 Ohm at
   1 MHz is in every return, and the period follows Rx to the power 2/3 here, because the frequency
   is set by alpha Rp / Rx - 1. About 1.2 % of the period therefore follows no resistor's material.
   When the two networks differ by 25 %, that share weighs their temperature coefficients
   differently, and it varies with temperature itself (1/gm in weak inversion rises with T).

   So lowering the impedance level does not help this row. It was meant to cut the share of fixed
   capacitance, which does not move the skewed readings, and with the conveyor's and the returns'
   currents unchanged it raises the resistive share by the same factor. The row needs rx, the xref
   and vcm output impedances and the conveyor's lag about three times lower (or made to scale with
   the on network), and the clamp's pull as the budget asks. At the present currents that takes
   about three times the conveyor's and the vcm buffer's gm, which the 150 uA supply row does not
   leave room for (125.4 uA today).

Noise of the conveyor
   The noise bench read 4.81 C at tt (3 sigma at -40 C, one conversion at each trim point) at
   3d19f4a. Its
   ``.noise`` runs put 147 nV/sqrt(Hz) at y for H at 27 C, and we split that power by device and kind:

   .. list-table:: Noise power at y, H at 27 C, tt, before the changes below
      :header-rows: 1

      * - Source
        - Thermal
        - Flicker
      * - Conveyor sinks Ms, Msb (x) and Ms2, Ms2b (sn)
        - 47.2 %
        - 17.6 %
      * - Rest of the conveyor (Mpa, Mz, M2, Mpz, M1 and their pairs)
        - 10.9 %
        - 1.4 %
      * - zn servo
        - 15.7 %
        - 0.0 %
      * - Bridge resistors
        - 3.0 %
        - 0.0 %
      * - vcm buffer and bias
        - 3.7 %
        - 0.1 %

   We checked the estimate once by hand. Rx (20 kOhm) carries 0.91 pA/sqrt(Hz), 97 % of which enters
   x because rx and the xref output take the rest. A 1 uA injection at zn gives 20.9 mV at y at the
   loop's zero-phase frequency, which is Rx' / alpha as the loop-gain condition requires. That predicts
   1.58 % of the power at y against 1.57 % from ``.noise``, so the resistors make noise and the
   broken loop scales it as expected. Each sink (10.5 uA, gm 173 uS) gives 2.4 pA/sqrt(Hz) at z, about
   4qI, which is what the kit's noise model gives in moderate inversion.

   The sinks' noise reaches z one to one, because the follower loop makes M2 supply whatever Ms takes
   and Mz repeats it, while Ms2 sits on z itself. Their thermal part cannot be lowered by sizing. At
   slow their Vds falls to 0.08 to 0.10 V at the negative peak of y (0.083 V Vdsat), which leaves no
   room for degeneration or a lower gm/I. The standing current cannot shrink either, because the M2
   pair already swings between 5.8 and 23.5 uA at slow and code 16 (y moved by 0.16 V at DC), and
   code 0 takes a quarter of the bias away. Only their flicker part was open to us.

   .. list-table:: Attempts, noise bench at tt unless stated
      :header-rows: 1

      * - Change
        - One conversion a point
        - 16 conversions a point
        - Other rows
      * - Before (3d19f4a)
        - 4.81 C
        - 2.27 C
        -
      * - Sinks and diode twice as long and wide, one finger
        - 4.33 C
        - not run
        - schematic phase margin 60.1 deg at tt
      * - The same in two fingers on a shared drain
        - 4.33 C
        - not run
        - extracted phase margin 59.19 deg at slow, below 60
      * - With Cc at 4.6 or 4.0 um instead of 4.3 um
        - not run
        - not run
        - extracted 59.06 and 59.34 deg at slow, so Cc buys no margin
      * - Sinks and diode 1.5 times as long and wide, two fingers (d1e0eb1, not kept)
        - 4.53 C (slow 4.25, fast 5.07)
        - 2.10 C (slow 2.01, fast 2.31)
        - every conveyor row met, below

   That change read 1.22 for loop_gain (fast), 0.46 deg for conveyor_lag (fast), 1.27 % for
   follower_window (fast), 61.4 deg for stability on the schematic (slow), 60.40, 60.66 and 64.51 deg
   on the extracted core (slow, tt, fast, ``signoff run signoff/ts_core.toml`` passes), 124.6 uA at tt
   and 3.2 us of start-up (slow). These are from ``signoff sim signoff/thermosensor.toml BENCH
   --corner tt`` and ``--corner slow,fast -j 2``. The sinks' flicker fell to 8.7 % of the power at y
   (H at 27 C, 17.6 % before). We did not keep it (reverted in commit 01be2a2). It buys 0.28 C on a
   row that stays far off, takes the extracted phase margin at slow from 60.84 to 60.40 deg and
   brings the lag at fast to 0.46 deg against 0.5, and the trim, supply, skew and RC benches were not
   run on it. The conveyor in the project is the one of the first row of the table.

   The trim procedure now averages 16 conversions at each trim point (``trim.TRIM_CONVERSIONS``).
   The two trim conversions reach the reading about 2.3 times as strongly as the reading's own
   conversion, so averaging them is cheap accuracy, and the return fades beyond 16:

   .. list-table:: Spread at tt against trim conversions, with the 1.5 times sinks
      :header-rows: 1

      * - Conversions a point
        - 1
        - 4
        - 8
        - 16
        - 32
        - any number
      * - 3 sigma at -40 C
        - 4.53 C
        - 2.76 C
        - 2.34 C
        - 2.10 C
        - 1.97 C
        - 1.82 C

   The cost is 32 conversions at trim instead of 2, about 6 ms of counting at about 200 us each,
   which is small beside the time to settle the die at each trim temperature.

   The row is out of reach in the conveyor alone. Recomputed from a run's own densities by
   ``python3 -m analysis.noise_floor FOLDER`` (FOLDER the ``--out`` of the noise bench at tt), the
   bridge resistors alone give 0.83 C with one conversion a point and 0.37 C with 16, and everything
   but the conveyor and the servo gives 1.26 C and 0.55 C, on the first circuit and the one with 1.5 times sinks alike.
   For scale, kT/C on each 2.4 pF capacitor is 41.5 uV rms against the 0.127 V at y. The resistors'
   floor thus passes, but the conveyor and the servo together would have to fall about 25 times in
   power. That needs more signal current against
   the standing current (a larger amplitude, or lower resistors with larger capacitors at the same
   RC), not resizing. The best figure is 2.10 C at tt (2.31 C at fast) with the 16-conversion trim
   and the 1.5 times sinks. On the conveyor in the project the 16-conversion trim gives 2.27 C at tt.

Benches that broke in the sign-off run
   The clean-clone run of commit 468a8ea stopped the skew bench on a constant that had moved from the
   kit module to the circuit's, and the noise bench on the new check that a bench's netlist holds the
   extracted core, although that bench builds its loop from the schematic blocks. Neither bench is
   run by the Python tests. Both are fixed, and ``tests/test_modules.py`` now checks that every name a
   module takes from another module of the project exists.

Drawn core
----------

ts_core (the conveyor, both switched networks and the clamp) is drawn by ``layout/ts_core.py``
with klayout.db, and ``make`` writes it to ``build/layout/ts_core.gds``. It measures 212.6 by
290.5 um (printed by the script; the longer Mpa and Mpz of commit 93f1d9d widened the pfet row). The rows stand from bottom to top as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - Capacitors
     - Cs and Cp side by side, then Cc, Cl and Rl
   * - nfets
     - the conveyor bias and the x and sn sinks on the substrate, the M1 pair and Mszc in isolated
       p-wells, then the clamp nfets and select drivers on the substrate
   * - pfets
     - the conveyor mirrors with each cascode beside its mirror device (M2, Mpa and Mz in the
       middle), then the clamp pfets and select drivers, all in n-well
   * - Switches
     - Rz and Rp switch nfets (p-well at vcm), Rx switch nfets (p-well at xref), their pfets in
       n-wells at vcm and xref
   * - Resistors
     - both Wien networks, then the clamp's offset resistors, in one substrate ring

Cs and Cp are reached on their top plates by a met4 bar, not a full met4 plate (RC read at the
fast corner, below). Every net has one met3 track in the channel above each row it
reaches, and met4 spines join the channels. Each H chain turns its zn, y or x end down, so those
nets need no track above the array. x, a, zn and y keep a free track on each side, take the track
nearest their pins and keep 1.6 um between their spine and any other. The cascode nodes s2, pa and
sz are joined by short buses along their devices, and the chain nets run on their own tracks right
under the array (Chain wiring redrawn, above).

The network array holds ten blocks in the order Z P Z P X Z P Z P Z. A block is one unit of both
sets, the H bar in the middle and two of the four G pieces on each side, so H and G of every unit
share a centroid and a gradient acts on both sets alike. The G pieces are about 35 um shorter than
the H bar. On each side the outer piece stands on the array's bottom and carries the chain's end,
and the inner one hangs from the array's top, so the unit's centroid sits at the H bar's centre in
both directions. Across the row the Rp centroid is at the centre, Rz is 0.1 block off it and Rx 0.5
block. Five Rz units and one Rx unit cannot all be centred in one row. A G piece as tall as the
array and an H bar stand as dummies at each end, tied to avss. The six
pieces of each offset resistor of the clamp stand in the order P N N P P N N P P N N P, with one
dummy bar at each end.

Every device whose body is tied to its source (M1, M1b, Mszc and the six switch nfets) sits in a
p-well inside deep n-well, ringed by an n-well band at avdd. The p-wells are drawn tight, because
their junction to the deep n-well (0.12 fF/um2) loads the body net. Each device group has its own
tap ring.

The G units and the clamp's offset resistors are split into series pieces in the schematic too, so
LVS matches piece by piece. Four 0.575 x 53.84 um pieces of res_generic_po make one 20 kOhm unit
(The two networks alike, below), and their lengths add up because the model has no head
resistance. Each res_high_po piece carries its own heads, so the six pieces of
an offset resistor are 89.07 um long rather than 90 um.

.. figure:: ts_core_layout.png

   ts_core as drawn, capacitors at the bottom and the resistor array at the top, from
   ``$PYTHON_EXE layout/plot_ts_core.py build/layout/ts_core.gds doc/ts_core_layout.png``.

.. list-table:: Conveyor phase margin on the extracted core
   :header-rows: 1

   * - Corner
     - tt
     - slow
     - fast
   * - Schematic
     - 61.29 deg
     - 61.38 deg
     - 62.81 deg
   * - First cut, DRC clean
     - 58.02 deg
     - 58.12 deg
     - 62.43 deg
   * - Before the larger conveyor sinks
     - 60.84 deg
     - 61.00 deg
     - 64.82 deg
   * - Core of commit c4d4402
     - 60.66 deg
     - 60.40 deg
     - 64.51 deg
   * - As drawn now
     - 60.42 deg
     - 60.25 deg
     - 63.89 deg

The last three rows come from ``signoff run signoff/ts_core.toml``, the others from ``signoff sim
signoff/ts_core.toml stability --corner NAME``, with ``--schematic`` for the first and at commit
be3ea16 for the second. The figure is the worse of H and G.

G pieces 5 nm too wide
   The first layout of the 0.575 um G pieces gave 11 res_generic_po devices in LVS against 3 in the
   schematic, some of them 0.58 um wide. Every edge was snapped to the 5 nm grid, and a piece
   centred at +-0.2875 um put both edges halfway between grid points, where Python's round goes to
   the even neighbour. Pieces of two widths are not merged in series. The piece is now placed by its
   snapped left edge plus its width. Its heads take one contact each, since two need 0.61 um of poly.

Cuts 5 nm short
   KLayout found 324 mcon cuts under 0.17 um (ct.1_a). Every edge was snapped to the 5 nm grid
   alone, so a cut centred between grid points lost 5 nm. Cuts are now placed by their snapped
   centre, and a grid of cuts by its snapped origin, which also cleared 29 mcon spacings of 0.185 um
   that appeared once the array moved.

Resistor head contacts outside met1
   The mcon cuts of the res_high_po heads reached 0.025 um past the head's met1 at its far end (m1.4,
   m1.5). The cuts are now laid inside the head's met1 with 65 nm to spare.

Tracks near the MIM plates
   The first track above the capacitors ran 0.6 um from the bottom plates (capm.2b_a, capm.11 in
   Magic). The channel now starts 0.8 um higher.

Phase margin 58 degree on the extracted core
   The conveyor loop missed 60 degrees at tt and slow once the core was extracted. Taking the
   wiring capacitance off one net at a time showed the pole at x. At commit be3ea16, x carried
   123 fF of wiring and the margin at tt was 58.02 degrees, 63.61 without the wiring on x and 59.84
   without the 27 fF on s2. Wiring on node a helps the margin (55.01 degrees without it), so Cc was
   left alone. Rl moved beside Cl and the Rx bar was turned, so x no longer runs above the array.
   The x sinks now stand next to the follower, M2 and its cascodes next to each other, and x and
   s2 keep their own tracks as described above. x is down to 79 fF and s2 to 11 fF, and the margin
   is 60.84 degrees (64.64 without x's wiring, 61.64 without s2's). The margin at tt is only 0.84
   degree above the row, so any added load on x needs a new run. These figures come from
   ``python3 layout/wiring_sensitivity.py RUN x s2 a`` on the folder of ``signoff sim
   signoff/ts_core.toml stability --corner tt``.

Magic's parasitics on the MIM pair
   The extraction adds 115.5 fF from zn to y and 105.5 fF from y to vcm on top of the two
   cap_mim_m3_1 devices (``signoff extract signoff/ts_core.toml ts_core``). Nearly all of it is
   Magic's met4-over-met3 area term (84 aF/um2) across the plates, about 98 fF for each capacitor,
   which the capm layer between the plates should shield in silicon. It acts on both networks
   alike, so the ratio keeps it out, but it adds 4 to 5 % to Cs and Cp and so lowers the
   oscillation frequency on the extracted core. That shift has not been simulated yet.
