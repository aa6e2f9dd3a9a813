Datasheet
=========

noughtpoint-thermosensor is a hard macro for SKY130 that measures die temperature and the die's RC
corner. A Wien bridge oscillator around a current conveyor (CCII+) runs in turn on two resistor sets
of equal nominal value, one of res_high_po (H) and one of res_generic_po (G), which share one pair of
MIM capacitors, the conveyor, the amplitude clamp and the comparator. The two films have different
temperature coefficients, so the ratio rho of the two periods falls by about 0.037 % per kelvin. The
logic counts 64 periods of each network with the 100 MHz clock, divides the counts and turns the
ratio into a signed 12-bit temperature code in 1/16 C with a trimmed gain and offset and a fixed
second-order term. The H period alone reads the die's RC product. After a two-point trim at 27 and
125 C the code is meant to hold 2.5 C from -40 to 125 C on a 1.62 to 1.98 V supply. The table of
results below says where it does and where it does not yet.

Block diagram
-------------

::

        en, sel (logic)                         ibias 10 uA    bias_trim[4:0]
             |                                       |              |
 +-----------v---------------+               +-------v--------------v---+
 | ts_bridge                 |               | ts_bias  mirror, trim     |
 |  H: Rz Rp Rx res_high_po  |               +---+---------+--------+---+
 |  G: Rz Rp Rx generic_po   |                   |         |        |
 |  Cs, Cp (MIM), switches   |              +----v---+ +---v----+   |
 |  at the vcm/xref ends     |              | ts_vcm | |ts_comp |---+--> comp --> ts_logic
 +--+--------+---------+-----+              | vcm,   | +---^----+       (counters, divider,
    | zn     | y       | x                  | xref   |     | zn, vcm     inversion, codes)
 +--v--------v---------v--+                 +--------+
 | ts_ccii  y->x, Iz=+Ix  |
 +--+---------------------+      ts_core = ts_ccii + ts_bridge + ts_clamp (drawn)
    | zn
 +--v-------+   +----------+
 | ts_clamp |   | ts_servo |  holds the mean of zn at vcm
 +----------+   +----------+

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - ts_ccii
     - class-A CCII+, y copied to x by a super source follower, x current copied to zn
   * - ts_bridge
     - the two switched Wien networks (Rz, Rp, Rx of each material), Cs and Cp, select drivers
   * - ts_clamp
     - replica-biased MOS clamp of zn to vcm, which ends the amplitude growth
   * - ts_servo
     - DC servo that holds the mean of zn at vcm, a proportional path beside a bounded integrator that keeps its state while en is low
   * - ts_vcm
     - vcm at avdd/2 and xref, the follower's replica level
   * - ts_bias
     - 10 uA reference mirrored to the blocks, conveyor bias trimmed by bias_trim
   * - ts_comp
     - comparator of zn against vcm with hysteresis, output to the logic
   * - ts_logic
     - sequencer, period counters, divider and inversion to the temperature code

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - avdd, avss
     - supply
     - analog supply, 1.62 to 1.98 V
   * - dvdd, dvss
     - supply
     - logic supply
   * - ibias
     - input
     - 10 uA reference current into the pin
   * - clk
     - input
     - 100 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts one conversion
   * - bias_trim[4:0]
     - input
     - conveyor bias, (48 + code)/64 of nominal, code 16 for the rows below
   * - gain[15:0]
     - input
     - G, signed, 1/4 C per unit of rho (+-8192 C per unit)
   * - offset[15:0]
     - input
     - O, signed, 1/16 C
   * - temp[11:0]
     - output
     - temperature, signed, 1/16 C
   * - count_h[17:0], count_g[17:0]
     - output
     - 64-period lengths in quarter half-cycles of clk (1.25 ns)
   * - done
     - output
     - the conversion has ended and temp, count_h and count_g are valid
   * - error
     - output
     - a period was missing for 1,024 cycles, a window saturated, or count_g was zero

Conversion
----------

A rising edge on start raises en and selects H. The logic waits 4,096 clock cycles (41 us) for the
oscillator to settle, discards 16 periods, measures 64, switches to G, discards 16 and measures 64
again. The comparator is sampled on both clock edges, so edge times are resolved to 5 ns, and each
window is fitted to its 65 edge times. The conversion arithmetic (divider, sequential multiplier
and inversion) then takes 747 clock cycles (7.5 us) and done rises. The whole-circuit bench prints
the time from the rising edge of start to done as ``top.conversion_us``: 253.6 us at tt, 303.2 us
at slow and 217.3 us at fast in the clean-clone CI run of commit 9d45f64.

The code is the root of T = O + G (rho - 1) + K (T - 27)(T - 125), with rho = count_h / count_g
in 16 fractional bits. K is 2277 x 2^-20 per C, taken from the model at typical by ``make
curvature``, and the correction is zero at the two trim temperatures, so the trim stays two linear
equations. The circuit's own K, from the curvature bench on the extracted core at tt (commit
9d45f64), is 2.3 % higher (code 2330), which, in proportion to the 1.3 C that a 5.4 % difference gave at
commit 68f84f0, moves the reading at -40 C by about 0.55 C.

The RC product of the H network is read as count_h x 1.25 ns / (64 x 2 pi x k0), where k0 = 0.94219
is the ratio, at tt and 27 C, of the simulated H period to 2 pi sqrt(Rz Rp Cs Cp) of the instances
(``python3 -m benches.typical``, commit 9d45f64).

Trim procedure
--------------

The macro reports the root of T = O + G (rho - 1) + K (T - 27)(T - 125), where rho is count_h over
count_g. K is fixed in the logic and is the same for every die. O and G differ from die to die,
because the two resistor materials and the conveyor vary, so each die is trimmed once in production
and its codes are driven on the offset and gain pins from then on. The correction term is zero at
27 and 125 C, so the trim places the line O + G (rho - 1) through the die's ratios at those two
temperatures, and K then bends it to follow the die between and beyond them.

Taking the conversions
~~~~~~~~~~~~~~~~~~~~~~

The die is held at 27 C and then at 125 C. At each temperature the tester raises start, waits for
done, and reads count_h and count_g, 16 times in a row. A conversion that ends with error asserted
is not recorded. The trim bench takes its conversions with avdd at 1.8 V and bias_trim at 16, and
the trimmed accuracy in the electrical table holds for a trim taken that way.

A conversion at tt takes about 0.25 ms at 27 C and 0.27 ms at 125 C, so 16 of them add about 4 ms
to each temperature step. In the trim bench at tt of the clean-clone CI run of commit 9d45f64, done
rose 253.7 us after en at 27 C and 269.7 us after it at 125 C, with the macro's wait of 4,096 clock
cycles for the oscillator and its servo to settle.

We average 16 conversions because the oscillator's noise in the two trim points reaches the reading
at -40 C about twice as strongly as the noise of the reading's own conversion. With 16 a point the
trim's share falls below a fifth of the reading's. The counts of each network are summed before the
ratio is formed, so the 16 conversions act as one window 16 times as long.

Computing the codes
~~~~~~~~~~~~~~~~~~~

The tester writes every conversion of a lot into one CSV file, one row a conversion, and runs::

    python3 -m thermosensor.trim dies.csv -o codes.csv --conversions 16

The first line that is not blank or a comment (``#``) is the header. It must name the four columns
below, in any order, and other columns are ignored. All rows of a die must be together, and within
them the two temperatures may come in any order.

.. list-table:: Columns of the input file
   :header-rows: 1

   * - Column
     - Contents
   * - die
     - the die's id, any text without a leading ``#``
   * - temp_c
     - the trim point, 27 or 125
   * - count_h
     - the count_h pins after the conversion, in decimal, 1 to 262143
   * - count_g
     - the count_g pins after the same conversion, in decimal, 1 to 262143

The output has one row a trimmed die, in the order of the input.

.. list-table:: Columns of the codes file
   :header-rows: 1

   * - Column
     - Contents
   * - die
     - the die's id, as in the input
   * - offset
     - the code for the offset pins, signed, 1/16 C, -32768 to 32767
   * - gain
     - the code for the gain pins, signed, 1/4 C per unit of rho, -32768 to 32767

For example, the trim bench at tt (the run named above) reads count_h = 65080 and count_g = 65048 on
the pins at 27 C, and 68984 and 71020 at 125 C. From one conversion a point the command gives
offset = 458 (28.625 C) and gain = -13443 (-3360.75 C per unit of rho).

Refused dies
~~~~~~~~~~~~

A die is refused, and no codes are written for it, when any of its rows lacks a column or has an
extra one, holds text, a fraction, a zero or a negative count, or a temperature other than 27 or
125 C. It is also refused when it lacks one of the two points, when its ratio rises from 27 to
125 C (the two temperatures, or count_h and count_g, were swapped), when its codes fall outside the
pins' range, and when its rows are split by another die's. In the last case we cannot tell a retest
from a mislabelled die, so the die must be measured again. With ``--conversions 16``, a die with
another number of conversions at either point is refused as well.

Each refusal is printed on standard error with the file, the line and the reason, for example::

    dies.csv:7: die D002: count_g = 0 is not a positive count

The other dies are still trimmed and written. An empty file, or a header that lacks one of the four
columns, refuses the whole file, and the codes file is then written with its header alone so that a
stale one cannot be programmed. The command ends with a one-line summary, and it exits with status 1
when any die or line was refused and 0 when every die was trimmed.

Electrical characteristics
--------------------------

Every figure below comes from one clean-clone run of ``.ci/run`` (``signoff run
signoff/thermosensor.toml``), at the corners tt (tt, 1.8 V, 27 C), slow (ss, res and cap high,
1.62 V, -40 C) and fast (ff, res and cap low, 1.98 V, 125 C). The drawn core is simulated as
extracted by Magic, the other blocks from their schematics. Rows marked open are in
``signoff/pending`` with their reason and best figure. The noise row is an estimate from ``.noise``
of the blocks' broken loop, because ngspice has no periodic noise analysis.

.. include:: datasheet_table.rst

The RC row is met at every crossing of 1.62 and 1.98 V with -40 and 125 C at the three corners,
with 10 fF of estimated wire on zn, vcm and xref at the top level (row rc_corner_crossings). So is
the model's agreement with the extracted core (row model_agreement_crossings, -0.037 to +0.081 %).

Curves
------

.. figure:: error.png

   Trimmed reading error of the model over -40 to 125 C at tt, slow and fast, each corner trimmed
   at 27 and 125 C from noise-free counts with the logic's K, from the model bench of the
   clean-clone CI run of commit c12a3f6. The steps are the code's 1/16 C. Generated by
   ``doc/plots/error.py``.

.. figure:: rho.png

   Period ratio of the typical die over temperature, from the curvature bench at tt (``signoff sim
   signoff/thermosensor.toml curvature --corner tt``, commit 9d45f64, extracted core). Generated by
   ``doc/plots/rho.py``.

.. figure:: startup.png

   Start-up of the H network at tt, from the startup bench of the same CI run as the
   table. Generated by ``doc/plots/startup.py``.

.. figure:: ts_core_layout.png

   The drawn core, 215.8 by 290.5 um. Generated by ``layout/plot_ts_core.py``.

Layout
------

ts_core is drawn by ``layout/ts_core.py`` and passes the kit's KLayout DRC, Magic's DRC and LVS
through ``signoff run signoff/ts_core.toml``. The H and G units of each network share one
common-centroid array with dummies at both ends, Cs and Cp stand side by side, and every device whose
body is tied to its source sits in an isolated p-well in deep n-well. ts_servo, ts_vcm, ts_bias and
ts_comp are not drawn yet. ts_logic goes through the stock OpenROAD flow for sky130hd in the flow
bench (rows flow_violations, slack_slow and slack_fast).

What was not simulated
----------------------

- The model rows (ratio residual, model error, model agreement) come from the Verilog-A model, whose
  parameters are fitted from block runs at each corner. The reading error over the whole range is
  plotted from it, since the circuit is simulated at the three trim and read temperatures only.
- The loop gain, follower window, conveyor lag, switch resistance and noise rows run on the
  schematic blocks of the core, not on the extracted core. The stability rows open their loops in a
  copy of the extracted core.
- Mismatch is sampled at tt only, eight samples in CI and 32 in the recorded ``make mismatch-32``
  sweep (``doc/records/mismatch_32.txt``, on the circuit of commit 68f84f0 and not taken again since, all 32 within the limit, mean -0.62 C,
  standard deviation 0.45 C, worst -1.44 C). Eight seeds run outside CI at slow read -1.00 to +1.06 C but for one at +3.94 C, whose
  zn is centred by the integrating servo (design notes, Integrating zn servo).
- The supply change is judged at tt. At slow and fast it is the recorded sweep ``make
  supply-corners`` (``doc/records/supply_corners.txt``).
- Skewed materials are simulated at tt with the two films at opposite res corners of the kit.
- The res_generic_po pieces' capacitance to the substrate is in no kit model and no extraction. Every
  bench adds it from the kit's p2ps model, half of each piece's area at each end, as the kit does
  for res_high_po.
- Ageing, package stress, substrate noise from the motor-control chip and the self-heating of the
  macro are not modelled.
