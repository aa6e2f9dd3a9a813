Model fault
===========

The planted fault for the model rows is ``rp_units_crossed``. It crosses the first Rp units of the
two networks: in ``layout/ts_core.py`` the H bar and the G unit of the first P block swap their far
nodes (ph1 and pg1), and the bridge schematic is entered the same way, with the H chain's first unit
as four res_generic_po pieces from y to ph1 and the G chain's as one res_high_po bar from y to pg1.
Both units are 20 kOhm at 27 C and tt, so every arm keeps its value at the trim points and only the
temperature behaviour of the two Rp arms changes. Each Rp then holds one unit of the other material.

Model fault on the drawn core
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
