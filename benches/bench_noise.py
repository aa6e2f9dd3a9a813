"""Noise bench: an estimate from .noise of the 64-period jitter and of the trimmed reading's spread at -40 C."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from thermosensor import curvature_constant, trim

from . import bench_trim, jitter, oscillator, tools, waveform

TRIM_SUPPLY_V = 1.8
READ_C = -40.0
BUDGET_3SIGMA_C = 0.65

# Two ngspice runs at a time keep the bench light beside the conversions of the sign-off run
PARALLEL_RUNS = 2

SWEEP_HZ = (200e3, 2.5e6, 461)
PROBE_OHM = 200e3
OPEN_OHM = 1e12
SETTLE_US = 30.0
MEASURE_FROM_US = 10.0

NETWORKS = {"h": 0, "g": 1}

# The broken loop is built of the schematic blocks, like the loop-gain bench
CORE = tools.ROOT / "spice" / "ts_core.spice"

COMMON = """.include {header}
.include {netlist}
.include {core}
.include {analog}
.include {drivers}
.temp {temp}
.param supply={supply}
.options num_threads=1

Vavdd avdd 0 {{supply}}
Iref avdd ibias 10u
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {{supply}}
"""

# Loop broken at the conveyor's y as in the loop-gain bench. Rshunt stands in for the clamp's
# conductance at the settled amplitude; its 1 F coupling keeps the operating point untouched.
BROKEN = """* {title}
""" + COMMON + """Ven en 0 {{supply}}
Vsel sel 0 {sel}
Xbias avdd 0 en ibias trim0 trim1 trim2 trim3 trim4 bias_ccii bias_vcm bias_comp bias_clamp ts_bias
Xvcm avdd 0 en bias_vcm vcm xref ts_vcm
Xccii avdd 0 en y_break x zn bias_ccii ts_ccii
Xbridge avdd 0 zn y x vcm xref sel ts_bridge
Xclamp avdd 0 zn vcm bias_clamp ts_clamp
Xservo avdd 0 zn vcm bias_clamp ts_servo
Xcomp avdd 0 en zn vcm bias_comp comp ts_comp
Xload comp avdd 0 bench_input
Cwire_zn zn 0 20f
Cwire_y y 0 15f
Cwire_x x 0 15f
Cwire_vcm vcm 0 30f
Cwire_xref xref 0 15f
Lbreak y y_break 1k
Cbreak probe y_break 1
Vprobe probe 0 dc 0 ac 1
Rshunt zn shunt {shunt}
Cshunt shunt vcm 1

.control
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
"""

LOOP = """ac lin {points} {start} {stop}
let loop_re = real(v(y) / v(y_break))
let loop_im = imag(v(y) / v(y_break))
wrdata {file} loop_re loop_im
"""

PROBE = LOOP.format(points=SWEEP_HZ[2], start=SWEEP_HZ[0], stop=SWEEP_HZ[1], file="loop_open.txt") + \
    f"alter rshunt = {PROBE_OHM}\n" + \
    LOOP.format(points=SWEEP_HZ[2], start=SWEEP_HZ[0], stop=SWEEP_HZ[1], file="loop_probe.txt")

# ptspersum 1 keeps every device's density; the spectral plot is the one before the integrated one
NOISE = """noise v(y) vprobe lin 3 {low} {high} 1
setplot previous
wrdata noise.txt all
""" + LOOP.format(points=41, start="{low}", stop="{high}", file="loop_shunted.txt")

# Closed loop, started by the enable step alone, for the settled amplitude at y and the period
SETTLED = """* {title}
""" + COMMON + """Vsel sel_l 0 {sel}
Ven en_l 0 pwl(0 0 100n 0 100.1n {{supply}})
Xen en_l en avdd 0 bench_buffer
Xsel sel_l sel avdd 0 bench_buffer
Xanalog avdd 0 en sel ibias trim0 trim1 trim2 trim3 trim4 comp ts_analog
Xload comp avdd 0 bench_input

.control
save v(xanalog.y) v(xanalog.zn) v(xanalog.vcm)
tran 1n {stop}u 0 2n
let zn_swing = v(xanalog.zn) - v(xanalog.vcm)
set wr_singlescale
set wr_vecnames
wrdata settled.txt v(xanalog.y) zn_swing
.endc
.end
"""

# The comparator alone, balanced, where its latch sits at the trip point. Input noise below the
# window's rate shifts both edges of a window alike, and the cell is far slower than 100 MHz.
COMPARATOR = """* {title}
.include {header}
.include {netlist}
.temp {temp}
.param supply={supply}
.options num_threads=1

Vavdd avdd 0 {{supply}}
Ven en 0 {{supply}}
Ibias bias 0 5u
Vinn inn 0 {{supply/2}}
Vinp inp 0 {{supply/2}} ac 1
Xcomp avdd 0 en inp inn bias comp ts_comp
Cload comp 0 10f

.control
noise v(xcomp.nega, xcomp.negb) vinp dec 20 {low} {high}
echo comparator_input_rms = $&inoise_total
.endc
.end
"""
COMPARATOR_BAND_HZ = (10e3, 100e6)


def deck(template, folder, title, temp_c, supply_v, network, **fields):
    env = oscillator.environment(core=False)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    text = template.format(title=title, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                           drivers=oscillator.DRIVERS, core=CORE, **oscillator.LEVELS, temp=temp_c, supply=supply_v,
                           sel=0 if NETWORKS[network] == 0 else "{supply}", **fields)
    (folder / "run.sp").write_text(text)
    tools.run(["ngspice", "-b", "run.sp"], folder, "run.log")
    return folder


def point(name, temp_c, supply_v, network):
    """Window jitter of one network at one temperature and supply, with the figures behind it."""
    base = tools.work_dir() / "noise" / f"{name}_{network}"
    title = f"{name} {network}: {temp_c} C, {supply_v} V"

    # Clamp stand-in from two loop sweeps
    probe = deck(BROKEN, base / "probe", title, temp_c, supply_v, network, shunt=OPEN_OHM, analyses=PROBE)
    frequency, loop_open = jitter.complex_table(probe / "loop_open.txt", "loop")
    _, loop_probe = jitter.complex_table(probe / "loop_probe.txt", "loop")
    linear = jitter.linearise(frequency, loop_open, loop_probe, 1 / PROBE_OHM)

    # Noise at y with the stand-in in place, and the loop again as a check
    low, high = 0.98 * linear.frequency, 1.02 * linear.frequency
    noise = deck(BROKEN, base / "noise", title, temp_c, supply_v, network, shunt=1 / linear.conductance,
                 analyses=NOISE.format(low=low, high=high))
    frequency, loop = jitter.complex_table(noise / "loop_shunted.txt", "loop")
    f0, gain = jitter.zero_phase(frequency, loop)
    if abs(gain - 1) > 0.01 or abs(f0 / linear.frequency - 1) > 0.002:
        raise jitter.JitterError(f"{title}: the shunted loop has gain {gain:.4f} at {f0:.0f} Hz, "
                                 f"expected 1 at {linear.frequency:.0f} Hz")
    names, columns = noise_table(noise / "noise.txt")
    density = float(math.sqrt(sum(d ** 2 for d in columns["onoise_spectrum"]) / len(columns["onoise_spectrum"])))
    shares = jitter.block_shares(names, [columns[n][1] for n in names])
    devices = jitter.device_shares(names, [columns[n][1] for n in names])

    # Settled amplitude and period
    settled = deck(SETTLED, base / "settled", title, temp_c, supply_v, network, stop=SETTLE_US)
    times, vectors = waveform.read(settled / "settled.txt", ["v(xanalog.y)", "zn_swing"])
    amplitude, period = jitter.fundamental(times, vectors["v(xanalog.y)"], MEASURE_FROM_US * 1e-6)
    late, _ = jitter.fundamental(times, vectors["v(xanalog.y)"], (SETTLE_US + MEASURE_FROM_US) / 2 * 1e-6)
    if abs(late / amplitude - 1) > 0.02:
        raise jitter.JitterError(f"{title}: the amplitude at y still moves ({amplitude:.4f} then {late:.4f} V)")

    swing, _ = jitter.fundamental(times, vectors["zn_swing"], MEASURE_FROM_US * 1e-6)

    window = jitter.WINDOW_PERIODS * period
    return {
        "slew": 2 * math.pi * swing / period,
        "jitter": jitter.window_jitter(density, amplitude, linear.phase_slope, window),
        "window": window,
        "period": period,
        "amplitude": amplitude,
        "density": density,
        "slope": linear.phase_slope,
        "linear_frequency": linear.frequency,
        "clamp_ohm": 1 / linear.conductance,
        "shares": shares,
        "devices": devices,
    }


def comparator(name, temp_c, supply_v):
    """Input-referred RMS noise of ts_comp at its trip point over COMPARATOR_BAND_HZ."""
    env = oscillator.environment(core=False)
    folder = tools.work_dir() / "noise" / f"{name}_comp"
    folder.mkdir(parents=True, exist_ok=True)
    low, high = COMPARATOR_BAND_HZ
    (folder / "run.sp").write_text(COMPARATOR.format(title=f"{name} comparator: {temp_c} C, {supply_v} V",
                                                     header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                                     temp=temp_c, supply=supply_v, low=low, high=high))
    log = tools.run(["ngspice", "-b", "run.sp"], folder, "run.log")
    rms = tools.figures(log, ["comparator_input_rms"])["comparator_input_rms"]
    if not (math.isfinite(rms) and rms > 0):
        raise jitter.JitterError(f"{name}: comparator input noise is {rms!r}")
    return rms


def noise_table(path):
    """Every vector of a wrdata file of the noise plot, by name (the scale's repeat left out)."""
    if not path.is_file():
        raise jitter.JitterError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise jitter.JitterError(f"{path} holds no data")
    names = lines[0].split()
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise jitter.JitterError(f"{path}: a line is not numeric ({error})") from None
    if any(len(row) != len(names) for row in rows) or "onoise_spectrum" not in names:
        raise jitter.JitterError(f"{path}: the columns do not match the header or the spectrum is missing")
    columns = {name: [row[i] for row in rows] for i, name in enumerate(names)}
    return [n for n in names[1:] if n != "frequency"], columns


def main():
    corner_supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(corner_supply):
        raise tools.RunError("SIGNOFF_VDD is not set")
    conditions = {"27": (27.0, TRIM_SUPPLY_V), "125": (125.0, TRIM_SUPPLY_V), "m40": (READ_C, corner_supply)}
    jobs = {(key, network): (key, temp, supply, network) for key, (temp, supply) in conditions.items()
            for network in NETWORKS}
    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {key: pool.submit(point, *args) for key, args in jobs.items()}
        comparators = {key: pool.submit(comparator, key, *condition) for key, condition in conditions.items()}
        results = {key: future.result() for key, future in futures.items()}
        comparators = {key: future.result() for key, future in comparators.items()}

    rho = {key: results[key, "h"]["period"] / results[key, "g"]["period"] for key in conditions}
    relative = {key: jitter.ratio_sigma(results[key, "h"]["jitter"], results[key, "h"]["window"],
                                        results[key, "g"]["jitter"], results[key, "g"]["window"])
                for key in conditions}
    sensitivity = jitter.reading_sensitivity(rho["27"], rho["125"], rho["m40"], curvature_constant.K_PER_C)
    sigmas = [relative["27"], relative["125"], relative["m40"]]
    conversions = trim.TRIM_CONVERSIONS
    total = jitter.reading_sigma(sensitivity, sigmas, conversions)
    one_conversion = jitter.reading_sigma(sensitivity, sigmas)
    read_only = abs(sensitivity[2] * sigmas[2])
    trim_only = math.hypot(sensitivity[0] * sigmas[0], sensitivity[1] * sigmas[1])

    print("Estimate from .noise of the broken loop with the clamp linearised, which leaves out flicker noise "
          "folded up by the clamp, the cyclostationary noise of the large swing and the comparator's noise at its edges. "
          f"spread_3sigma_c averages the trim procedure's {trim.TRIM_CONVERSIONS} conversions at each trim point "
          "and takes one conversion at -40 C")
    for (key, network), result in results.items():
        print(f"jitter_{network}_{key}_ns = {result['jitter'] * 1e9:.3f}")
    for (key, network), result in results.items():
        print(f"density_{network}_{key}_nv = {result['density'] * 1e9:.2f}")
        print(f"amplitude_y_{network}_{key}_v = {result['amplitude']:.4f}")
        print(f"phase_slope_{network}_{key} = {result['slope']:.4f}")
        print(f"clamp_{network}_{key}_kohm = {result['clamp_ohm'] / 1e3:.1f}")
        print(f"linear_period_ratio_{network}_{key} = {result['period'] * result['linear_frequency']:.4f}")
    for block, share in sorted(results["m40", "h"]["shares"].items(), key=lambda item: -item[1]):
        if share >= 0.01:
            print(f"share_{block}_pct = {100 * share:.1f}")

    # Noise kinds and the largest devices, H at -40 C
    devices = results["m40", "h"]["devices"]
    for kind in ("thermal", "flicker", "other"):
        print(f"share_{kind}_pct = {100 * sum(v for (_, k), v in devices.items() if k == kind):.1f}")
    for (device, kind), share in sorted(devices.items(), key=lambda item: -item[1])[:8]:
        print(f"share_{device.replace('.', '_')}_{kind}_pct = {100 * share:.2f}")
    # Two edges a window, each moved by the comparator's noise over the slew of zn
    for (key, network), result in results.items():
        edges = math.sqrt(2) * comparators[key] / result["slew"]
        share = edges ** 2 / (edges ** 2 + result["jitter"] ** 2)
        print(f"comparator_window_{network}_{key}_ns = {edges * 1e9:.4f}")
        print(f"comparator_share_{network}_{key}_pct = {100 * share:.3f}")
    for key in conditions:
        print(f"comparator_input_{key}_uv = {comparators[key] * 1e6:.1f}")
    for key in conditions:
        print(f"ratio_sigma_{key}_ppm = {1e6 * relative[key]:.1f}")
    print(f"spread_read_3sigma_c = {3 * read_only:.3f}")
    print(f"spread_trim_one_conversion_3sigma_c = {3 * trim_only:.3f}")
    print(f"spread_trim_3sigma_c = {3 * trim_only / math.sqrt(conversions):.3f}")
    print(f"spread_one_conversion_3sigma_c = {3 * one_conversion:.3f}")
    print(f"trim_conversions = {conversions}")
    print(f"spread_3sigma_c = {3 * total:.3f}")
    print(f"noise_seconds = {time.perf_counter() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (tools.RunError, jitter.JitterError, waveform.WaveformError, OSError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)
