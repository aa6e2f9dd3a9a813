# noughtpoint-thermosensor

An on-die temperature and RC-corner monitor for SKY130, delivered as a hard macro for an automotive
motor-control chip. A Wien bridge oscillator around a second-generation current conveyor (CCII+) runs
in turn on two resistor sets of equal nominal value, one of res_high_po (H) and one of res_generic_po
(G). Both share one pair of MIM capacitors, the conveyor, the clamp and the comparator, so the ratio of
the two periods depends only on the different temperature coefficients of the two films. The logic
counts 64 periods of each network with a 100 MHz clock, divides the counts and inverts the ratio to a
12-bit temperature code with a trimmed gain and offset and a fixed second-order term. The H period on
its own reads the die's RC corner. After a two-point trim at 27 and 125 C the code is meant to hold
2.5 C from -40 to 125 C on a 1.62 to 1.98 V supply.

```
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
 | ts_ccii  y->x, Iz=+Ix  |      ts_core = ts_ccii + ts_bridge + ts_clamp, drawn in layout/ts_core.py
 +--+---------------------+      ts_analog = every analog block
    | zn
 +--v-------+   +----------+
 | ts_clamp |   | ts_servo | DC servo, proportional and integrating, holds zn's mean at vcm
 +----------+   +----------+
   replica-biased MOS clamp to vcm
```

## Results

The figures below come from the clean-clone run of `.ci/run` at commit c12a3f6 (`signoff run
signoff/thermosensor.toml`). ts_core runs as drawn and extracted, the other blocks from their
schematics, every netlist with the G pieces' body capacitance, at the corners tt = tt/1.8 V/27 C,
slow = ss/res and cap high/1.62 V/-40 C and fast = ff/res and cap low/1.98 V/125 C. Rows marked open
are in `signoff/pending` with their reason. `doc/datasheet.rst` has every row.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Error at -40 C after the 27/125 C trim (C) | +-2.5 | -0.56 | -0.88 | -1.19 | met |
| The same with mismatch, 8 samples at tt (C) | +-2.5 | -0.88 to 0.00 | | | met |
| Supply change 1.62 to 1.98 V after trim (C) | +-0.5 | +1.06 | | | open |
| Start-up from en, worse network (us) | 30 | 1.26 | 2.44 | 1.17 | met |
| RC read from the H period (%) | +-3 | 0.00 | -0.60 | 1.44 | met |
| The same at 1.62 and 1.98 V crossed with -40 and 125 C (%) | +-3 | -0.12 to +0.24 | -1.09 to -0.60 | +0.94 to +2.09 | met |
| Worst phase margin of the analog loops, in place on the drawn core (deg) | 60 min | 60.8 | 60.4 | 62.1 | met |
| The same, vcm buffer and xref replica alone (deg) | 60 min | 68.7 | 73.4 | 63.8 | met |
| Phase margin of the zn servo's loop (deg) | 60 min | 72.3 | 72.6 | 71.4 | met |
| avdd current at code 16 (uA) | 150 | 142.4 | 140.5 | 149.3 | met |
| Whole circuit reads 27 C with the typical codes (C) | +-2.5 | 0.00 | | | met |
| Logic count against the simulated 64-period time (half-cycles) | +-2 | 0.35 | 0.48 | 0.20 | met |
| Logic bench failures, vectors, unknown outputs after reset | 0, 1000 min, 0 | 0, 1313, 0 | | | met |
| Routed logic: violations, worst slack at slow and fast (ns) | 0, 0 min, 0 min | 0, 0.486, 0.103 | | | met |
| 3-sigma reading spread from oscillator noise, 16 trim conversions, an estimate (C) | 0.65 | 2.33 | 2.18 | 2.56 | open |
| Error at -40 C with the two materials skewed apart (C) | +-2.5 | +3.81 and -6.44 | | | open |
| Model: ratio residual (% of span) | 0.6 | 0.056 | 0.158 | 0.069 | met |
| Model: error after trim, stretch (C) | +-1 | +0.13 | -0.44 | -0.19 | met, printed |
| Model against the extracted core (%) | +-0.1 | +0.015 | +0.081 | +0.014 | met |
| The same at 1.62 and 1.98 V crossed with -40 and 125 C (%) | +-0.1 | +0.005 to +0.017 | +0.022 to +0.081 | -0.037 to +0.014 | met |

The drawn core's conveyor phase margin (`signoff run signoff/ts_core.toml`, same CI run) passes its
row of 60 degrees with 61.90, 60.66 and 64.25 degrees at tt, slow and fast, with vcm and xref from ideal
sources. The stability bench of the main configuration measures each loop of the conveyor, the vcm
buffer and the xref replica in place, broken inside its block by double injection with every other
loop closed, the oscillator opened at z and the top level's 10 fF of estimated wire on zn, vcm and xref
(`spice/ts_analog.spice`). The three planted faults
(a crossed pair of Rp units for the model, Rx returned to vcm, a window one period short) are each
caught by the faults check of the same run.

Design-review rows of the project, from the same run:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| d ln(rho)/dT at 27 C (%/K), DR1 | -0.0418 to -0.0342 | -0.0360 | | |
| zn - vcm at DC (mV), DR2 | +-50 | -1.0 | 0.4 | -2.7 |
| Small-signal loop gain, H and G at codes 16 and 0, DR5 | 1.15 min | 1.272 | 1.248 | 1.247 |
| y-to-x gain deviation over vcm +-0.16 V (%), DR6 | 2 | 0.19 | 0.77 | 1.01 |
| Settled zn amplitude on H (V), DR6 | 0.15 to 0.35 | 0.284 | 0.299 | 0.258 |
| Conveyor y-to-z lag at 1 MHz (deg), DR8 | 0.5 | -0.13 | -0.44 | 0.29 |
| rho of the held networks against their resistors' own ratio (%), DR26, DR29 | +-0.3 | 0.056 | | |
| Worst switch resistance as a share of its arm (%) | 0.1 | 0.041 | 0.072 | 0.040 |
| Comparator hysteresis (mV) | 30 | 20.0 | 17.7 | 7.5 |

The loop gain, follower, lag and switch rows come from benches built of the schematic blocks
(`core_rows_on_schematic` in `signoff/pending`). The RC row also holds at every crossing of 1.62 and
1.98 V with -40 and 125 C at the three corners, with the top level's estimated wire (row
`rc_corner_crossings`, worst +2.09 % at fast transistors, 125 C and 1.62 V), and so does the model's
agreement with the extracted core (row `model_agreement_crossings`, worst +0.081 % at slow, -40 C and
1.62 V). The specification judges the supply change
and the supply current at typical process alone, and the supply current's slow and fast figures
are printed by a stretch row. The supply change at slow and fast is the recorded sweep of
`make supply-corners` (`doc/records/supply_corners.txt`, on the circuit of commit 68f84f0: +2.22 C at
slow and -0.47 C at fast, not taken again since, design notes, Supply change at the other corners).

## Using it

The project needs the `signoff` command of this machine, ngspice 45 with Icarus co-simulation
(`ivlng`), Icarus Verilog, Python 3 with the packages of `requirements.txt`, the sky130A kit under
`$PDK_ROOT`, and in `$PYTHON_EXE` a Python with the klayout module for the layout script. `signoff`
is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. The
drawn core, `signoff run signoff/ts_core.toml`, passes. The whole circuit, `signoff run
signoff/thermosensor.toml`, ends `SIGNOFF OPEN` until every open item is closed.

On a fresh machine, two commands do everything:

| Command | What it does |
|---|---|
| `make run` | builds the logic for co-simulation and runs one conversion of the whole circuit at typical. It prints the conversion's progress as the logic sees it (en raised, the end of the H window, the code) every 20 us of simulated time, and then the temperature code (`temp_code`, in 1/16 C) and its error. With the 1.25 ns step limit it took 11 min 35 s wall and 11.1 CPU-minutes with the sparse solver on this machine, shared with other runs (commit c748f5d), and the deck's ngspice alone took 8.2 CPU-minutes with KLU, which the bench now uses. `make test` (`.ci/run`) took 34.6 minutes and 217 CPU-minutes on 8 cores at commit c12a3f6 (doc/simulation_time.rst) |
| `make test` | builds everything, runs the Python tests, prints `signoff/pending`, signs off the drawn core with `signoff run signoff/ts_core.toml` and then runs `signoff run signoff/thermosensor.toml` |

The kit's res_generic_po model carries no capacitance to the substrate, and Magic extracts none
for a resistor's body, although the film sits on field oxide like res_high_po. `make build` therefore
adds the kit's poly-over-field capacitor (sky130_fd_pr__model__parasitic__cap_p2ps), half of each
piece's area at each end, to every res_generic_po piece of the bridge schematic and of the extracted
core (`benches/body_capacitance.py`), and every bench simulates those netlists. LVS compares the
layout with the plain schematic.

The logic goes through the kit's stock OpenROAD flow (`$FLOW_HOME`, platform sky130hd) by
`python3 flow/run_flow.py`, which is the `flow` bench of `signoff/thermosensor.toml`. The design's
`flow/config.mk` and `flow/constraint.sdc` set a 100 MHz clock with 5 % early and late derates on
cells and nets, and the flow repairs and times the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty views together. The run folder is `build/flow`, emptied at every run. After
routing, the script runs the flow's KLayout DRC on one thread and prints `violations` (detailed
routing, antenna and DRC) and `slack_slow_ns` and `slack_fast_ns`, each the worse of setup and
hold at that corner. A missing or unreadable report fails the bench. The bench run at commit f82f0bf took
25.5 minutes and 42.6 CPU-minutes on two threads, about 13.5 minutes of it in detailed routing. In
the clean-clone CI run of commit 9d45f64 it took 654 s of wall time and printed 0 violations,
0.486 ns at slow and 0.103 ns at fast. To run it alone:
`signoff sim signoff/thermosensor.toml flow`.

`.ci/run` installs what these use and calls `make test`. Longer sweeps are make targets that record
their output in `doc/records`: `make mismatch-32` (the trim bench on 32 mismatch samples at tt),
`make supply-corners` (the supply bench at slow and fast) and `make crossings` (each block's short
benches at three crossing cases). `make curvature` rewrites K from the model bench at tt.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, with the reason for each size beside the device |
| `layout/` | the klayout.db script of the drawn core, its picture, and the merge of Magic's parallel fingers |
| `analysis/` | analysis-only runs behind the design notes: the period accounting, the per-die figures, and `analysis/schematic.toml`, which runs the main benches on the schematic core |
| `model/` | the Verilog-A model of the oscillator, compiled by OpenVAF in the model bench |
| `flow/` | the stock OpenROAD flow's configuration and constraints for ts_logic, and the script that runs it |
| `rtl/` | the logic, synthesisable SystemVerilog |
| `tb/` | the Icarus benches and the co-simulation wrappers of the logic |
| `benches/` | ngspice decks of the sign-off and block benches, and beside them the Python package of the command benches: their measurements, the model's fit and the generators of the constants |
| `thermosensor/` | Python, the product: the bit-exact reference arithmetic, the count model and the trim procedure, with the generated constants that they use |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet (`doc/datasheet.rst`) with its table generator and plot scripts, the design review table and the design notes |

## Interface

| Pin | Direction | Meaning |
|---|---|---|
| avdd, avss | supply | analog supply, 1.62 to 1.98 V |
| dvdd, dvss | supply | logic supply |
| ibias | input | 10 uA reference current into the pin |
| clk | input | 100 MHz clock |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge starts one conversion |
| bias_trim[4:0] | input | conveyor bias, (48 + code)/64 of nominal, code 16 for the accuracy rows |
| gain[15:0] | input | G, signed, 1/4 C per unit of the period ratio |
| offset[15:0] | input | O, signed, 1/16 C (covers +-2048 C) |
| temp[11:0] | output | temperature, signed, 1/16 C |
| count_h, count_g[17:0] | output | 64-period lengths in quarter half-cycles of clk |
| done | output | the conversion has ended |
| error | output | a period was missing for 1,024 cycles, a window saturated, or count_g was zero |

The temperature is the root of T = O + G (rho - 1) + K (T - 27)(T - 125), where rho = count_h/count_g
and K is fixed at 2277 x 2^-20 per C. `make curvature` takes it from the model at typical: the
model bench fits the Verilog-A model's parameters from block runs at tt, sweeps it from -40 to 125 C,
fits the period ratio with a quadratic and writes `rtl/ts_curvature.svh` for the logic and
`thermosensor/curvature_constant.py` for the reference arithmetic. The curvature bench, which holds
sel on each network of the extracted core at eight temperatures, gives the circuit's own K, code 2330
at tt (commit 9d45f64), 2.3 % above the model's (design notes, K from the model). The RC product of the H network is read as count_h x 1.25 ns / (64 x 2 pi x k0),
where k0 is the ratio at tt and 27 C of the simulated period to 2 pi sqrt(Rz Rp Cs Cp) of the H
network. `python3 -m benches.typical` writes it to `thermosensor/rc_constant.py` from the rc bench at
tt (0.94219 on the extracted core at commit 9d45f64).

## Trim

Each die is trimmed from its conversions at 27 and 125 C. A production line writes the count_h and
count_g pins of every conversion into a CSV file and runs

    python3 -m thermosensor.trim dies.csv -o codes.csv

which writes the offset and gain codes of each die. The input holds one row a conversion under a
header line that names at least the columns die, temp_c, count_h and count_g, in any order (other
columns are ignored). temp_c is 27 or 125, and the counts are the pins' values in decimal, from 1 to
262143. Blank lines and lines starting with `#` are skipped. All rows of a die must be together, in
any order of temperature, and a die may hold several conversions at each point. We should take
`thermosensor.trim.TRIM_CONVERSIONS` (16) a point, because the oscillator's noise in the two trim
points reaches the reading at -40 C about twice as strongly as the noise of the reading's own
conversion. `--conversions 16` makes the command refuse a die with another number. For example,
the conversions at 27 and 125 C of the trim bench at tt (`signoff sim signoff/thermosensor.toml trim
--corner tt --samples 0`, in the clean-clone CI run of commit 9d45f64) put these counts on the pins

    die,temp_c,count_h,count_g
    D001,27,65080,65048
    D001,125,68984,71020

and the command writes

    die,offset,gain
    D001,458,-13443

The counts of each network at a point are summed before the ratio is formed, so 16 conversions act
as one long window. Offset and gain are the signed codes of the offset and gain pins, in 1/16 C and
1/4 C per unit of the period ratio.

A die is refused, with the file, the line and the reason on standard error, when a row of it misses
a column or has an extra one, holds text, a fraction, a zero or a negative count, or a temperature
other than 27 or 125 C. It is also refused when it lacks one of the two points, when its ratio rises
from 27 to 125 C (the temperatures, or H and G, are swapped), when its codes fall outside the pins'
range, and when its rows are split by another die's, since we cannot tell which of the two runs is
the right one. A line without a die id belongs to no die and is refused on its own. The other dies
are still trimmed and written. An empty file, or a header without one of the four columns, is
refused as a whole, and the codes file is then written with its header alone so that no stale file
is left. The command ends with a one-line summary on standard error, and exits with status 1 when
anything was refused.

`thermosensor.trim.solve` does the arithmetic for the benches. It takes count_h and count_g at 27 C
and at 125 C, each one conversion or a list of successive ones, and returns the codes. The benches
pass single conversions, since repeated conversions of a noiseless simulation are identical. The
codes of the typical die used by the whole-circuit bench are written by `python3 -m
benches.typical` from the trim bench at tt.
