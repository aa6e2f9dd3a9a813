Trim procedure
==============

The macro reports the root of T = O + G (rho - 1) + K (T - 27)(T - 125), where rho is count_h over
count_g. K is fixed in the logic and is the same for every die. O and G differ from die to die,
because the two resistor materials and the conveyor vary, so each die is trimmed once in production
and its codes are driven on the offset and gain pins from then on. The correction term is zero at
27 and 125 C, so the trim places the line O + G (rho - 1) through the die's ratios at those two
temperatures, and K then bends it to follow the die between and beyond them.

Taking the conversions
----------------------

The die is held at 27 C and then at 125 C. At each temperature the tester raises start, waits for
done, and reads count_h and count_g, 16 times in a row. A conversion that ends with error asserted
is not recorded. The trim bench takes its conversions with avdd at 1.8 V and bias_trim at 16, and
the trimmed accuracy in the electrical table holds for a trim taken that way.

A conversion at tt takes about 0.25 ms at 27 C and 0.27 ms at 125 C, so 16 of them add about 4 ms
to each temperature step. In ``signoff sim signoff/thermosensor.toml trim --corner tt --samples 0``
at commit 8e0ecef, done rose 222 us after en at 27 C and 239 us after it at 125 C. That bench lets
the oscillator settle for 1,024 clock cycles, and the macro waits 4,096, which adds 31 us.

We average 16 conversions because the oscillator's noise in the two trim points reaches the reading
at -40 C about twice as strongly as the noise of the reading's own conversion. With 16 a point the
trim's share falls below a fifth of the reading's. The counts of each network are summed before the
ratio is formed, so the 16 conversions act as one window 16 times as long.

Computing the codes
-------------------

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
     - the code for the gain pins, signed, 1/8 C per unit of rho, -32768 to 32767

For example, the trim bench at tt (the run named above) reads count_h = 66600 and count_g = 67876 at
27 C, and 71080 and 74660 at 125 C. From one conversion a point the command gives offset = -580
(-36.25 C) and gain = -26901 (-3362.6 C per unit of rho).

Refused dies
------------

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
