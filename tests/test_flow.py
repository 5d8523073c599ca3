"""Flow report parsing and the output-order script"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from assaysense import flow

ROOT = Path(__file__).resolve().parents[1]

TIMING = """# column_ctrl timing, written by flow/timing.tcl
delay_cell u_delay1 sky130_fd_sc_hd__dlygate4sd3_1
delay_cell u_delay2 sky130_fd_sc_hd__dlygate4sd1_1
setup slow 0.9581
hold slow 0.3679
order slow pre_to_wl 2.3503
order slow wl_off_to_we 0.4227
setup fast 1.4819
hold fast 0.3517
order fast pre_to_wl 0.6549
order fast write_off_to_pre 0.1072
end
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0199]   Number of violations = 0.
"""

ROUTE_METRICS = '{"detailedroute__route__drc_errors__iter:0": 4, "detailedroute__route__drc_errors": 0}'


def test_timing_known_answer():
    setup, hold, order = flow.parse_timing(TIMING)
    result = flow.figures(setup, hold, order, 0)
    assert result["setup_slack_ns"] == pytest.approx(0.9581)
    assert result["hold_slack_ns"] == pytest.approx(0.1072)
    assert result["register_hold_slack_ns"] == pytest.approx(0.3517)
    assert result["order_margin_slow_ns"] == pytest.approx(0.4227)


def test_order_margin_counts_in_hold():
    text = TIMING.replace("order fast write_off_to_pre 0.1072", "order fast write_off_to_pre -0.0200")
    setup, hold, order = flow.parse_timing(text)
    assert flow.figures(setup, hold, order, 0)["hold_slack_ns"] == pytest.approx(-0.02)


@pytest.mark.parametrize("change", [
    ("end\n", ""),
    ("hold fast 0.3517", "hold fast"),
    ("setup slow 0.9581", "setup slow nan"),
    ("order fast pre_to_wl 0.6549\n", "order fast pre_to_wl 0.6549\nslack was fine\n"),
    ("setup fast 1.4819\n", ""),
    ("delay_cell u_delay2 sky130_fd_sc_hd__dlygate4sd1_1", "delay_cell u_delay2 missing"),
    ("delay_cell u_delay1 sky130_fd_sc_hd__dlygate4sd3_1\n", ""),
    ("end\n", "end\nsetup fast 5.0\n"),
])
def test_timing_garbled_fails(change):
    text = TIMING.replace(*change)
    assert text != TIMING
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


def test_route_known_answer():
    assert flow.parse_route(ROUTE_METRICS, ROUTE_LOG) == 0


@pytest.mark.parametrize("metrics, log", [
    ("{}", ROUTE_LOG),
    ("not json", ROUTE_LOG),
    (ROUTE_METRICS, "routing done\n"),
    (ROUTE_METRICS.replace('_errors": 0', '_errors": 3'), ROUTE_LOG),
])
def test_route_garbled_fails(metrics, log):
    with pytest.raises(flow.FlowError):
        flow.parse_route(metrics, log)


def short_chain(text):
    """Deliberate test bug: the delay chain of a copy of the netlist shorted."""
    for name in ("u_delay1", "u_delay2"):
        match = re.search(r"\s*sky130_fd_sc_hd__\w+ " + name
                          + r" \(\s*\.A\((\w+)\),\s*\.X\((\w+)\)\s*\);", text)
        assert match, f"no {name} in the netlist"
        text = text.replace(match.group(0), f"\n  assign {match.group(2)} = {match.group(1)};")
    return text


def order_report(tmp_path, netlist):
    report = tmp_path / "timing.rpt"
    env = dict(os.environ, TIMING_REPORT=str(report), NETLIST=str(netlist))
    env.pop("DESIGN_ODB", None)
    done = subprocess.run(["sta", "-no_init", "-exit", "flow/timing.tcl"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return report.read_text()


@pytest.fixture(scope="module")
def netlist():
    print("test_flow: make logic")
    subprocess.run(["make", "-s", "logic"], cwd=ROOT, check=True, timeout=300)
    return ROOT / "build/logic/column_ctrl_synth.v"


def test_order_met_on_netlist(tmp_path, netlist):
    _, _, order = flow.parse_timing(order_report(tmp_path, netlist))
    assert min(order.values()) > 0


def test_order_fails_with_chain_shorted(tmp_path, netlist):
    shorted = tmp_path / "shorted.v"
    shorted.write_text(short_chain(netlist.read_text()))
    text = order_report(tmp_path, shorted)
    with pytest.raises(flow.FlowError, match="delay cell"):
        flow.parse_timing(text)
    margins = [float(line.split()[-1]) for line in text.splitlines() if line.startswith("order ")]
    assert min(margins) < 0
