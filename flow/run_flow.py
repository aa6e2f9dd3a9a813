#!/usr/bin/env python3
"""ts_logic through the stock OpenROAD flow, routed, then the flow bench's figures from its reports."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
DESIGN = "sky130hd/ts_logic/base"
THREADS = 2
TIMEOUT_S = 3600


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is unset or holds no flow Makefile")
    return Path(home)


def one_thread_drc_deck(home):
    # The platform's deck asks for four threads; KLayout's DRC runs on one thread on these machines
    deck = home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    text = deck.read_text()
    if len(re.findall(r"^threads\(\d+\)", text, re.M)) != 1:
        raise FlowError(f"{deck} has no single threads() line to set")
    copy = WORK / "sky130hd_one_thread.lydrc"
    copy.write_text(re.sub(r"^threads\(\d+\)", "threads(1)", text, flags=re.M))
    return copy


def run_flow():
    home = flow_home()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    deck = one_thread_drc_deck(home)
    make = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"]
    with open(WORK / "flow.log", "w") as log:
        for target in (["finish"], ["drc", f"KLAYOUT_DRC_FILE={deck}"]):
            result = subprocess.run(make + target, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
            if result.returncode != 0:
                raise FlowError(f"make {target[0]} failed with exit {result.returncode}; see {WORK / 'flow.log'}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def routing_violations(reports):
    # The detailed router's last report lists one block a violation, each opening with its type
    text = read(reports / "5_route_drc.rpt")
    return len(re.findall(r"^\s*violation type:", text, re.M))


def antenna_violations(reports, logs):
    # check_antennas lists violators in its report and gives the count only in the log
    read(reports / "drt_antennas.log")
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", read(logs / "5_2_route.log"))
    if not found:
        raise FlowError("the routing log gives no count of antenna violations")
    return int(found[-1])


def drc_violations(reports):
    path = reports / "6_drc.lyrdb"
    try:
        tree = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} cannot be read: {error}")
    items = tree.find("items")
    if tree.tag != "report-database" or items is None:
        raise FlowError(f"{path} is no KLayout report database")
    return len(items.findall("item"))


def corner_slack(reports, corners=("slow", "fast")):
    found = {}
    for line in read(reports / "6_corner_slack.rpt").splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if match is None:
            raise FlowError(f"6_corner_slack.rpt: cannot read '{line}'")
        found[match[1], match[2]] = float(match[3])
    slack = {}
    for corner in corners:
        for check in ("setup", "hold"):
            value = found.get((corner, check))
            # An empty path set gives the timer's infinity, which must not pass as slack
            if value is None or abs(value) > 1e3:
                raise FlowError(f"no {check} slack at the {corner} corner")
            slack[corner, check] = value
    return slack


def check_constraints(reports, results):
    setup = read(reports / "6_check_setup.rpt")
    if setup.strip():
        raise FlowError(f"check_setup reports unconstrained or unclocked items:\n{setup.strip()}")
    sdc = read(results / "6_final.sdc")
    if not (re.search(r"set_timing_derate -early 0\.95", sdc) and re.search(r"set_timing_derate -late 1\.05", sdc)):
        raise FlowError("the final SDC lacks the 5 % early and late derates")


def figures():
    reports = WORK / "reports" / DESIGN
    results = WORK / "results" / DESIGN
    logs = WORK / "logs" / DESIGN
    check_constraints(reports, results)
    routing, antenna, drc = routing_violations(reports), antenna_violations(reports, logs), drc_violations(reports)
    slack = corner_slack(reports)
    return {
        "routing_violations": routing,
        "antenna_violations": antenna,
        "drc_violations": drc,
        "violations": routing + antenna + drc,
        **{f"{check}_{corner}_ns": value for (corner, check), value in slack.items()},
        "slack_slow_ns": min(slack["slow", "setup"], slack["slow", "hold"]),
        "slack_fast_ns": min(slack["fast", "setup"], slack["fast", "hold"]),
    }


def main():
    start = time.monotonic()
    run_flow()
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures().items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {used.ru_utime + used.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
