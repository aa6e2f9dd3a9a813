Simulation time
===============

The sign-off run is dominated by conversions of the whole analog part at a fixed maximum step of
2 ns. One conversion (41 us of settling, then 81 periods on each network) takes about 143,000 time
points at tt. Alone on the machine, with two other conversions beside it, it took 139 s (the trim
bench at tt run by ``python3 -m thermosensor.typical`` at commit 3babf5b). The same conversion took
599 s inside the whole sign-off run, where up to 24 ngspice processes shared eight cores.

.. list-table:: Conversions per sign-off run
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - Conversions
   * - trim
     - 3 corners and 8 mismatch samples
     - 3 conversions
     - 33
   * - supply
     - tt
     - 6 conversions
     - 6
   * - rc
     - 3 corners
     - the H window only
     - about 2
   * - top
     - 3 corners
     - 1 conversion with the 100 MHz clock in the analog netlist, about 11 min alone
     - 3 (about 5 in time)
   * - startup, idd
     - 3 corners
     - 180 us and 90 us of transient
     - about 3

That is about 47 conversion equivalents, or about 110 CPU-minutes at 139 s each, which fits eight
cores in about 15 minutes of pure simulation. The sign-off run at commit 3babf5b took 1,786 s for its
specification check on eight cores, because the three top runs start last and set the tail.
