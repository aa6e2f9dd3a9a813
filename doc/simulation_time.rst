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
CPU-minutes. The changes below cut the cost of a run and the number of runs.

.. list-table:: Changes to the run's cost
   :header-rows: 1

   * - Change
     - Effect
     - Evidence
   * - Step limit of the conversion benches 5 ns instead of 2 ns
     - 60,322 time points instead of 118,515 for one conversion, 130.5 s instead of 225.0 s
     - Counts within 1.0e-4 and rho within 3.1e-6 (0.01 C), in the design notes (Step limit of the
       conversions)
   * - The benches' copy of the logic waited 1,024 cycles after en instead of 4,096, until the
       integrating servo came (it settles within the 4,096 cycles and not within 1,024), so the
       benches wait as the logic does again and every conversion is about 31 us longer
     - about a sixth of every conversion while it held
     - Periods settled within 4e-5 from 11 us after en on the proportional servo, in the design notes
       (Settling wait of the conversion benches); the integrator's settling in the design notes
       (Integrating zn servo)
   * - The supply change at slow and fast moved from two stretch rows to ``make supply-corners``
     - twelve conversions fewer
     - The rows gated nothing
   * - Parallel fingers of the extracted core merged into m copies
     - 35.6 s of CPU instead of 61.8 s for a held run
     - Periods within 4e-6 of Magic's own netlist, in the design notes (Extracted fingers)
   * - The whole-circuit bench's 100 MHz clock inside the co-simulated logic instead of a pulse
       source with 100 ps edges
     - 145,659 time points instead of 690,387 for the conversion at tt, 5.4 CPU-minutes instead of
       36 to 44 minutes of wall time in the sign-off run
     - Counts 66,596 and 67,868 in both forms of the run at tt (design notes, Clock of the whole-circuit
       bench)
   * - KLU as the solver of the conversions
     - 155 s of CPU instead of 174 s for one conversion at tt
     - Edge counts equal to 4e-8
   * - Start-up and supply-current benches at a 5 ns step limit with KLU
     - 81 s instead of 208 s for the start-up bench at tt, 52 s for the supply-current bench
     - Settling times and amplitudes equal to 1 ns and 0.1 mV at the three corners, supply current
       125.479 against 125.476 uA

The whole-circuit bench keeps its 2 ns limit. At 5 ns, without the triangle source, it took 3.5
CPU-minutes but backed up behind the co-simulated logic eight times in one run. Three benches were
added in the round before: noise at three corners, the skewed-materials trim (six conversions at tt)
and the drawn core's own sign-off.

The clean-clone run
-------------------

A clean clone of commit faac304 ran ``bash .ci/run`` with an empty HOME under ``/usr/bin/time -v``
on an eight-core machine of the same kind, with nothing else running. It took 30 minutes of wall
time and 198 minutes of user CPU time (11,862 s, with 168 s of system time), and ended ``SIGNOFF
OPEN``. The specification check alone took 1,785 s. The run of commit 468a8ea before these changes
took 80 minutes and 407 CPU-minutes, so the CPU time is a little more than halved, and the bound of
about 300 CPU-minutes from the run of commit 651f4f7 (76 minutes on eight cores) is met.

The whole-circuit runs now take 374 to 456 s of wall time each, and the tail is the trim bench: its
eleven runs (three corners and eight mismatch samples) took 497 to 723 s each, with a load average
near 21 on the eight cores. One conversion took 652 s of wall time there, against 155 s on a
machine with a few other runs, because the runs share the cores. A machine half as fast
would take about an hour, well inside CI's limit of 120 minutes.

The run of commit 468a8ea, for comparison, shared the machine with two sweeps of our own at nice 19,
and its whole-circuit runs took 36 to 44 minutes each.

Longer sweeps
-------------

Sweeps that take longer than CI allows are make targets, and each records its output, command,
commit and wall time in ``doc/records`` through ``benches/record.py``.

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
     - the model bench at tt, which writes K
     - the generated files name it

The clean-clone run of a2912bf
------------------------------

A clean clone of commit a2912bf ran ``bash .ci/run`` with an empty HOME under ``/usr/bin/time -v``
on the same eight-core machine. It took 55 minutes 36 seconds of wall time and 343 user
CPU-minutes (20,590 s user and 339 s system), against 30 minutes and 198 CPU-minutes for faac304. So
the run is again well over the 30 minutes aimed at, though inside CI's 120 minutes. Four things were
added since that run:

- the flow bench, the stock OpenROAD flow of ts_logic, at 1,470 s wall and 2,210 s of CPU on two
  threads (``flow_wall_s`` and ``flow_cpu_s`` of that run). It started about 37 minutes into the run
  and ended it, so it alone sets about 25 minutes of the wall time;
- the model and agree benches at three corners, and the model fault's run of the model bench;
- the whole-circuit bench at a 1.25 ns step limit instead of 2 ns, with KLU (8.2 CPU-minutes at tt
  in a run of the deck alone);
- the logic's conversion arithmetic, now 747 cycles a conversion.

Starting the flow bench first, or running it on more threads, would take most of the wall time
back. Neither was tried in this run.

The clean-clone run of 47646b3
------------------------------

A clean clone of commit 47646b3 ran ``bash .ci/run`` with an empty HOME under ``/usr/bin/time -v``
on the eight-core machine, with nothing else of ours running. It took 21 minutes 37 seconds of wall
time and 127 user CPU-minutes (7,638 s user and 174 s system), and ended ``SIGNOFF OPEN`` with
``signoff run signoff/ts_core.toml`` at ``SIGNOFF PASS``. The specification check took 1,266 s. That
is within the 30 minutes aimed at. Against the run of a2912bf (55.6 minutes, 343 CPU-minutes) the
flow bench took 630 s of wall time and 909 s of CPU instead of 1,470 and 2,210 s, with the same flow
configuration and an RTL that differs only in the value of K. We have not found why. The rc bench
now also runs both networks held at each corner, two runs of about 35 s each, and every netlist
carries the G pieces' 80 body capacitors. Their cost was not measured apart.

The clean-clone run of 381137f
------------------------------

A clean clone of commit 381137f ran ``bash .ci/run`` with an empty HOME under ``/usr/bin/time -v``
on the eight-core machine, with nothing else of ours running. It took 28 minutes 30 seconds of wall
time and 172 user CPU-minutes (10,350 s user and 215 s system), and ended ``SIGNOFF OPEN`` with
``signoff run signoff/ts_core.toml`` at ``SIGNOFF PASS``. The specification check took 1,630 s and
the faults check 60 s. Against the run of 47646b3 (21.6 minutes, 127 CPU-minutes) every conversion
now waits 4,096 cycles instead of 1,024, about 31 us more of about 200 us, for the integrating
servo. The model fault's planted run now also rebuilds and extracts the core, and the servo loop
bench adds two AC runs a corner. Their cost was not measured apart. The flow bench took 752 s of
wall time and 1,115 s of CPU. The run is within the 30 minutes aimed at, with little to spare, and a
machine half as fast would take about an hour.


The clean-clone run of 68f84f0
------------------------------

A clean clone of commit 68f84f0 ran ``bash .ci/run`` with an empty HOME under the shell's ``time``
on the eight-core machine, with nothing else of ours running. It took 28 minutes 12 seconds of wall
time and 161 user CPU-minutes (9,645 s user and 198 s system), and ended ``SIGNOFF OPEN`` with
``signoff run signoff/ts_core.toml`` at ``SIGNOFF PASS``. The specification check took 1,604 s and
the faults check 64 s. The stability bench is now a command bench that runs the whole analog part
with the extracted core, two AC decks a corner of eight sweeps each, where the deck it replaced
simulated four blocks alone. Its cost was not measured apart. The flow bench took 800 s of wall time
and 1,212 s of CPU.
A second clean clone, of commit 6223433 (documents, records and the removal of one test's skip
since 68f84f0), ran the same way in 24 minutes 21 seconds of wall time and 137 user CPU-minutes,
exited 0 and gave the same figures in ``values.csv``.

The clean-clone run of 9d45f64
------------------------------

A clean clone of commit 9d45f64 ran ``bash .ci/run`` with an empty HOME under the shell's ``time``
on the eight-core machine, with one single-threaded curvature run of ours beside it at nice 19 for
part of the time. It took 25 minutes 55 seconds of wall time and 161 user CPU-minutes (9,675 s
user and 193 s system), exited 0 and ended ``SIGNOFF OPEN`` with ``signoff run
signoff/ts_core.toml`` at ``SIGNOFF PASS``. The specification check took 1,466 s and the faults
check 64 s. The new row rc_corner_crossings runs the rc bench at twelve more points; in a scratch
run of its twelve points alone (commit 8ca5c6c's circuit, eight at a time) they took 20.6 user
CPU-minutes.

The clean-clone run of c12a3f6
------------------------------

A clean clone of commit c12a3f6 ran ``bash .ci/run`` with an empty HOME under the shell's ``time``
on an eight-core machine of the same kind, with nothing else of ours running. It took 34 minutes 37
seconds of wall time and 217 user CPU-minutes (13,040 s user and 239 s system), exited 0 and ended
``SIGNOFF OPEN`` with ``signoff run signoff/ts_core.toml`` at ``SIGNOFF PASS``. The specification
check took 1,961 s and the faults check 94 s. That is over the 30 minutes aimed at, and inside the
240 CPU-minutes that 30 minutes on eight cores hold. Two things were added since the run of 9d45f64:

- the row model_agreement_crossings, which runs the agree bench at twelve more points. Those runs
  took 72 to 117 s of wall time each, with two ngspice runs of their own for part of it;
- the model's block deck takes each bridge port and the clamp and comparator at two offsets, with
  twelve bridge copies and eight bias sets instead of six and six. One block AC run took 7.7 to 9.4
  user seconds against 4.9 to 5.5 s before (one-off runs of one deck at ff, 125 C, 1.62 V), and one
  agree run at that point 104 user seconds against 84 to 95 s for commit e45fa82 in repeated runs on
  the same machine that day (72 s in the first of them), so runs of one bench here vary by about a
  fifth.

The benches start in the order of their rows. In this run the skew bench, 572 s long, started 1,387 s
into the specification check, after the agree crossings, and ran alone for its last 430 s; commit
482ebc3 moves its row first among the project's rows and the agree crossings last.

A clean clone of commit f46257e, the same circuit and benches with the skew row moved first and the
documents of c12a3f6's run, ran ``bash .ci/run`` the same way an hour later on the same machine. It
took 38 minutes 31 seconds of wall time and 264 user CPU-minutes (15,810 s user and 291 s system),
exited 0 with ``SIGNOFF OPEN`` and the same ``values.csv``. The specification check took 2,173 s and
the faults check 109 s. Every bench ran slower than an hour before with the same work: one trim
conversion 581 s against 500 s, the flow bench 1,071 s against 864 s, the skew bench 680 s against
572 s. The skew bench now started 1,107 s into the check, against 1,387 s, and the flow bench, which
starts where its row stands in the specification's part, at 1,100 s, set the end of the check. So on this machine the run
is over the 30 minutes aimed at, by 5 to 9 minutes, and its CPU time moved by a fifth between two
runs of the same work; the 12 agree crossings and the larger block deck added about 25
CPU-minutes of it (estimated from the one-off runs above, not measured apart in CI).
