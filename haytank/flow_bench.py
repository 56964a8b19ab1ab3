"""Control logic through the stock OpenROAD flow on sky130hd: slack at both corners and routing violations."""

import argparse
import json
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "sky130hd" / "pll_logic" / "base"
LOGS = WORK / "logs" / "sky130hd" / "pll_logic" / "base"

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The corner report prints four decimals, the metrics keep more
AGREEMENT_NS = 1e-3


class FlowError(RuntimeError):
    pass


# Readers

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def read_corner_slacks(path):
    """{corner: {"setup": ns, "hold": ns}} from the corner report that the flow writes after extraction."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    slacks = {}
    corner = None
    for index, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name} line {index}"
        words = line.split()
        if not words:
            continue
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            if corner in slacks:
                raise FlowError(f"{where}: corner {corner} appears twice")
            slacks[corner] = {}
        elif len(words) == 3 and words[0] in CHECKS and words[1] == "slack":
            if corner is None:
                raise FlowError(f"{where}: slack before any corner")
            if words[0] in slacks[corner]:
                raise FlowError(f"{where}: {words[0]} slack of {corner} appears twice")
            slacks[corner][words[0]] = number(words[2], where)
        else:
            raise FlowError(f"{where}: cannot read {line.strip()!r}")

    for corner in CORNERS:
        if corner not in slacks:
            raise FlowError(f"{path.name} has no {corner} corner")
        for check in CHECKS:
            if check not in slacks[corner]:
                raise FlowError(f"{path.name} has no {check} slack for the {corner} corner")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the slow and fast corners."""
    return {check: min(slacks[corner][check] for corner in CORNERS) for check in CHECKS}


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} does not hold a table of metrics")
    return metrics


def metric(metrics, key, where):
    if key not in metrics:
        raise FlowError(f"{where} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where}: {key} is {value!r}, not a number")
    return number(str(value), where)


def check_against_metrics(worst, metrics, where):
    """The corner report must agree with the flow's own worst slack, so that it belongs to this run."""
    for check in CHECKS:
        flow_value = metric(metrics, f"finish__timing__{check}__ws", where)
        if abs(flow_value - worst[check]) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {worst[check]} ns of the corner report differs "
                            f"from {flow_value} ns in {where}")


def read_route_violations(drc_report, route_metrics):
    """Violations left after detailed routing: the router's DRC report, checked against its metric, and
    the nets that still break the antenna rule."""
    drc_report = Path(drc_report)
    if not drc_report.is_file():
        raise FlowError(f"{drc_report} is missing")
    listed = sum(1 for line in drc_report.read_text().splitlines() if line.startswith("violation type:"))

    where = Path(route_metrics).name
    metrics = read_metrics(route_metrics)
    counts = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"),
                      ("antenna_nets", "detailedroute__antenna__violating__nets")):
        value = metric(metrics, key, where)
        if value != int(value) or value < 0:
            raise FlowError(f"{where}: {key} is {value}, not a count")
        counts[name] = int(value)
    if listed != counts["drc"]:
        raise FlowError(f"{drc_report.name} lists {listed} violations, {where} counts {counts['drc']}")
    return counts


def read_block(metrics, where):
    """Die and core area, standard cells without fill, and their area."""
    return {
        "die_area_um2": metric(metrics, "finish__design__die__area", where),
        "core_area_um2": metric(metrics, "finish__design__core__area", where),
        "cell_count": metric(metrics, "finish__design__instance__count__stdcell", where),
        "cell_area_um2": metric(metrics, "finish__design__instance__area__stdcell", where),
    }


# Flow

def run_flow(gds=False):
    """Runs flow/run.sh, through the GDS if asked; returns its CPU and wall minutes."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(["sh", str(RUN_SCRIPT), *(["gds"] if gds else [])], cwd=ROOT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        log = WORK / "flow.log"
        if log.is_file():
            print("\n".join(log.read_text(errors="replace").splitlines()[-30:]), file=sys.stderr)
        raise FlowError(f"the flow failed with exit code {result.returncode}, see {log}")
    return cpu / 60, wall / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", action="store_true", help="stream the final GDS too, for the layout picture")
    args = parser.parse_args(argv)
    try:
        cpu_min, wall_min = run_flow(args.gds)
        slacks = read_corner_slacks(REPORTS / "6_corners.rpt")
        worst = worst_slacks(slacks)
        final = read_metrics(LOGS / "6_report.json")
        check_against_metrics(worst, final, "6_report.json")
        routing = read_route_violations(REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.json")
        block = read_block(final, "6_report.json")
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {routing['drc'] + routing['antenna_nets']}")
    print(f"drc_violations = {routing['drc']}")
    print(f"antenna_nets = {routing['antenna_nets']}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner][check]:.4f}")
    for name, value in block.items():
        print(f"{name} = {value:g}")
    print(f"cpu_min = {cpu_min:.2f}")
    print(f"wall_min = {wall_min:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
