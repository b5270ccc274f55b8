#!/usr/bin/env python3
"""sar_out through the stock OpenROAD flow, with route violations and corner slack"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "sar_out"
WORK = ROOT / "build" / "flow" / "sar_out"
PLATFORM = "ihp-sg13g2"
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def progress(message):
    print(message, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise SystemExit(f"error: {name} is not set to a folder")
    return Path(value)


def run_logged(command, log, env, timeout):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"error: {command[0]} timed out after {timeout} s, see {log}")
    if result.returncode != 0:
        raise SystemExit(f"error: {command[0]} failed with exit code {result.returncode}, see {log}")
    return log.read_text()


def one_value(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise SystemExit(f"error: found {len(matches)} values of {what}")
    return matches[0]


def main():
    started = time.monotonic()
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise SystemExit(f"error: {tool} is not on PATH")

    # copy the inputs into a fresh run folder
    if WORK.exists():
        shutil.rmtree(WORK)
    inputs = WORK / "input"
    inputs.mkdir(parents=True)
    for source in (ROOT / "rtl" / "sar_out.sv", CONFIG / "config.mk", CONFIG / "constraint.sdc",
                   CONFIG / "corner_slack.tcl"):
        shutil.copy(source, inputs)
    env = dict(os.environ, FLOW_INPUT=str(inputs))

    # run the flow to the finished design
    progress(f"flow: synthesis to finish in {WORK}")
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={inputs / 'config.mk'}", f"WORK_HOME={WORK}",
            "NUM_CORES=1", "finish"]
    run_logged(make, WORK / "flow.log", env, FLOW_TIMEOUT_S)
    results = WORK / "results" / PLATFORM / "sar_out" / "base"
    reports = WORK / "reports" / PLATFORM / "sar_out" / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise SystemExit(f"error: the flow wrote no {name}")
    progress(f"flow: finished after {time.monotonic() - started:.0f} s")

    # count the detailed router's violations in its last report and in its metrics
    drc_report = reports / "5_route_drc.rpt"
    route_metrics = WORK / "logs" / PLATFORM / "sar_out" / "base" / "5_2_route.json"
    if not drc_report.is_file() or not route_metrics.is_file():
        raise SystemExit("error: the detailed router left no report or no metrics")
    reported = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.MULTILINE))
    metrics = json.loads(route_metrics.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise SystemExit(f"error: no detailed-route violation count in {route_metrics}")
    route_drc = max(reported, int(metrics["detailedroute__route__drc_errors"]))

    # time each corner with only its own Liberty loaded
    slack = {}
    antennas = {}
    for corner, library in CORNER_LIBS.items():
        progress(f"sta: {corner} corner")
        corner_env = dict(env, CORNER_LIB=str(pdk_root / KIT_LIB / library), FLOW_RESULTS=str(results),
                          FLOW_SDC=str(inputs / "constraint.sdc"))
        text = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(inputs / "corner_slack.tcl")],
                          WORK / f"sta_{corner}.log", corner_env, STA_TIMEOUT_S)
        if re.search(r"^\[?(ERROR|Error)", text, re.MULTILINE):
            raise SystemExit(f"error: openroad reported an error, see sta_{corner}.log")
        if re.search(r"unconstrained endpoints|no clock", text, re.IGNORECASE):
            raise SystemExit(f"error: check_setup found an untimed part, see sta_{corner}.log")
        number = r"(-?\d+\.\d+)"
        slack[f"setup_slack_{corner}_ns"] = float(one_value(rf"^worst_setup_slack {number}$", text, "setup slack"))
        slack[f"hold_slack_{corner}_ns"] = float(one_value(rf"^worst_hold_slack {number}$", text, "hold slack"))
        if max(abs(slack[f"setup_slack_{corner}_ns"]), abs(slack[f"hold_slack_{corner}_ns"])) > 1e3:
            raise SystemExit(f"error: no timed path at the {corner} corner")
        antennas[corner] = int(one_value(r"^antenna_violations (\d+)$", text, "antenna violations"))

    progress(f"detailed-route violations {route_drc}, antenna violations {antennas['slow']}")
    progress(f"flow wall time {time.monotonic() - started:.0f} s")
    print(f"route_violations = {route_drc + antennas['slow']}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {slack[name]:.4f}")


if __name__ == "__main__":
    main()
