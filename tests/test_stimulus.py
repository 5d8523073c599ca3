"""Stimulus and deck tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from assaysense import stimulus
from assaysense.stimulus import PERIOD, Cycle, Timing

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9


def edges(changes, pin, level):
    return [time for time, bit in changes[pin] if bit == level]


def test_read_cycle_order():
    timing = Timing()
    initial, changes = stimulus.pin_events([Cycle("read", 3, 1)], timing)
    assert initial["PRE_B"] == 0
    assert initial["RSEL_B1"] == 0 and initial["RSEL_B0"] == 1
    pre_rise = edges(changes, "PRE_B", 1)[0]
    wl_rise, = edges(changes, "WL3", 1)
    wl_fall, = edges(changes, "WL3", 0)
    sae_rise, = edges(changes, "SAE", 1)
    sae_fall, = edges(changes, "SAE", 0)
    assert pre_rise == pytest.approx(5 * NS)
    assert wl_rise - pre_rise == pytest.approx(0.2 * NS)
    assert sae_rise - wl_rise == pytest.approx(0.2 * NS - timing.sae_lead)
    assert sae_fall - sae_rise == pytest.approx(1.5 * NS)
    assert wl_fall - wl_rise == pytest.approx(0.4 * NS)
    assert not changes["WE"] and not changes["WSEL0"] and not changes["WSEL1"]
    assert not changes["WL2"] and not changes["WL4"]


def test_energy_deck_measures_every_pin():
    bench = stimulus.BENCHES["energy"]
    assert bench.pin_ammeters
    assert set(stimulus.PIN_CURRENTS) <= set(bench.vectors)
    assert len(stimulus.PIN_CURRENTS) == len(stimulus.CONTROLS)


def test_access_deck_starts_dout_against_the_first_read():
    bench = stimulus.BENCHES["access"]
    first = stimulus.expected_reads(bench.cycles, bench.state)[0][1]
    text = stimulus.deck(bench)
    assert f".ic v(dout)={'0' if first else '{vdd}'}" in text.splitlines()


def test_t_ws_follows_the_timing():
    timing = Timing(t_ws=0.5 * NS, sae_lead=0)
    _, changes = stimulus.pin_events([Cycle("read", 0, 0)], timing)
    assert edges(changes, "SAE", 1)[0] - edges(changes, "WL0", 1)[0] == pytest.approx(0.5 * NS)


def test_write_cycle_has_no_sense_and_no_read_mux():
    initial, changes = stimulus.pin_events([Cycle("write", 7, 0, 1)], Timing())
    assert not changes["SAE"] and initial["SAE"] == 0
    assert initial["RSEL_B0"] == 1 and initial["RSEL_B1"] == 1
    assert not changes["RSEL_B0"] and not changes["RSEL_B1"]
    assert initial["DIN"] == 1
    wl_rise, = edges(changes, "WL7", 1)
    wl_fall, = edges(changes, "WL7", 0)
    assert edges(changes, "WE", 1) == [wl_rise]
    assert edges(changes, "WSEL0", 1) == [wl_rise]
    assert not changes["WSEL1"]
    assert edges(changes, "WE", 0)[0] > wl_fall
    # PRE_B falls again only after the word line and the write enables
    assert edges(changes, "PRE_B", 0)[-1] > edges(changes, "WE", 0)[0]


def test_din_changes_at_the_cycle_start():
    cycles = [Cycle("write", 0, 0, 0), Cycle("write", 0, 1, 1)]
    _, changes = stimulus.pin_events(cycles, Timing())
    assert changes["DIN"] == [(PERIOD, 1)]


def test_overlapping_edges_are_refused():
    with pytest.raises(ValueError, match="twice within one edge"):
        stimulus.pin_events([Cycle("read", 0, 0)], Timing(sae_width=50e-12))


def test_bad_cycles_are_refused():
    with pytest.raises(ValueError):
        Cycle("erase", 0, 0)
    with pytest.raises(ValueError):
        Cycle("read", 16, 0)
    with pytest.raises(ValueError):
        Cycle("write", 0, 0, 2)


def test_source_is_the_complement_of_the_pin():
    points = stimulus.pwl(0, [(5 * NS, 1), (7 * NS, 0)], 100e-12)
    assert points == [("0", "{vdd}"), ("4.9500n", "{vdd}"), ("5.0500n", "0"),
                      ("6.9500n", "0"), ("7.0500n", "{vdd}")]


def test_access_sequence():
    state = stimulus.access_state()
    assert state[(5, 0)] == 1 and state[(5, 1)] == 0
    assert all(state[(row, 0)] == 0 and state[(row, 1)] == 1 for row in range(16) if row != 5)
    cycles = stimulus.access_cycles()
    # Each measured read follows a read of the opposite value
    assert stimulus.expected_reads(cycles, state) == [(0, 0), (1, 1), (2, 0)]


def test_checkerboard_sequence():
    cycles = stimulus.checkerboard_cycles()
    assert len(cycles) == 128
    assert [cycle.kind for cycle in cycles[::32]] == ["write", "read", "write", "read"]
    start = stimulus.checkerboard_state(inverse=True)
    assert start[(0, 0)] == 1 and start[(0, 1)] == 0 and start[(1, 0)] == 0
    reads = stimulus.expected_reads(cycles, start)
    assert len(reads) == 64
    first = [bit for _, bit in reads[:32]]
    second = [bit for _, bit in reads[32:]]
    assert first == [(row + column) % 2 for row in range(16) for column in range(2)]
    assert second == [1 - bit for bit in first]


def test_initial_conditions_polarity():
    lines = stimulus.initial_conditions({(5, 0): 1, (5, 1): 0})
    assert lines == [".ic v(xcol.xr5c0.q)={vdd} v(xcol.xr5c0.qb)=0",
                     ".ic v(xcol.xr5c1.qb)={vdd} v(xcol.xr5c1.q)=0"]


@pytest.mark.parametrize("name", sorted(stimulus.BENCHES))
def test_deck_structure(name):
    bench = stimulus.BENCHES[name]
    text = stimulus.deck(bench)
    lines = text.splitlines()
    assert lines[1].startswith("* Generated by scripts/gen_benches.py")
    assert ".include netlist/column.spice" in lines
    assert "Vvdd vdd 0 {vdd}" in lines and "Vvdrv vdrv 0 {vdd}" in lines
    # Every control pin is driven by an inverter on the driver supply
    for pin in stimulus.CONTROLS:
        node = pin.lower()
        output = f"drv_{node}" if bench.pin_ammeters else node
        assert re.search(rf"^Xdrv_{node} in_{node} 0 0 vdrv vdrv {output} sky130_fd_sc_hd__inv_\d+$",
                         text, re.MULTILINE), pin
        assert f"Rsrc_{node} src_{node} in_{node} {stimulus.SOURCE_OHMS}" in lines
        assert (f"Vpin_{node} drv_{node} {node} 0" in lines) == bench.pin_ammeters, pin
    assert "Xload dout 0 0 vdrv vdrv dout_load sky130_fd_sc_hd__inv_4" in lines
    cells = [line for line in lines if line.startswith(".ic v(xcol.")]
    assert len(cells) == 32
    dout = [line for line in lines if line.startswith(".ic v(dout)")]
    assert len(dout) == int(bench.first_read_counts)
    assert f"wrdata {bench.output} {' '.join(bench.vectors)}" in lines


def test_committed_decks_match_the_generator(tmp_path):
    print("regenerating the decks into", tmp_path)
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_benches.py"), "--out", str(tmp_path)],
                   check=True, cwd=ROOT)
    for name in stimulus.BENCHES:
        committed = ROOT / "benches" / f"{name}.sp"
        assert committed.read_text() == (tmp_path / f"{name}.sp").read_text(), committed


def verilog_parameters():
    text = (ROOT / stimulus.COSIM_TOP).read_text()
    return {name: float(value) for name, value in
            re.findall(r"localparam real (\w+) = (-?[0-9.]+);", text)}


def test_cosim_timing_matches_the_verilog_top():
    found = verilog_parameters()
    timing = stimulus.CosimTiming()
    assert found["PERIOD"] * NS == pytest.approx(PERIOD)
    for field in ("reset_release", "command_setup", "wl_gap", "t_ws", "sae_lead", "sae_width",
                  "wl_after_sae", "write_wl_hold"):
        assert found[field.upper()] * NS == pytest.approx(getattr(timing, field)), field


def test_cosim_vector_matches_the_verilog_top():
    text = (ROOT / stimulus.COSIM_TOP).read_text()
    controls, = re.findall(r"assign outputs = \{~\{([^}]*)\}, q,", text)
    widths = {"wl_b": [f"WL{row}" for row in range(15, -1, -1)], "rsel": ["RSEL_B1", "RSEL_B0"],
              "wsel_b": ["WSEL1", "WSEL0"], "pre": ["PRE_B"], "we_b": ["WE"], "din_b": ["DIN"],
              "sae_b": ["SAE"]}
    pins = [pin for name in controls.replace(" ", "").split(",") for pin in widths[name]]
    assert pins == stimulus.LOGIC_PINS
    assert re.search(r"output logic \[(\d+):0\] drive", text)[1] == str(len(pins) + 1)


def test_sequence_of_the_logic_inputs():
    cycles = [Cycle("write", 3, 1, 1), Cycle("read", 3, 1)]
    timing = stimulus.CosimTiming()
    initial, changes, end = stimulus.sequence_events(cycles, timing)
    assert initial["clk"] == 1 and initial["rst_n"] == 0
    assert changes["rst_n"] == [(timing.reset_release, 1)]
    assert changes["clk"][:3] == [(5 * NS, 0), (10 * NS, 1), (15 * NS, 0)]
    # The write to address 7 is set up before the clock edge of cycle 0
    setup = 10 * NS - timing.command_setup
    for port in ("cs", "we", "din", "addr[0]", "addr[1]", "addr[2]"):
        assert changes[port][0] == (pytest.approx(setup), 1), port
    assert not changes["addr[3]"] and not changes["addr[4]"]
    assert changes["we"][1] == (pytest.approx(20 * NS - timing.command_setup), 0)
    # wl_in lasts past the clock edge in the write, for read_wl_width in the read
    rises = edges(changes, "wl_in", 1)
    falls = edges(changes, "wl_in", 0)
    assert rises[1] == pytest.approx(15 * NS + timing.wl_gap)
    assert falls[1] == pytest.approx(20 * NS + timing.write_wl_hold)
    assert falls[2] - rises[2] == pytest.approx(timing.read_wl_width)
    sae = edges(changes, "sae_in", 1)
    assert sae[2] - rises[2] == pytest.approx(timing.t_ws - timing.sae_lead)
    assert end == 40 * NS


def test_logic_delay_exceeds_the_checkerboard_step():
    # d_cosim posts an output on time only while ngspice's step is shorter
    # than its delay
    assert stimulus.CosimTiming().logic_delay > stimulus.BENCHES["checkerboard"].max_step


def test_cosim_deck_sets_every_bridge_delay():
    text = stimulus.deck(stimulus.BENCHES["checkerboard"])
    assert ".if" not in text
    models = re.findall(r"^\.model (\w+) (\w+) (.*)$", text, re.MULTILINE)
    kinds = {kind for _, kind, _ in models}
    assert kinds == {"d_cosim", "adc_bridge", "dac_bridge"}
    for name, kind, parameters in models:
        wanted = {"d_cosim": ["delay"], "adc_bridge": ["rise_delay", "fall_delay"],
                  "dac_bridge": ["t_rise", "t_fall"]}[kind]
        value = "200p" if kind == "d_cosim" else "100p"
        for parameter in wanted:
            assert re.search(rf"\b{parameter}={value}\b", parameters), (name, parameter)
    assert 'sim_args=["$ROOT/build/cosim/checkerboard.vvp"]' in text
    logic = re.search(r"^Alogic \[([^]]*)\] \[([^]]*)\]", text.replace("\n+ ", " "), re.MULTILINE)
    assert logic[1].split() == ["d_dout", "d_supply_above_1v7", "d_supply_above_1v9"]
    assert len(logic[2].split()) == len(stimulus.LOGIC_PINS) + 2


def test_gates_deck_drives_the_pins_from_the_logic():
    text = stimulus.deck(stimulus.BENCHES["checkerboard"], gates="build/gates/column_ctrl.spice")
    assert "d_cosim" not in text and ".include build/gates/column_ctrl.spice" in text
    logic, = re.findall(r"^Xlogic (.*) column_ctrl$", text, re.MULTILINE)
    assert len(logic.split()) == len(stimulus.logic_ports()) + 2
    assert "Xdrv_pre_b logic_pre 0 0 vdrv vdrv pre_b sky130_fd_sc_hd__inv_4" in text
    assert "Xdrv_wl3 logic_wl_b_3 0 0 vdrv vdrv wl3 sky130_fd_sc_hd__inv_2" in text
    for port in stimulus.LOGIC_INPUTS[:-1]:
        assert re.search(rf"^Vseq_{stimulus.logic_node(port)} logic_", text, re.MULTILINE), port
    # The logic's nodes are apart from the column's, but for DOUT and q
    column_nodes = set(re.search(r"^xcol (.*) column$", text, re.MULTILINE)[1].split())
    assert column_nodes & set(logic.split()) == {"dout", "0"}
    assert logic.split()[-3:] == ["q", "vdrv", "0"]
