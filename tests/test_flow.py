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
order slow gate_setup_u_wl 2.3503
order slow gate_hold_u_wl 0.4227
pin_order slow wl_off_to_we 0.5227 wl_b:rise we_b:rise
slew slow wl_b rise 0.1000
slew slow wl_b fall 0.1000
slew slow we_b rise 0.1000
slew slow we_b fall 0.1000
setup fast 1.4819
hold fast 0.3517
order fast gate_setup_u_wl 0.6549
pin_order fast write_off_to_pre 0.1072 we_b:rise pre:rise
slew fast we_b rise 0.0500
slew fast pre rise 0.0500
end
"""


def known_delays(corner, port, edge, slew):
    """Pin inverter delays with a known answer: 0.1 ns behind we_b, none elsewhere."""
    return 0.1 if port == "we_b" else 0.0

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0199]   Number of violations = 0.
"""

ROUTE_METRICS = '{"detailedroute__route__drc_errors__iter:0": 4, "detailedroute__route__drc_errors": 0}'


def test_timing_known_answer():
    setup, hold, order = flow.parse_timing(TIMING, known_delays)
    result = flow.figures(setup, hold, order, 0)
    assert result["setup_slack_ns"] == pytest.approx(0.9581)
    assert result["register_hold_slack_ns"] == pytest.approx(0.3517)
    assert result["order_margin_slow_ns"] == pytest.approx(0.4227)
    # WE's inverter delays the later pin by 0.1 ns, less the 5 % early derate
    assert order[("slow", "wl_off_to_we")] == pytest.approx(0.5227 + 0.095)
    # and the earlier one here, plus the 5 % late derate
    assert order[("fast", "write_off_to_pre")] == pytest.approx(0.1072 - 0.105)
    assert result["hold_slack_ns"] == pytest.approx(0.1072 - 0.105)


def test_order_margin_counts_in_hold():
    text = TIMING.replace("order fast gate_setup_u_wl 0.6549", "order fast gate_setup_u_wl -0.0200")
    setup, hold, order = flow.parse_timing(text, known_delays)
    assert flow.figures(setup, hold, order, 0)["hold_slack_ns"] == pytest.approx(-0.02)


def test_pin_margins_need_the_inverters():
    with pytest.raises(flow.FlowError, match="inverters"):
        flow.parse_timing(TIMING)


@pytest.mark.parametrize("early, late", [(0.02, 0.07), (0.07, 0.02)])
def test_either_edge_takes_the_worse_delay(early, late):
    text = TIMING.replace("pin_order slow wl_off_to_we 0.5227 wl_b:rise we_b:rise",
                          "pin_order slow wl_off_to_din 0.5227 wl_b:rise din_b:either")
    text = text.replace("slew slow we_b fall 0.1000", "slew slow we_b fall 0.1000\n"
                        "slew slow din_b rise 0.1000\nslew slow din_b fall 0.2000")

    def delays(corner, port, edge, slew):
        if port == "din_b":
            return early if slew < 0.15 else late
        return 0.0

    _, _, order = flow.parse_timing(text, delays)
    # The later pin is DIN, taken at its earlier edge
    assert order[("slow", "wl_off_to_din")] == pytest.approx(0.5227 + 0.95 * min(early, late))


@pytest.mark.parametrize("change", [
    ("end\n", ""),
    ("hold fast 0.3517", "hold fast"),
    ("setup slow 0.9581", "setup slow nan"),
    ("order fast gate_setup_u_wl 0.6549\n", "order fast gate_setup_u_wl 0.6549\nslack was fine\n"),
    ("setup fast 1.4819\n", ""),
    ("delay_cell u_delay2 sky130_fd_sc_hd__dlygate4sd1_1", "delay_cell u_delay2 missing"),
    ("delay_cell u_delay1 sky130_fd_sc_hd__dlygate4sd3_1\n", ""),
    ("end\n", "end\nsetup fast 5.0\n"),
    ("slew fast pre rise 0.0500\n", ""),
    ("pin_order fast write_off_to_pre 0.1072 we_b:rise pre:rise\n", ""),
    ("we_b:rise pre:rise", "we_b:up pre:rise"),
])
def test_timing_garbled_fails(change):
    text = TIMING.replace(*change)
    assert text != TIMING
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, known_delays)


LIBERTY_CELL = """
  cell ("sky130_fd_sc_hd__inv_9") {
    pin ("Y") {
      timing () {
        cell_fall ("del_1_2_2") {
          index_1("0.1, 0.3");
          index_2("0.01, 0.03");
          values("0.10, 0.20", \\
                 "0.30, 0.40");
        }
        cell_rise ("del_1_2_2") {
          index_1("0.1, 0.3");
          index_2("0.01, 0.03");
          values("0.50, 0.70", \\
                 "0.90, 1.10");
        }
      }
    }
  }
"""


def test_liberty_delay_known_answer():
    tables = flow.delay_tables(LIBERTY_CELL, "sky130_fd_sc_hd__inv_9")
    assert flow.interpolate(tables["fall"], 0.1, 0.01) == pytest.approx(0.10)
    assert flow.interpolate(tables["fall"], 0.3, 0.03) == pytest.approx(0.40)
    # Slew moves the rows and load the columns, not the other way round
    assert flow.interpolate(tables["fall"], 0.2, 0.01) == pytest.approx(0.20)
    assert flow.interpolate(tables["fall"], 0.1, 0.02) == pytest.approx(0.15)
    assert flow.interpolate(tables["rise"], 0.2, 0.02) == pytest.approx(0.80)


@pytest.mark.parametrize("slew, load", [(0.05, 0.02), (0.2, 0.05)])
def test_liberty_delay_outside_the_table_fails(slew, load):
    tables = flow.delay_tables(LIBERTY_CELL, "sky130_fd_sc_hd__inv_9")
    with pytest.raises(flow.FlowError, match="outside"):
        flow.interpolate(tables["rise"], slew, load)


@pytest.mark.parametrize("change", [
    ('"sky130_fd_sc_hd__inv_9"', '"sky130_fd_sc_hd__inv_8"'),
    ('"0.50, 0.70"', '"0.50, 0.7O"'),
    ('"0.90, 1.10"', '"0.90"'),
    ("cell_rise", "cell_rose"),
])
def test_liberty_garbled_fails(change):
    text = LIBERTY_CELL.replace(*change)
    with pytest.raises(flow.FlowError):
        flow.delay_tables(text, "sky130_fd_sc_hd__inv_9")


def test_kit_inverters_are_slower_at_the_slow_corner():
    delay = flow.pin_delays(os.environ["PDK_ROOT"])
    for port in flow.PIN_DRIVERS:
        for edge in ("rise", "fall"):
            assert delay("slow", port, edge, 0.1) > 1.5 * delay("fast", port, edge, 0.1) > 0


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
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return report.read_text()


@pytest.fixture(scope="module")
def netlist():
    print("test_flow: make logic")
    subprocess.run(["make", "-s", "logic"], cwd=ROOT, check=True)
    return ROOT / "build/logic/column_ctrl_synth.v"


def test_order_met_on_netlist(tmp_path, netlist):
    _, _, order = flow.parse_timing(order_report(tmp_path, netlist),
                                    flow.pin_delays(os.environ["PDK_ROOT"]))
    assert min(order.values()) > 0
    for name in ("write_to_wl", "write_select_to_wl", "pre_to_wl"):
        assert ("slow", name) in order and ("fast", name) in order


def test_order_fails_with_chain_shorted(tmp_path, netlist):
    shorted = tmp_path / "shorted.v"
    shorted.write_text(short_chain(netlist.read_text()))
    text = order_report(tmp_path, shorted)
    with pytest.raises(flow.FlowError, match="delay cell"):
        flow.parse_timing(text, flow.pin_delays(os.environ["PDK_ROOT"]))
    margins = [float(line.split()[-1]) for line in text.splitlines() if line.startswith("order ")]
    assert min(margins) < 0
