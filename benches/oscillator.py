"""Conversion runs of the analog part with the logic in d_cosim, for the command benches."""

import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from thermosensor import counting

from . import tools, waveform

LOGIC_VVP = tools.ROOT / "build" / "cosim" / "ts_logic_clocked.vvp"
DRIVERS = tools.ROOT / "benches" / "common" / "drivers.spice"
LEVELS = {"analog": tools.ROOT / "spice" / "ts_analog.spice"}

# ts_logic_clocked: first rising clock edge at CLOCK_PHASE_NS + 5 ns, and its settling wait
CLOCK_START_S = 7.5e-9
WAIT_CYCLES = 4096

DECK = """* {title}
.include {header}
.include {netlist}
.include {analog}
.include {drivers}
.temp {temp}
.param supply={supply}
* KLU gives the same edge times to 4e-8 and 11 % less CPU than the default solver
.options num_threads=1 klu

Vavdd avdd 0 {{supply}}
Vavss avss 0 0
Iref avdd ibias 10u
{trim}
Xanalog avdd avss en sel ibias trim0 trim1 trim2 trim3 trim4 comp ts_analog
Xload comp avdd avss bench_input

* Logic in d_cosim with its own clock, reaching the analog part through real drivers
.model logic_core d_cosim simulation="ivlng" sim_args=["{vvp}"]
.model to_digital adc_bridge in_low={{supply/2}} in_high={{supply/2}}
.model to_analog dac_bridge out_low=0 out_high={{supply}} t_rise=0.1n t_fall=0.1n
Acomp [comp] [comp_d] to_digital
Alogic [comp_d] [en_d sel_d done_d] logic_core
Aout [en_d sel_d done_d] [en_l sel_l done] to_analog
Xen en_l en avdd avss bench_buffer
Xsel sel_l sel avdd avss bench_buffer
Rdone done 0 1meg

.control
save v(comp) v(sel) v(done)
stop when v(done) > {half}
{stop_sel}
* A 5 ns step limit moves rho by 6e-6 against 2 ns at tt, which is 0.02 C, and saves a third of the run
tran 1n {stop_us}u 0 5n
set wr_singlescale
set wr_vecnames
wrdata {wave} v(comp) v(sel)
.endc
.end
"""


# The analog part as a conversion places it, with en and sel from the bench's drivers. Benches that hold
# sel keep this order of instances, so that a mismatch seed draws the same die as in a conversion.
HELD = """* {title}
.include {header}
.include {netlist}
{core_include}.include {analog}
.include {drivers}
.temp {temp}
.param supply={supply}
.options num_threads=1

Vavdd avdd 0 {{supply}}
Vavss avss 0 0
Iref avdd ibias 10u
{trim}
Xanalog avdd avss en sel ibias trim0 trim1 trim2 trim3 trim4 comp ts_analog
Xload comp avdd avss bench_input
Ven en_l 0 {enable}
Vsel sel_l 0 {{supply*{select}}}
Xen en_l en avdd avss bench_buffer
Xsel sel_l sel avdd avss bench_buffer
"""


def held_deck(title, header, netlist, temp, supply, select, code=16, core=None, analog=None,
              enable="{supply}"):
    """The head of a deck that runs the analog part with sel held at select (0 for H, 1 for G)."""
    return HELD.format(title=title, header=header, netlist=netlist, core_include=f".include {core}\n" if core else "",
                       analog=analog or LEVELS["analog"], drivers=DRIVERS, temp=temp, supply=supply,
                       trim=trim_lines(code), enable=enable, select=select)


@dataclass
class Conversion:
    temp_c: float
    supply_v: float
    high: counting.Window
    generic: counting.Window
    logic_count_h: int
    logic_count_g: int
    folder: Path
    seconds: float = 0.0
    points: int = 0

    @property
    def exact_rho(self):
        """count_h over count_g from interpolated edge times, without quantisation."""
        return self.high.exact_count / self.generic.exact_count


def environment(core=True):
    """signoff's variables; core=False for a bench that builds its loop from the schematic blocks."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise tools.RunError(f"not run by signoff: {', '.join(missing)} unset")
    # The core comes from signoff's netlist (extracted where it has a layout), never from spice/
    if core and not tools.defines_subckt(os.environ["SIGNOFF_NETLIST"], "ts_core"):
        raise tools.RunError("signoff's netlist has no ts_core: the bench's cell list must name it")
    return {name: os.environ[name] for name in names}


def trim_lines(code):
    if not 0 <= code <= 31:
        raise ValueError(f"bias trim code {code} is outside 0..31")
    return "\n".join(f"Vtrim{bit} trim{bit}_source 0 {{supply*{(code >> bit) & 1}}}\nRtrim{bit} trim{bit}_source trim{bit} 1k"
                     for bit in range(5))


def read_results(path):
    if not path.is_file():
        raise tools.RunError(f"{path} is missing: the logic did not run")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) (-?[0-9.]+)", line.strip())
        if not match:
            raise tools.RunError(f"{path}: unparsed line {line!r}")
        found[match[1]] = float(match[2])
    return found


def comparator_edges(path, supply_v):
    """Rising comparator edges of a wrdata file, and its number of time points."""
    times, vectors = waveform.read(path, ["v(comp)"])
    edges = waveform.crossings(times, vectors["v(comp)"], supply_v / 2, hysteresis=0.1 * supply_v)
    return list(edges), len(times)


def enable_cycle(enable_time_ns, clock_start):
    """The clock cycle whose register update raised en."""
    return round((enable_time_ns * 1e-9 - clock_start) / counting.CLOCK_PERIOD_S)


# The slowest conversion (125 C at the slow corner) ends near 350 us; the deck stops at done anyway
def run(name, temp_c, supply_v, code=16, stop_us=400.0, high_only=False):
    """One conversion in its own folder; counts formed by the count model from interpolated edges."""
    env = environment()
    if not LOGIC_VVP.is_file():
        raise tools.RunError(f"{LOGIC_VVP} is missing: run make first")
    folder = tools.work_dir() / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("logic_results.txt", "wave.txt"):
        (folder / stale).unlink(missing_ok=True)
    deck = DECK.format(title=f"{name}: conversion at {temp_c} C, {supply_v} V, code {code}",
                       header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], drivers=DRIVERS, **LEVELS,
                       temp=temp_c, supply=supply_v, trim=trim_lines(code), vvp=LOGIC_VVP, half=supply_v / 2,
                       stop_sel=f"stop when v(sel) > {supply_v / 2}" if high_only else "", stop_us=stop_us,
                       wave="wave.txt")
    (folder / "run.sp").write_text(deck)
    started = time.perf_counter()
    tools.run(["ngspice", "-b", "run.sp"], folder, "run.log")
    seconds = time.perf_counter() - started

    results = read_results(folder / "logic_results.txt")
    edges, points = comparator_edges(folder / "wave.txt", supply_v)
    if "enable_time_ns" not in results:
        raise tools.RunError(f"{folder}: the logic never raised en")
    enabled = enable_cycle(results["enable_time_ns"], CLOCK_START_S)
    if high_only:
        high = counting.window(edges, CLOCK_START_S, enabled + WAIT_CYCLES)
        return Conversion(temp_c, supply_v, high, None, None, None, folder, seconds, points)
    if results.get("error", 1) != 0 or "count_g" not in results:
        raise tools.RunError(f"{folder}: the logic ended with error or without counts")
    high, generic = counting.conversion(edges, CLOCK_START_S, enabled, wait_cycles=WAIT_CYCLES)
    return Conversion(temp_c, supply_v, high, generic, int(results["count_h"]), int(results["count_g"]), folder,
                      seconds, points)


def run_all(jobs):
    """Several conversions at once, each a single-threaded ngspice in its own folder.

    jobs maps a key to the arguments of run(); the results come back under the same keys.
    """
    # CONVERSION_JOBS caps the runs at once on a shared machine
    workers = min(len(jobs), int(os.environ.get("CONVERSION_JOBS", len(jobs))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run, *args) for key, args in jobs.items()}
        return {key: future.result() for key, future in futures.items()}
