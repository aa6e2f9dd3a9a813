Simulation time
===============

The sign-off run is dominated by conversions of the whole analog part with the logic in
co-simulation. A conversion runs from en through the settling wait, then 16 discarded and 64
measured periods on each network. Every conversion now simulates the extracted core, and the trim,
supply and skew benches each run several of them at once.

Where the time went
-------------------

A clean-clone run of commit 651f4f7 took 76 minutes of wall time on an eight-core machine, and CI
stops a run at 120 minutes. That run recorded no CPU time. Its trim conversions took 1,040 to 1,440 s
each with 24 ngspice runs sharing the cores, and each of the three whole-circuit runs took 20 to 30
CPU-minutes. Four changes cut the cost of a conversion and the number of them.

.. list-table:: Changes to the run's cost
   :header-rows: 1

   * - Change
     - Effect
     - Evidence
   * - Step limit of the conversion benches 5 ns instead of 2 ns
     - 60,322 time points instead of 118,515 for one conversion, 130.5 s instead of 225.0 s
     - Counts within 1.0e-4 and rho within 3.1e-6 (0.01 C), in the design notes (Step limit of the
       conversions)
   * - The benches' copy of the logic waits 1,024 cycles after en instead of 4,096
     - about a sixth of every conversion
     - Periods settled within 4e-5 from 11 us after en, in the design notes (Settling wait of the
       conversion benches)
   * - The supply change at slow and fast moved from two stretch rows to ``make supply-corners``
     - twelve conversions fewer
     - The rows gated nothing
   * - Parallel fingers of the extracted core merged into m copies
     - 35.6 s of CPU instead of 61.8 s for a held run
     - Periods within 4e-6 of Magic's own netlist, in the design notes (Extracted fingers)

The whole-circuit bench keeps its 2 ns limit, because its clock source makes a breakpoint of every
edge and a 5 ns limit moved its period by 1.2 %. Three benches were added in this round: noise at
three corners, the skewed-materials trim (six conversions at tt) and the drawn core's own sign-off.

The clean-clone run
-------------------

RUN_RECORD

Longer sweeps
-------------

Sweeps that take longer than CI allows are make targets, and each records its output, command,
commit and wall time in ``doc/records`` through ``thermosensor/record.py``.

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - Record
   * - ``make mismatch-32``
     - the trim bench on 32 mismatch samples at tt, with their mean, standard deviation and worst
       reading
     - ``doc/records/mismatch_32.txt``
   * - ``make supply-corners``
     - the supply bench at slow and fast
     - ``doc/records/supply_corners.txt``
   * - ``make crossings``
     - each block's short benches at three crossing cases
     - ``doc/records/crossings.txt``
   * - ``make curvature``
     - the curvature bench at tt, which writes K
     - the generated files name it
