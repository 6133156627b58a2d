"""Runs cal_sar through the stock OpenROAD flow and prints its slack and route violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
RC_RULES = {"slow": "ihp-sg13g2.max.magic.rules", "fast": "ihp-sg13g2.min.magic.rules"}
ROUTE_METRICS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]


class FlowError(Exception):
    pass


def parse_slack(text):
    found = {}
    for check in ("setup", "hold"):
        values = re.findall(rf"^{check}_slack_ns = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{len(values)} lines of {check} slack in the timing log")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{check} slack {values[0]!r} is not a number") from None
        # OpenSTA gives 1e30 when no path reaches an end point.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{check} slack {value} means no timed path")
        found[check] = value
    return found


def count_violations(metrics):
    total = 0
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise FlowError(f"the route metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{key} is {value!r}")
        total += value
    return total


def figures(slack, violations):
    return {
        "slack_slow_ns": min(slack["slow"]["setup"], slack["slow"]["hold"]),
        "slack_fast_ns": min(slack["fast"]["setup"], slack["fast"]["hold"]),
        "violations": violations,
    }


def run_flow(work, flow_home):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = [
        "make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}", "NUM_CORES=2",
    ]
    with open(work / "make.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with {done.returncode}, see {work / 'make.log'}")


def time_corner(work, results, flow_home, kit, corner):
    environment = dict(
        os.environ,
        FLOW_ODB=str(results / "6_final.odb"),
        FLOW_SPEF=str(work / f"{corner}.spef"),
        FLOW_RC_RULES=str(kit / "libs.tech/librelane/openrcx" / RC_RULES[corner]),
        FLOW_SDC=str(FLOW / "cal_sar.sdc"),
        FLOW_LIBERTY=str(flow_home / "platforms/ihp-sg13g2/lib" / LIBERTY[corner]),
    )
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")]
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    (work / f"timing_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} stopped with {done.returncode}: {done.stderr.strip()}")
    return parse_slack(done.stdout)


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if name not in os.environ:
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    run_flow(work, flow_home)

    results = work / "results/ihp-sg13g2/cal_sar/base"
    metrics_file = work / "logs/ihp-sg13g2/cal_sar/base/5_2_route.json"
    try:
        metrics = json.loads(metrics_file.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {metrics_file}: {error}") from None
    violations = count_violations(metrics)

    slack = {corner: time_corner(work, results, flow_home, kit, corner) for corner in LIBERTY}
    for corner, checks in slack.items():
        print(f"{corner}: setup {checks['setup']:.3f} ns, hold {checks['hold']:.3f} ns")
    found = figures(slack, violations)
    print(f"slack_slow_ns = {found['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {found['slack_fast_ns']:.4f}")
    print(f"violations = {found['violations']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
