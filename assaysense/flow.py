"""Control logic through the ORFS flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "assaysense.flow"

WORK = ROOT / "build/flow"
STAGE = "sky130hd/column_ctrl/base"
RESULTS = WORK / "results" / STAGE
LOGS = WORK / "logs" / STAGE
REPORTS = WORK / "reports" / STAGE

CORNERS = ("slow", "fast")
DELAY_CELLS = ("u_delay1", "u_delay2")

# The flow's budget on two cores, and the timing script's
FLOW_TIMEOUT_S = 1200
TIMING_TIMEOUT_S = 300

TIMING_LINE = re.compile(r"^(setup|hold) (\w+) (-?[0-9.]+)$")
ORDER_LINE = re.compile(r"^order (\w+) (\w+) (-?[0-9.]+)$")
DELAY_LINE = re.compile(r"^delay_cell (\w+) (\S+)$")
ROUTE_LINE = re.compile(r"Number of violations = (\d+)")


class FlowError(Exception):
    pass


def parse_timing(text):
    """Worst setup and hold slack, the order margins and the delay cells of a timing report."""
    setup, hold, order, cells = {}, {}, {}, {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if ended:
            raise FlowError(f"timing report: line {number} after its end")
        if line == "end":
            ended = True
            continue
        match = TIMING_LINE.match(line)
        if match:
            kind, corner, value = match.groups()
            (setup if kind == "setup" else hold)[corner] = float(value)
            continue
        match = ORDER_LINE.match(line)
        if match:
            corner, name, value = match.groups()
            order[(corner, name)] = float(value)
            continue
        match = DELAY_LINE.match(line)
        if match:
            cells[match.group(1)] = match.group(2)
            continue
        raise FlowError(f"timing report: line {number} unread: {line!r}")

    if not ended:
        raise FlowError("timing report: no end line, so it was cut short")
    for corner in CORNERS:
        if corner not in setup or corner not in hold:
            raise FlowError(f"timing report: no setup or hold slack at {corner}")
        if not any(key[0] == corner for key in order):
            raise FlowError(f"timing report: no order margin at {corner}")
    for cell in DELAY_CELLS:
        if cell not in cells:
            raise FlowError(f"timing report: delay cell {cell} not listed")
        if cells[cell] == "missing":
            raise FlowError(f"delay cell {cell} is missing or resized in the routed netlist")
    values = list(setup.values()) + list(hold.values()) + list(order.values())
    if not all(math.isfinite(value) for value in values):
        raise FlowError("timing report: a slack is not a number")
    return setup, hold, order


def parse_route(metrics_text, log_text):
    """Violations after detailed routing, from the router's metrics and its log."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unread: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"route metrics hold no {key}")
    counts = ROUTE_LINE.findall(log_text)
    if not counts:
        raise FlowError("route log holds no violation count")
    from_metrics = int(metrics[key])
    from_log = int(counts[-1])
    if from_metrics != from_log:
        raise FlowError(f"route metrics give {from_metrics} violations, its log {from_log}")
    return from_metrics


def figures(setup, hold, order, violations):
    """The bench's figures, hold counting the worst output-order margin."""
    result = {
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(min(hold.values()), min(order.values())),
        "route_violations": violations,
        "register_hold_slack_ns": min(hold.values()),
        "order_margin_ns": min(order.values()),
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
        result[f"order_margin_{corner}_ns"] = min(
            value for (at, _), value in order.items() if at == corner)
    return result


def run(command, log, timeout, env=None):
    print(f"flow: {' '.join(str(part) for part in command)} > {log}", file=sys.stderr)
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=timeout, env=env)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {timeout} s, see {log}") from None
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} does not exist")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="column_ctrl through ORFS")
    parser.add_argument("--keep", action="store_true",
                        help="time the results of the last flow run instead of running it")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK))
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "timing.rpt"
    result = {}

    try:
        # Run the whole flow from a clean folder
        if not arguments.keep:
            for part in ("logs", "objects", "reports", "results"):
                shutil.rmtree(WORK / part, ignore_errors=True)
            start = time.monotonic()
            run([ROOT / "flow/run.sh"], folder / "flow.log", FLOW_TIMEOUT_S)
            result["flow_s"] = time.monotonic() - start
        for name in ("6_final.odb", "6_final.spef", "6_final.v"):
            if not (RESULTS / name).is_file():
                raise FlowError(f"the flow left no {RESULTS / name}")

        # Time the routed design at both corners
        report.unlink(missing_ok=True)
        env = dict(os.environ, TIMING_REPORT=str(report),
                   DESIGN_ODB=str(RESULTS / "6_final.odb"),
                   DESIGN_SPEF=str(RESULTS / "6_final.spef"))
        run(["openroad", "-no_init", "-exit", "-threads", "1", "flow/timing.tcl"],
            folder / "timing.log", TIMING_TIMEOUT_S, env)

        setup, hold, order = parse_timing(read(report))
        violations = parse_route(read(LOGS / "5_2_route.json"), read(LOGS / "5_2_route.log"))
        result.update(figures(setup, hold, order, violations))
        worst = min(order, key=order.get)
        print(f"flow: least order margin {order[worst]:.4f} ns, {worst[1]} at {worst[0]}",
              file=sys.stderr)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: routed netlist {RESULTS / '6_final.v'}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
