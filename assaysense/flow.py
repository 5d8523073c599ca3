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

TIMING_LINE = re.compile(r"^(setup|hold) (\w+) (-?[0-9.]+)$")
ORDER_LINE = re.compile(r"^order (\w+) (\w+) (-?[0-9.]+)$")
PIN_ORDER_LINE = re.compile(r"^pin_order (\w+) (\w+) (-?[0-9.]+) (\w+):(rise|fall|either) (\w+):(rise|fall|either)$")
SLEW_LINE = re.compile(r"^slew (\w+) (\w+) (rise|fall) ([0-9.]+)$")

# Liberty of each timing corner, as the timing script reads them
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# The inverter between each output port and its column pin, as the column
# benches drive them, and the pin's load in pF: the charge that the pin takes
# on its rising edge over VDD, from a write and read sequence of the whole
# column at tt with the sense core extracted, rounded up
PIN_DRIVERS = {
    "pre": ("sky130_fd_sc_hd__inv_4", 0.016),
    "wl_b": ("sky130_fd_sc_hd__inv_2", 0.006),
    "we_b": ("sky130_fd_sc_hd__inv_1", 0.003),
    "wsel_b": ("sky130_fd_sc_hd__inv_2", 0.006),
    "din_b": ("sky130_fd_sc_hd__inv_1", 0.004),
}

# The constraints' derate, applied to the inverters too
DERATE = 0.05
DELAY_LINE = re.compile(r"^delay_cell (\w+) (\S+)$")
ROUTE_LINE = re.compile(r"Number of violations = (\d+)")


class FlowError(Exception):
    pass


def parse_timing(text, pin_delay=None):
    """Worst setup and hold slack, the order margins and the delay cells of a timing report.

    pin_delay(corner, port, edge, slew) gives the delay of the inverter behind
    a port to its column pin, for an edge of the port, and turns each margin
    between two ports into a margin between their pins.
    """
    setup, hold, order, cells = {}, {}, {}, {}
    pin_orders, slews = [], {}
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
        match = PIN_ORDER_LINE.match(line)
        if match:
            pin_orders.append(match.groups())
            continue
        match = SLEW_LINE.match(line)
        if match:
            corner, port, edge, value = match.groups()
            slews[(corner, port, edge)] = float(value)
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
    for corner in CORNERS:
        if not any(entry[0] == corner for entry in pin_orders):
            raise FlowError(f"timing report: no pin order margin at {corner}")
    for corner, name, margin, early, early_edge, late, late_edge in pin_orders:
        if pin_delay is None:
            raise FlowError("timing report: pin order margins need the pin inverters' delays")

        def delays(port, edge):
            edges = ("rise", "fall") if edge == "either" else (edge,)
            found = []
            for one in edges:
                if (corner, port, one) not in slews:
                    raise FlowError(f"timing report: no {one} slew of {port} at {corner}")
                found.append(pin_delay(corner, port, one, slews[(corner, port, one)]))
            return found

        # The later pin at its earliest, the earlier pin at its latest
        order[(corner, name)] = (float(margin) + (1 - DERATE) * min(delays(late, late_edge))
                                 - (1 + DERATE) * max(delays(early, early_edge)))
    values = list(setup.values()) + list(hold.values()) + list(order.values())
    if not all(math.isfinite(value) for value in values):
        raise FlowError("timing report: a slack is not a number")
    return setup, hold, order


def liberty_cell(text, cell):
    """The text of one cell group of a Liberty file."""
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.MULTILINE)
    if not match:
        raise FlowError(f"Liberty holds no cell {cell}")
    depth, start = 1, match.end()
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise FlowError(f"Liberty cell {cell} has no closing brace")


def numbers(text, what):
    try:
        return [float(value) for value in text.replace("\\", " ").replace('"', " ").split(",")]
    except ValueError:
        raise FlowError(f"Liberty {what} is not a list of numbers") from None


def delay_tables(text, cell):
    """cell_rise and cell_fall of a one-input cell: input transitions in ns,
    loads in pF and delays in ns."""
    body = liberty_cell(text, cell)
    tables = {}
    for edge in ("rise", "fall"):
        pattern = (rf"cell_{edge}\s*\(\s*\"?\w+\"?\s*\)\s*\{{\s*index_1\s*\(([^)]*)\)\s*;"
                   rf"\s*index_2\s*\(([^)]*)\)\s*;\s*values\s*\(([^)]*)\)")
        found = re.findall(pattern, body)
        if len(found) != 1:
            raise FlowError(f"Liberty cell {cell} holds {len(found)} cell_{edge} tables, expected one")
        slews, loads, values = (numbers(part, f"{cell} cell_{edge}") for part in found[0])
        if len(values) != len(slews) * len(loads):
            raise FlowError(f"Liberty cell {cell} cell_{edge} has {len(values)} values "
                            f"for a {len(slews)} by {len(loads)} grid")
        tables[edge] = (slews, loads, [values[row * len(loads):(row + 1) * len(loads)]
                                       for row in range(len(slews))])
    return tables


def interpolate(table, slew, load):
    """Bilinear interpolation inside a delay table; a point outside it fails."""
    slews, loads, values = table

    def bracket(axis, value, what):
        if not axis[0] <= value <= axis[-1]:
            raise FlowError(f"{what} {value:g} lies outside the table ({axis[0]:g} to {axis[-1]:g})")
        upper = next(index for index in range(1, len(axis)) if value <= axis[index])
        return upper - 1, (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])

    row, across = bracket(slews, slew, "input transition")
    column, up = bracket(loads, load, "load")
    low = values[row][column] + (values[row][column + 1] - values[row][column]) * up
    high = values[row + 1][column] + (values[row + 1][column + 1] - values[row + 1][column]) * up
    return low + (high - low) * across


def pin_delays(pdk_root):
    """pin_delay for parse_timing, from the kit's Liberty at each corner."""
    tables = {}
    for corner, name in LIBERTY.items():
        text = read(Path(pdk_root) / KIT_LIB / name)
        tables[corner] = {cell: delay_tables(text, cell) for cell, _ in PIN_DRIVERS.values()}

    def pin_delay(corner, port, edge, slew):
        cell, load = PIN_DRIVERS[port]
        # The inverter's output moves opposite to its input
        output = "rise" if edge == "fall" else "fall"
        return interpolate(tables[corner][cell][output], slew, load)

    return pin_delay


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


def run(command, log, env=None):
    """Run one step to its end, with no wall-clock limit of its own; signoff's
    limit on the whole bench is the one bound."""
    print(f"flow: {' '.join(str(part) for part in command)} > {log}", file=sys.stderr)
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, env=env)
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
            run([ROOT / "flow/run.sh"], folder / "flow.log")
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
            folder / "timing.log", env)

        setup, hold, order = parse_timing(read(report), pin_delays(os.environ.get("PDK_ROOT", "")))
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
