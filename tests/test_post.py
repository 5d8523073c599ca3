"""Column post-processing tests on synthetic waveforms"""

import re
from pathlib import Path

import numpy as np
import pytest

from assaysense import post, stimulus
from assaysense.stimulus import PERIOD

NS = 1e-9
PS = 1e-12
VDD = 1.8
RAMP = 100 * PS
WORD_LINE_RISE = stimulus.Timing().precharge + stimulus.Timing().pre_to_wl


class Signal:
    """A piecewise-linear signal built from ramped steps."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def step(self, time, level):
        last = self.points[-1][1]
        self.points += [(time - RAMP / 2, last), (time + RAMP / 2, level)]

    def at(self, times):
        x, y = zip(*self.points)
        return np.interp(times, x, y)


def pins(bench, delays=None):
    """Pin waveforms of a bench's stimulus, each edge late by its driver delay."""
    # Give SAE the slower driver that its source lead makes up for
    delays = {"SAE": 50 * PS + stimulus.Timing().sae_lead, **(delays or {})}
    initial, changes = stimulus.pin_events(bench.cycles)
    signals = {}
    for pin in stimulus.CONTROLS:
        signal = Signal(initial[pin] * VDD)
        for time, bit in changes[pin]:
            signal.step(time + delays.get(pin, 50 * PS), bit * VDD)
        signals[f"v({pin.lower()})"] = signal
    return signals


def dout(bench, access_ns, flip=(), high=VDD, start=1):
    """DOUT that settles to each read's expected bit access_ns after its word line."""
    signal = Signal(start * high)
    for index, bit in stimulus.expected_reads(bench.cycles, bench.state):
        if index in flip:
            bit = 1 - bit
        delay = access_ns[bit] if isinstance(access_ns, dict) else access_ns
        time = index * PERIOD + WORD_LINE_RISE + 50 * PS + delay * NS
        if abs(signal.points[-1][1] - bit * high) > 1e-9:
            signal.step(time, bit * high)
    return signal


def write_case(folder, bench, signals, cpu="12.5", stop=None):
    stop = bench.stop if stop is None else stop
    times = np.array(sorted({0.0, stop} | {time for signal in signals.values()
                                           for time, _ in signal.points if 0 < time < stop}))
    columns = [times] + [signals[name].at(times) for name in bench.vectors]
    header = " ".join(["time"] + list(bench.vectors))
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns))
    (folder / bench.output).write_text(f" {header}\n{rows}\n")
    if cpu is not None:
        (folder / "run.log").write_text(
            f"No. of Data Rows : {len(times)}\nTotal analysis time (seconds) = {cpu}\n")


def access_signals(bench, access_ns):
    signals = pins(bench)
    signals["v(vdd)"] = Signal(VDD)
    signals["v(dout)"] = dout(bench, access_ns)
    return signals


def run_post(tmp_path, monkeypatch, name, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = post.main([name])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return status, figures, output.err


@pytest.mark.parametrize("read0, read1", [(0.8, 0.6), (0.6, 0.8)])
def test_access_known_delays(tmp_path, monkeypatch, capsys, read0, read1):
    bench = stimulus.BENCHES["access"]
    write_case(tmp_path, bench, access_signals(bench, {0: read0, 1: read1}))
    status, figures, _ = run_post(tmp_path, monkeypatch, "access", capsys)
    assert status == 0
    assert figures["t_wl_dout_read0_ns"] == pytest.approx(read0, abs=1e-6)
    assert figures["t_wl_dout_read1_ns"] == pytest.approx(read1, abs=1e-6)
    assert figures["t_wl_dout_ns"] == pytest.approx(0.8, abs=1e-6)
    assert figures["t_ws_ns"] == pytest.approx(stimulus.T_WS * 1e9, abs=1e-6)
    assert figures["cpu_s"] == 12.5


@pytest.mark.parametrize("first_ns", [0.9, 0.5])
def test_access_counts_the_first_read(tmp_path, monkeypatch, capsys, first_ns):
    bench = stimulus.BENCHES["access"]
    signals = access_signals(bench, 0.6)
    # The first read after power-up, a 0, is slower or faster than the others
    first = Signal(VDD)
    first.step(WORD_LINE_RISE + 50 * PS + first_ns * NS, 0.0)
    later = signals["v(dout)"]
    signals["v(dout)"] = first
    first.points += [point for point in later.points[3:]]
    write_case(tmp_path, bench, signals)
    status, figures, _ = run_post(tmp_path, monkeypatch, "access", capsys)
    assert status == 0
    assert figures["t_wl_dout_read0_ns"] == pytest.approx(max(first_ns, 0.6), abs=1e-6)
    assert figures["t_wl_dout_read1_ns"] == pytest.approx(0.6, abs=1e-6)
    assert figures["t_wl_dout_ns"] == pytest.approx(max(first_ns, 0.6), abs=1e-6)


def test_access_wrong_read_fails(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["access"]
    signals = access_signals(bench, 0.7)
    signals["v(dout)"] = dout(bench, 0.7, flip=(2,))
    write_case(tmp_path, bench, signals)
    status, figures, error = run_post(tmp_path, monkeypatch, "access", capsys)
    assert status == 1 and not figures
    assert "r5c1 in cycle 2 gave 1, expected 0" in error


def test_access_dout_that_never_moves_fails(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["access"]
    signals = access_signals(bench, 0.7)
    signals["v(dout)"] = Signal(0.0)
    write_case(tmp_path, bench, signals)
    status, figures, error = run_post(tmp_path, monkeypatch, "access", capsys)
    assert status == 1 and not figures
    assert "expected 1" in error


@pytest.mark.parametrize("charge1, charge0", [(0.30, 0.40), (0.40, 0.30)])
def test_energy_known_charge(tmp_path, monkeypatch, capsys, charge1, charge0):
    bench = stimulus.BENCHES["energy"]
    leak = 1e-6

    # Draw one pulse of the given charge early in each cycle
    current = Signal(-leak)
    for index, picocoulombs in enumerate([0.5, charge1, charge0]):
        start = index * PERIOD + 0.5 * NS
        current.step(start, -leak - picocoulombs * 1e-3)
        current.step(start + 1 * NS, -leak)

    signals = access_signals(bench, 0.7)
    signals["i(vvdd)"] = current

    # Pass a tenth of the charge through each preamp load of 4 kohm, as a drop
    # below VDD, and a twentieth through the PMOS head switch, which ngspice
    # reports as a negative drain current
    load_ohms = 4000.0
    signals[stimulus.LOAD_REPLICA] = Signal(-VDD / load_ohms)
    for name in stimulus.PREAMP_OUTPUTS:
        output = Signal(VDD)
        for index, picocoulombs in enumerate([0.5, charge1, charge0]):
            start = index * PERIOD + 5.5 * NS
            output.step(start, VDD - 0.1 * picocoulombs * 1e-3 * load_ohms)
            output.step(start + 1 * NS, VDD)
        signals[name] = output
    for name in stimulus.BIAS_CURRENTS:
        drain = Signal(0.0)
        for index, picocoulombs in enumerate([0.5, charge1, charge0]):
            start = index * PERIOD + 5.5 * NS
            drain.step(start, -0.05 * picocoulombs * 1e-3)
            drain.step(start + 1 * NS, 0.0)
        signals[name] = drain

    # Push 0.02 pC into PRE_B and 0.01 pC into SAE in each cycle, and draw
    # charge back out of both, which their drivers sink and which must not count
    for name in stimulus.PIN_CURRENTS:
        signals[name] = Signal(0.0)
    for name, picocoulombs in (("i(vpin_pre_b)", 0.02), ("i(vpin_sae)", 0.01)):
        pin = Signal(0.0)
        for index in range(3):
            start = index * PERIOD + 5.2 * NS
            pin.step(start, picocoulombs * 1e-3)
            pin.step(start + 1 * NS, -picocoulombs * 1e-3)
            pin.step(start + 2 * NS, 0.0)
        signals[name] = pin
    write_case(tmp_path, bench, signals)

    status, figures, _ = run_post(tmp_path, monkeypatch, "energy", capsys)
    assert status == 0
    leak_pc = leak * PERIOD * 1e12
    pins_pc = 0.03
    assert figures["e_supply_read1_pj"] == pytest.approx(VDD * (charge1 + leak_pc), rel=1e-3)
    assert figures["e_pins_read1_pj"] == pytest.approx(VDD * pins_pc, rel=1e-3)
    assert figures["e_pin_pre_b_pj"] == pytest.approx(VDD * 0.02, rel=1e-3)
    assert figures["e_pin_sae_pj"] == pytest.approx(VDD * 0.01, rel=1e-3)
    assert figures["e_pin_wl_pj"] == 0
    assert figures["e_read1_pj"] == pytest.approx(VDD * (charge1 + leak_pc + pins_pc), rel=1e-3)
    assert figures["e_read0_pj"] == pytest.approx(VDD * (charge0 + leak_pc + pins_pc), rel=1e-3)
    assert figures["e_read_pj"] == pytest.approx(VDD * (0.40 + leak_pc + pins_pc), rel=1e-3)
    assert figures["e_preamp_bias_read1_pj"] == pytest.approx(VDD * 0.25 * charge1, rel=1e-3)
    assert figures["e_preamp_bias_read0_pj"] == pytest.approx(VDD * 0.25 * charge0, rel=1e-3)
    assert figures["e_preamp_bias_pj"] == pytest.approx(VDD * 0.25 * 0.40, rel=1e-3)
    assert figures["r_load_ohm"] == pytest.approx(load_ohms, rel=1e-6)


def test_load_replica_matches_preamp():
    schematic = (Path(__file__).resolve().parent.parent / "xschem" / "preamp.sch").read_text()
    loads = re.findall(r"name=R[12] W=([0-9.]+) L=([0-9.]+) model=res_high_po", schematic)
    assert len(loads) == 2
    for width, length in loads:
        assert (float(width), float(length)) == (stimulus.PREAMP_LOAD["W"], stimulus.PREAMP_LOAD["L"])


def checkerboard_signals(bench, delays=None, flip=(), q_flip=()):
    """Pins of the source timing moved to the cosimulation's first cycle, DOUT,
    q registered at the start of the cycle after each read, and the unknown
    flag high until reset has reached the outputs."""
    signals = {}
    for name, signal in pins(bench, delays).items():
        shifted = Signal(signal.points[0][1])
        shifted.points += [(time + bench.start, level) for time, level in signal.points[1:]]
        signals[name] = shifted
    signals["v(vdd)"] = Signal(VDD)
    signals["v(dout)"] = Signal(0.0)
    signals["v(q)"] = Signal(0.0)
    for index, bit in stimulus.expected_reads(bench.cycles, bench.state):
        time = bench.cycle_start(index) + WORD_LINE_RISE + 50 * PS + 0.7 * NS
        level = (1 - bit if index in flip else bit) * 1.75
        if abs(signals["v(dout)"].points[-1][1] - level) > 1e-9:
            signals["v(dout)"].step(time, level)
        level = (1 - bit if index in q_flip else bit) * VDD
        if abs(signals["v(q)"].points[-1][1] - level) > 1e-9:
            signals["v(q)"].step(bench.cycle_start(index + 1) + 0.5 * NS, level)
    signals["v(unknown)"] = Signal(VDD)
    signals["v(unknown)"].step(0.5 * NS, 0.0)
    return signals


def write_cosim_log(folder, corner="tt_025C_1v80", cpu="130.5"):
    (folder / "run.log").write_text(
        "SDF WARNING: column_ctrl.sdf:622: TIMINGCHECK not supported.\n"
        f"checkerboard_cosim: column_ctrl annotated with /p/build/logic/column_ctrl_{corner}.sdf\n"
        f"Total analysis time (seconds) = {cpu}\n")


def run_checkerboard(tmp_path, monkeypatch, capsys, signals, corner="tt_025C_1v80"):
    bench = stimulus.BENCHES["checkerboard"]
    write_case(tmp_path, bench, signals, cpu=None)
    write_cosim_log(tmp_path, corner)
    return run_post(tmp_path, monkeypatch, "checkerboard", capsys)


def test_checkerboard_clean(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["checkerboard"]
    status, figures, _ = run_checkerboard(tmp_path, monkeypatch, capsys, checkerboard_signals(bench))
    assert status == 0
    assert figures["bit_errors"] == 0
    assert figures["reads"] == 64
    assert figures["dout_margin_mv"] == pytest.approx(850, abs=0.01)
    assert figures["t_pre_wl_min_ns"] == pytest.approx(0.2, abs=1e-5)
    assert figures["t_ws_min_ns"] == pytest.approx(stimulus.T_WS * 1e9, abs=1e-5)
    assert figures["t_ws_max_ns"] == pytest.approx(stimulus.T_WS * 1e9, abs=1e-5)
    assert figures["cpu_s"] == 130.5


def test_checkerboard_counts_dout_and_q_errors(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["checkerboard"]
    reads = [index for index, _ in stimulus.expected_reads(bench.cycles, bench.state)]
    signals = checkerboard_signals(bench, delays={"PRE_B": 80 * PS, "WL9": 130 * PS},
                                   flip=(reads[3], reads[40]), q_flip=(reads[63],))
    status, figures, _ = run_checkerboard(tmp_path, monkeypatch, capsys, signals)
    assert status == 0
    assert figures["dout_errors"] == 2
    assert figures["q_errors"] == 1
    assert figures["bit_errors"] == 3
    assert figures["dout_margin_mv"] == pytest.approx(-900, abs=0.01)
    assert figures["t_pre_wl_min_ns"] == pytest.approx(0.17, abs=1e-5)
    # WL9's driver is 80 ps slower than the others
    assert figures["t_ws_min_ns"] == pytest.approx(stimulus.T_WS * 1e9 - 0.08, abs=1e-5)
    assert figures["t_ws_max_ns"] == pytest.approx(stimulus.T_WS * 1e9, abs=1e-5)


def test_word_line_before_precharge_release_is_negative(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["checkerboard"]
    # PRE_B rising 300 ps late comes 50 ps after the word line
    signals = checkerboard_signals(bench, delays={"PRE_B": 350 * PS})
    status, figures, _ = run_checkerboard(tmp_path, monkeypatch, capsys, signals)
    assert status == 0
    assert figures["t_pre_wl_min_ns"] == pytest.approx(-0.1, abs=1e-5)


def test_word_line_late_fall_shrinks_separation(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["checkerboard"]
    # A write's word line falling 1.1 ns late leaves 100 ps before PRE_B falls
    signals = checkerboard_signals(bench, delays={"WL0": 1150 * PS})
    status, figures, _ = run_checkerboard(tmp_path, monkeypatch, capsys, signals)
    assert status == 0
    assert figures["t_pre_wl_min_ns"] == pytest.approx(0.1, abs=1e-5)


def test_checkerboard_unknown_output_fails(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["checkerboard"]
    signals = checkerboard_signals(bench)
    signals["v(unknown)"].step(400 * NS, VDD / 2 + 0.1)
    status, figures, error = run_checkerboard(tmp_path, monkeypatch, capsys, signals)
    assert status == 1 and not figures
    assert "unknown at 400.0" in error


def test_checkerboard_missing_sense_pulse_fails(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["checkerboard"]
    signals = checkerboard_signals(bench)
    signals["v(sae)"] = Signal(0.0)
    status, figures, error = run_checkerboard(tmp_path, monkeypatch, capsys, signals)
    assert status == 1 and not figures
    assert "SAE has 0 rise crossings" in error


def test_checkerboard_sdf_that_misses_the_netlist_fails(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["checkerboard"]
    write_case(tmp_path, bench, checkerboard_signals(bench), cpu=None)
    write_cosim_log(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("SDF WARNING: column_ctrl.sdf:40: Unable to find u_wl in current scope\n")
    status, figures, error = run_post(tmp_path, monkeypatch, "checkerboard", capsys)
    assert status == 1 and not figures
    assert "Unable to find u_wl" in error


@pytest.mark.parametrize("corner, message", [
    ("ss_n40C_1v60", "not the tt_025C_1v80 corner"),
    (None, "0 annotations"),
])
def test_checkerboard_wrong_or_missing_annotation_fails(tmp_path, monkeypatch, capsys, corner, message):
    bench = stimulus.BENCHES["checkerboard"]
    write_case(tmp_path, bench, checkerboard_signals(bench), cpu=None)
    if corner:
        write_cosim_log(tmp_path, corner)
    else:
        (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    status, figures, error = run_post(tmp_path, monkeypatch, "checkerboard", capsys)
    assert status == 1 and not figures
    assert message in error


def test_transistor_logic_needs_no_annotation(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["checkerboard"]
    write_case(tmp_path, bench, checkerboard_signals(bench), cpu="1500")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["checkerboard", "--gates"]) == 0
    assert "bit_errors = 0" in capsys.readouterr().out


def test_logic_corner_follows_the_supply():
    assert stimulus.logic_corner(1.62) == "ss_n40C_1v60"
    assert stimulus.logic_corner(1.8) == "tt_025C_1v80"
    assert stimulus.logic_corner(1.98) == "ff_100C_1v95"


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    status, figures, error = run_post(tmp_path, monkeypatch, "access", capsys)
    assert status == 1 and not figures
    assert "access.txt: cannot read" in error


def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "energy.txt").write_text(" time v(vdd)\n 0 1.8\n 1e-9 1..8\n 2e-9 1.8\n")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    status, figures, error = run_post(tmp_path, monkeypatch, "energy", capsys)
    assert status == 1 and not figures
    assert "not a number" in error


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["access"]
    signals = access_signals(bench, 0.7)
    write_case(tmp_path, bench, signals)
    text = (tmp_path / "access.txt").read_text().replace("v(sae)", "v(sae_x)")
    (tmp_path / "access.txt").write_text(text)
    status, figures, error = run_post(tmp_path, monkeypatch, "access", capsys)
    assert status == 1 and not figures
    assert "no column 'sae'" in error


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["access"]
    write_case(tmp_path, bench, access_signals(bench, 0.7), stop=25 * NS)
    status, _, error = run_post(tmp_path, monkeypatch, "access", capsys)
    assert status == 1
    assert "ends at 25.000 ns" in error


def test_missing_cpu_time_fails(tmp_path, monkeypatch, capsys):
    bench = stimulus.BENCHES["access"]
    write_case(tmp_path, bench, access_signals(bench, 0.7), cpu=None)
    status, figures, error = run_post(tmp_path, monkeypatch, "access", capsys)
    assert status == 1 and not figures
    assert "run.log" in error


def test_unknown_bench_and_missing_folder_fail(tmp_path, monkeypatch, capsys):
    status, _, error = run_post(tmp_path, monkeypatch, "nobench", capsys)
    assert status == 1 and "unknown bench" in error
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["access"]) == 1
    assert post.main([]) == 2
