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

vcm buffer output impedance
   A larger gate capacitor in the buffer made the impedance at 1 MHz worse, because the outer loop
   still acts there. 0.2 pF gives 49 to 281 Ohm with every margin at 60 degrees or more on the three
   corners.

Switch resistance with bodies at the rails
   The body effect at mid-rail would have needed about 570 um of nfet for Rx at slow. The switch
   bodies are tied to their vcm or xref end (isolated p-well again) and the gates are nfet-heavy.

Loop gain at the fast corner
   With Rz of four units the small-signal loop gain was 1.11 at fast and bias code 0, against 1.15,
   once the real conveyor replaced the ideal one of the bridge bench. Five units give 1.24 there and
   1.34 at slow. The zn amplitude at slow rose to 0.30 V, still inside 0.35 V, and the trimmed
   error at -40 C at fast fell from -1.56 C to -0.56 C.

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

Arithmetic
----------

Second-order coefficient
   The plan quoted K near 1.9e-3 per C, which is the curvature of rho over its tangent slope at
   27 C. The inversion divides by the chord slope between 27 and 125 C, because T1 is the chord
   reading, and the kit's body coefficients then give K = 2.22e-3 per C (code 2330 in 2^-20 per C).

Iteration count
   Twelve fixed-point steps left 0.05 C at -55 C, where the contraction factor is 0.58. Sixteen
   steps keep every temperature from -55 to 150 C within 0.01 C of the exact root.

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

Supply change at the other corners
   Printed by the stretch row that runs the supply bench at every corner, the change is +1.73 C at
   the slow process corner and -0.79 C at the fast one. Most of it is at 125 C at slow (123.83 C at
   1.62 V against 125.56 C at 1.98 V), the same temperature at which the narrow-unit attempt above went
   wrong. That points at headroom in the oscillator at 125 C and 1.62 V, which is not confirmed yet.

Error at -40 C after the trim
   The errors from interpolated edge times (-1.35 C at tt, -2.71 C at slow, -1.27 C at fast) are as
   large as those from the counts, so the curvature left after the fixed K is what misses, not the
   quantisation. K comes from the kit's body coefficients for now. The head of each res_high_po unit
   has no temperature coefficient, and the conveyor and the clamp add their own drift, so the circuit's
   curvature differs from the kit's. Mismatch moves the slope of ln(rho) at 27 C from -0.0381 to
   -0.0416 %/K over the eight samples, and the worst sample reads -5.25 C.
