"""Column model bench tests"""

import math
import shutil
import subprocess

import numpy as np
import pytest

from assaysense import model, stimulus
from assaysense.measure import MeasureError
from assaysense.model import ModelError
from assaysense.waveform import Waveform

NS = 1e-9
PS = 1e-12
VDD = 1.8


def waveform(columns, time):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [np.asarray(columns[name], dtype=float) for name in columns])
    return Waveform(names, data, "synthetic")


# Read current

def test_current_is_mean_out_of_source():
    time = np.linspace(0, 3 * NS, 301)
    current = np.where(time < 0.5 * NS, 0.0, -120e-6)
    assert model.mean_current_ua(time, current, (1 * NS, 2 * NS)) == pytest.approx(120.0)


def test_current_window_outside_run_fails():
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(ModelError):
        model.mean_current_ua(time, np.zeros_like(time), (1 * NS, 2 * NS))


# Trip level

def test_trip_level_at_node_crossing():
    time = np.linspace(0, 40 * NS, 4001)
    line = VDD * (1 - time / (40 * NS))
    # Q falls and QB rises through each other at 25 ns, where the line is at 0.675 V
    node = np.interp(time, [0, 24.9 * NS, 25.1 * NS, 40 * NS], [VDD, VDD, 0, 0])
    other = VDD - node
    assert model.trip_level(time, line, node, other, VDD) == pytest.approx(0.675, abs=2e-3)


def test_trip_level_without_flip_fails():
    time = np.linspace(0, 40 * NS, 401)
    line = VDD * (1 - time / (40 * NS))
    with pytest.raises(MeasureError):
        model.trip_level(time, line, np.full_like(time, VDD), np.zeros_like(time), VDD)


# Capacitance

def test_capacitance_from_charge_and_drop():
    assert model.capacitance_ff(36.0, 0.55 * NS, 0.2) == pytest.approx(99.0)
    # Twice the drop is half the capacitance
    assert model.capacitance_ff(36.0, 0.55 * NS, 0.4) == pytest.approx(49.5)


@pytest.mark.parametrize("current, seconds, volts", [(36.0, 0.5 * NS, 0.0),
                                                     (36.0, 0.5 * NS, -0.1),
                                                     (0.0, 0.5 * NS, 0.1),
                                                     (36.0, 0.0, 0.1)])
def test_capacitance_refuses_no_discharge(current, seconds, volts):
    with pytest.raises(ModelError):
        model.capacitance_ff(current, seconds, volts)


def ramp(time, at, start, end, width=20 * PS):
    return np.interp(time, [0, at - width, at + width, time[-1]], [start, start, end, end])


def line_wave(c_read, c_bl, probe):
    """The line run: the split grows from 15.2 ns and BLB0 alone falls from 25.2 ns."""
    time = np.linspace(0, 30 * NS, 30001)
    read_rate = probe * 1e-6 / (c_read * 1e-15)
    alone_rate = probe * 1e-6 / (c_bl * 1e-15)
    split = np.clip((time - 15.2 * NS) * read_rate, 0, None) * (time < 17 * NS)
    alone = np.clip((time - 25.2 * NS) * alone_rate, 0, None)
    columns = {
        "v(vdd)": np.full_like(time, VDD),
        "v(sae)": ramp(time, 15.55 * NS, 0, VDD),
        "v(xcol.sl)": np.full_like(time, VDD),
        "v(xcol.slb)": VDD - split,
        "v(xcol.bl0)": np.full_like(time, VDD),
        "v(xcol.blb0)": VDD - alone,
        "v(xcol.xsa.clk)": ramp(time, 15.72 * NS, 0, VDD),
    }
    return waveform(columns, time)


def test_lines_capacitances():
    figures = model.measure_lines(line_wave(105.0, 18.0, 36.0), VDD, 36.0)
    assert figures["c_read_ff"] == pytest.approx(105.0, rel=1e-3)
    assert figures["c_bl_ff"] == pytest.approx(18.0, rel=1e-3)
    assert figures["c_sl_ff"] == pytest.approx(87.0, rel=1e-2)


def test_lines_refuse_split_of_wrong_sign():
    wave = line_wave(105.0, 18.0, 36.0)
    index = wave.names.index("v(xcol.slb)")
    wave.data[:, index] = 2 * VDD - wave.data[:, index]
    with pytest.raises(ModelError):
        model.measure_lines(wave, VDD, 36.0)


def write_wave(rate, own, total):
    """The write run: BL0 falls from 5.2 ns, Q falls at 5.2 ns + total; in the second
    cycle WL5 rises at 16.0 ns with BLB0 already low, and Q rises own later."""
    time = np.linspace(0, 20 * NS, 20001)
    columns = {
        "v(vdd)": np.full_like(time, VDD),
        "v(wl5)": ramp(time, 5.2 * NS, 0, VDD) - ramp(time, 8.8 * NS, 0, VDD)
        + ramp(time, 16.0 * NS, 0, VDD),
        "v(we)": ramp(time, 5.2 * NS, 0, VDD) - ramp(time, 9.1 * NS, 0, VDD)
        + ramp(time, 15.2 * NS, 0, VDD),
        "v(wsel0)": ramp(time, 5.2 * NS, 0, VDD) - ramp(time, 9.1 * NS, 0, VDD)
        + ramp(time, 15.2 * NS, 0, VDD),
        "v(xcol.bl0)": np.clip(VDD - np.clip(time - 5.2 * NS, 0, None) * rate, 0, None),
        "v(xcol.blb0)": np.where(time > 15.5 * NS, 0.0, VDD),
        "v(xcol.xr5c0.q)": ramp(time, 5.2 * NS + total, VDD, 0)
        + ramp(time, 16.0 * NS + own, 0, VDD),
        "v(xcol.xr5c0.qb)": ramp(time, 5.2 * NS + total, 0, VDD)
        - ramp(time, 16.0 * NS + own, 0, VDD),
    }
    return waveform(columns, time)


def test_write_current_and_flip_time():
    # 18 fF falling 1.8 - 0.6 V in 80 ps is 270 uA
    rate = 1.2 / (80 * PS)
    figures = model.measure_write(write_wave(rate, 54 * PS, 134 * PS), VDD, 0.6, 18.0)
    assert figures["i_write_ua"] == pytest.approx(270.0, rel=1e-2)
    assert figures["t_flip_ns"] == pytest.approx(0.054, abs=1e-3)
    assert figures["t_write_spice_ns"] == pytest.approx(0.134, abs=1e-3)
    assert figures["t_write_model_ns"] == pytest.approx(0.134, abs=2e-3)


def test_write_refuses_bitline_not_low():
    wave = write_wave(1.2 / (80 * PS), 54 * PS, 134 * PS)
    wave.data[:, wave.names.index("v(xcol.blb0)")] = VDD
    with pytest.raises(ModelError, match="not below"):
        model.measure_write(wave, VDD, 0.6, 18.0)


# Preamp fit

def preamp_data(gain, tau, limit, splits=(0.01, 0.03, 0.1, 0.3)):
    times, inputs = np.meshgrid(np.linspace(80 * PS, 160 * PS, 9), np.array(splits))
    times, inputs = times.ravel(), inputs.ravel()
    return times, inputs, model.settling((times, inputs), gain, tau, limit)


def test_preamp_fit_recovers_curve():
    gain, tau, limit = model.fit_preamp(*preamp_data(5.1, 80 * PS, 0.85))
    assert gain == pytest.approx(5.1, rel=0.01)
    assert tau == pytest.approx(80 * PS, rel=0.01)
    assert limit == pytest.approx(0.85, rel=0.01)


def test_preamp_fit_tells_factor_of_two():
    gain, tau, _ = model.fit_preamp(*preamp_data(2.5, 160 * PS, 0.85))
    assert gain == pytest.approx(2.5, rel=0.02)
    assert tau == pytest.approx(160 * PS, rel=0.02)


def test_preamp_fit_refuses_wrong_sign():
    times, inputs, outputs = preamp_data(5.1, 80 * PS, 0.85)
    with pytest.raises(ModelError, match="sign"):
        model.fit_preamp(times, inputs, -outputs)


def test_preamp_fit_refuses_few_points():
    with pytest.raises(ModelError):
        model.fit_preamp([1e-10, 2e-10], [0.01, 0.01], [0.03, 0.04])


# Latch fit

def latch_data(start, tau, inputs=(0.05, 0.15, 0.45, 0.7)):
    inputs = np.array(inputs)
    return inputs, start + tau * np.log(VDD / inputs)


def test_latch_fit_recovers_line():
    start, tau = model.fit_latch(*latch_data(135 * PS, 11 * PS), VDD)
    assert start == pytest.approx(135 * PS, rel=1e-6)
    assert tau == pytest.approx(11 * PS, rel=1e-6)


def test_latch_fit_takes_magnitude_of_either_sign():
    inputs, delays = latch_data(135 * PS, 22 * PS)
    start, tau = model.fit_latch(inputs * np.array([1, -1, 1, -1]), delays, VDD)
    assert tau == pytest.approx(22 * PS, rel=1e-6)


def test_latch_fit_refuses_delay_that_falls_with_input():
    inputs, delays = latch_data(135 * PS, 11 * PS)
    with pytest.raises(ModelError, match="grow"):
        model.fit_latch(inputs, delays[::-1], VDD)


@pytest.mark.parametrize("inputs", [(0.1, 0.1, 0.1), (0.1, 0.0, 0.3), (0.1,)])
def test_latch_fit_refuses_bad_inputs(inputs):
    with pytest.raises(ModelError):
        model.fit_latch(inputs, [1e-10] * len(inputs), VDD)


# Access error

def test_error_is_worse_read_in_either_order():
    spice = {"read0": 0.74, "read1": 0.75}
    for model_delays in ({"read0": 0.70, "read1": 0.76}, {"read1": 0.76, "read0": 0.70}):
        errors, worst = model.error_pct(model_delays, spice)
        assert worst == pytest.approx(0.04 / 0.74 * 100)
        assert errors["read1"] == pytest.approx(0.01 / 0.75 * 100)
    # A model that is slow by the same amount is as wrong as one that is fast
    _, slow = model.error_pct({"read0": 0.78, "read1": 0.75}, spice)
    assert slow == pytest.approx(worst)


def test_error_refuses_missing_read():
    with pytest.raises(ModelError):
        model.error_pct({"read0": 0.7}, {"read0": 0.7, "read1": 0.7})


# Model output

def test_dout_lines_parsed():
    text = "events 27\ndout 5.8390 0\ndout 15.8210 1\n"
    assert model.parse_dout(text) == [(5.839, "0"), (15.821, "1")]


def test_garbled_dout_line_fails():
    with pytest.raises(ModelError):
        model.parse_dout("dout 5.8x 0\n")


def test_model_delay_takes_first_change_after_word_line():
    changes = [(5.839, "0"), (15.821, "1"), (25.839, "0")]
    assert model.model_delay(changes, 15.2, 20.0, 1) == pytest.approx(0.621)
    with pytest.raises(ModelError, match="went to 1"):
        model.model_delay(changes, 15.2, 20.0, 0)
    with pytest.raises(ModelError, match="did not move"):
        model.model_delay(changes, 16.0, 20.0, 1)


# Pin edges

def test_pin_events_at_half_supply():
    time = np.linspace(0, 10 * NS, 1001)
    rise = np.interp(time, [0, 5.0 * NS, 5.1 * NS, 10 * NS], [0, 0, VDD, VDD])
    fall = VDD - rise
    wave = waveform({"v(pre_b)": rise, "v(sae)": fall}, time)
    events = model.pin_events(wave, ["PRE_B", "SAE"], VDD)
    assert events[:2] == [(0.0, 0, 0), (0.0, 1, 1)]
    (t0, pin0, level0), (t1, pin1, level1) = events[2:]
    assert (pin0, level0, pin1, level1) == (0, 1, 1, 0)
    assert t0 == pytest.approx(5.05, abs=1e-6) and t1 == pytest.approx(5.05, abs=1e-6)


# Sense path read

def sense_wave(split, delays):
    """One read cycle: SAE at 5.55 ns, CLK, the latch output and DOUT after it."""
    time = np.linspace(0, 10 * NS, 10001)

    def step(at, start, end):
        return np.interp(time, [0, at - 20 * PS, at + 20 * PS, 10 * NS], [start, start, end, end])

    sae = 5.55 * NS
    strobe = sae + delays[0]
    decided = strobe + delays[1]
    dout = decided + delays[2]
    bit = int(split > 0)
    columns = {
        "v(vdd)": np.full_like(time, VDD),
        "v(sae)": step(sae, 0, VDD),
        "v(sl)": np.full_like(time, VDD - max(-split, 0)),
        "v(slb)": np.full_like(time, VDD - max(split, 0)),
        "v(xsa.clk)": step(strobe, 0, VDD),
        "v(xsa.xcore.po)": np.full_like(time, VDD),
        "v(xsa.xcore.pn)": VDD - 4 * split * (time > sae),
        "v(so)": step(decided, VDD, 0) if not bit else np.full_like(time, VDD),
        "v(sob)": step(decided, VDD, 0) if bit else np.full_like(time, VDD),
        "v(dout)": step(dout, 0, VDD) if bit else step(dout, VDD, 0),
    }
    return waveform(columns, time)


@pytest.mark.parametrize("split", [0.05, -0.05])
def test_sense_read_edges(split):
    delays = (0.166 * NS, 0.150 * NS, 0.068 * NS)
    read = model.sense_read(sense_wave(split, delays), 0, VDD)
    assert read["bit"] == int(split > 0)
    assert read["strobe"] - read["sae"] == pytest.approx(delays[0], abs=1 * PS)
    assert read["decided"] - read["strobe"] == pytest.approx(delays[1], abs=1 * PS)
    assert read["dout"] - read["decided"] == pytest.approx(delays[2], abs=1 * PS)
    assert read["output"] == pytest.approx(4 * split)


def test_sense_read_fails_on_swapped_latch_output():
    wave = sense_wave(0.05, (0.166 * NS, 0.150 * NS, 0.068 * NS))
    # SO falls where SOB should: the read of 1 finds no SOB fall
    index = {name: i for i, name in enumerate(wave.names)}
    wave.data[:, index["v(so)"]], wave.data[:, index["v(sob)"]] = (
        wave.data[:, index["v(sob)"]].copy(), wave.data[:, index["v(so)"]].copy())
    with pytest.raises(MeasureError):
        model.sense_read(wave, 0, VDD)


# The model in Icarus

PARAMETERS = {"vdd_v": 1.8, "i_cell_ua": 145.0, "c_bl_ff": 17.0, "c_sl_ff": 88.0, "a_pre": 5.0,
              "tau_pre_ns": 0.08, "v_pre_max_v": 0.85, "t_strobe_ns": 0.166,
              "t_latch0_ns": 0.135, "tau_latch_ns": 0.011, "v_os_mv": 2.0,
              "t_out_rise_ns": 0.068, "t_out_fall_ns": 0.065, "i_write_ua": 570.0,
              "v_trip_v": 0.61, "t_flip_ns": 0.054}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


def replay(tmp_path, events, parameters=PARAMETERS, cells=None, stop_ns=30.0):
    binary = tmp_path / "replay.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(model.MODEL),
                            str(model.REPLAY)], capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr
    cells = cells or stimulus.access_state()
    (tmp_path / "cells.txt").write_text("# test cells\n" + "".join(
        f"{r} {c} {b}\n" for (r, c), b in sorted(cells.items())))
    # One level for every pin at time zero, then the edges
    levels = {index: int(pin.startswith("RSEL_B")) for pin, index in PIN.items()}
    levels.update({pin: level for instant, pin, level in events if instant == 0})
    edges = sorted((event for event in events if event[0] > 0), key=lambda event: event[0])
    events = [(0.0, pin, level) for pin, level in levels.items()] + edges
    (tmp_path / "events.txt").write_text("".join(f"{t:.4f} {p} {level}\n"
                                                 for t, p, level in events))
    command = ["vvp", "-n", str(binary), f"+cells={tmp_path / 'cells.txt'}",
               f"+events={tmp_path / 'events.txt'}", f"+stop_ns={stop_ns}"]
    command += [f"+{name}={value}" for name, value in parameters.items()]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


PIN = {pin: index for index, pin in enumerate(stimulus.CONTROLS)}


def read_events(start, row, column, wl_width=1.5, sae_at=5.55):
    return [(start, PIN["PRE_B"], 0),
            (start, PIN[f"RSEL_B{column}"], 0), (start, PIN[f"RSEL_B{1 - column}"], 1),
            (start + 5.0, PIN["PRE_B"], 1), (start + 5.2, PIN[f"WL{row}"], 1),
            (start + sae_at, PIN["SAE"], 1), (start + sae_at + 1.0, PIN["SAE"], 0),
            (start + 5.2 + wl_width, PIN[f"WL{row}"], 0)]


def write_events(start, row, column, bit, wl_width=3.6):
    return [(start, PIN["PRE_B"], 0), (start, PIN["RSEL_B0"], 1), (start, PIN["RSEL_B1"], 1),
            (start, PIN["DIN"], bit), (start + 5.0, PIN["PRE_B"], 1),
            (start + 5.2, PIN[f"WL{row}"], 1), (start + 5.2, PIN["WE"], 1),
            (start + 5.2, PIN[f"WSEL{column}"], 1),
            (start + 5.2 + wl_width, PIN[f"WL{row}"], 0),
            (start + 5.5 + wl_width, PIN["WE"], 0),
            (start + 5.5 + wl_width, PIN[f"WSEL{column}"], 0)]


def douts(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return model.parse_dout(result.stdout)


def saturated_access(p):
    """WL to DOUT of a read whose split holds the preamp at its limit from SAE on."""
    v_in = p["v_pre_max_v"] * (1 - math.exp(-p["t_strobe_ns"] / p["tau_pre_ns"]))
    latch = p["t_latch0_ns"] + p["tau_latch_ns"] * math.log(p["vdd_v"] / v_in)
    return 0.35 + p["t_strobe_ns"] + latch


@needs_icarus
def test_model_reads_with_its_equations(tmp_path):
    events = read_events(0.0, 5, 1) + read_events(10.0, 5, 0)
    changes = douts(replay(tmp_path, events))
    expected = saturated_access(PARAMETERS)
    assert changes[0][1] == "0" and changes[1][1] == "1"
    assert changes[0][0] - 5.2 == pytest.approx(expected + PARAMETERS["t_out_fall_ns"], abs=2e-3)
    assert changes[1][0] - 15.2 == pytest.approx(expected + PARAMETERS["t_out_rise_ns"], abs=2e-3)


@needs_icarus
def test_model_small_split_follows_lag(tmp_path):
    # A weak cell keeps the preamp linear: check against a fine Euler integration
    parameters = dict(PARAMETERS, i_cell_ua=2.0, v_os_mv=0.0)
    changes = douts(replay(tmp_path, read_events(0.0, 5, 0), parameters))
    p = parameters
    slope = p["i_cell_ua"] / (p["c_bl_ff"] + p["c_sl_ff"])
    step = 1e-5
    output = 0.0
    for k in range(int(round(p["t_strobe_ns"] / step))):
        split = slope * (0.35 + k * step)
        output += step * (p["a_pre"] * split - output) / p["tau_pre_ns"]
    latch = p["t_latch0_ns"] + p["tau_latch_ns"] * math.log(p["vdd_v"] / output)
    expected = 0.35 + p["t_strobe_ns"] + latch + p["t_out_rise_ns"]
    assert changes[0][1] == "1"
    assert changes[0][0] - 5.2 == pytest.approx(expected, abs=2e-3)


@needs_icarus
def test_model_sae_without_split_takes_offset_sign(tmp_path):
    # No word line: the offset alone decides, and its sign is the bit
    events = [e for e in read_events(0.0, 5, 0) if e[1] != PIN["WL5"]]
    for offset, bit in ((2.0, "1"), (-2.0, "0")):
        changes = douts(replay(tmp_path, events, dict(PARAMETERS, v_os_mv=offset)))
        assert [level for _, level in changes] == [bit]


@needs_icarus
def test_model_write_needs_its_time(tmp_path):
    # r5c0 holds 1: write 0 and read it, then write 1 just too briefly and just
    # long enough, reading after each
    p = PARAMETERS
    needed = (p["vdd_v"] - p["v_trip_v"]) * p["c_bl_ff"] / p["i_write_ua"] + p["t_flip_ns"]
    events = (write_events(0.0, 5, 0, 0) + read_events(10.0, 5, 0)
              + write_events(20.0, 5, 0, 1, wl_width=needed - 0.01) + read_events(30.0, 5, 0)
              + write_events(40.0, 5, 0, 1, wl_width=needed + 0.01) + read_events(50.0, 5, 0))
    changes = douts(replay(tmp_path, events, stop_ns=60.0))
    assert [level for instant, level in changes if 10 < instant < 20] == ["0"]
    assert [level for instant, level in changes if 30 < instant < 40] == []
    assert [level for instant, level in changes if 50 < instant < 60] == ["1"]


@needs_icarus
def test_model_lines_unknown_until_precharge(tmp_path):
    # SAE before any precharge leaves DOUT unknown; a read after one sets it
    first = [(0.0, PIN["PRE_B"], 1), (5.55, PIN["SAE"], 1), (6.55, PIN["SAE"], 0)]
    changes = douts(replay(tmp_path, first + read_events(10.0, 5, 1)))
    assert [level for _, level in changes] == ["0"]
    assert changes[0][0] > 15.2


@needs_icarus
def test_model_word_line_before_precharge_loses_cells(tmp_path):
    # A word line on lines of unknown level may write its cells
    first = [(0.0, PIN["PRE_B"], 1), (5.2, PIN["WL5"], 1), (6.7, PIN["WL5"], 0)]
    changes = douts(replay(tmp_path, first + read_events(10.0, 5, 1) + read_events(20.0, 4, 1)))
    assert [level for instant, level in changes if instant < 20] == []
    assert [level for instant, level in changes if instant > 20] == ["1"]


@needs_icarus
@pytest.mark.parametrize("name", ["a_pre", "t_flip_ns"])
def test_model_stops_without_parameter(tmp_path, name):
    parameters = {key: value for key, value in PARAMETERS.items() if key != name}
    result = replay(tmp_path, read_events(0.0, 5, 0), parameters)
    assert result.returncode != 0
    assert f"+{name}=" in result.stdout + result.stderr


@needs_icarus
def test_model_stops_on_garbled_parameter(tmp_path):
    result = replay(tmp_path, read_events(0.0, 5, 0), dict(PARAMETERS, tau_pre_ns="fast"))
    assert result.returncode != 0


@needs_icarus
def test_replay_stops_on_garbled_events(tmp_path):
    result = replay(tmp_path, [(0.0, 99, 1)])
    assert result.returncode != 0
    assert "bad line" in result.stdout + result.stderr


@needs_icarus
def test_replay_stops_on_short_cells_file(tmp_path):
    cells = {(r, c): 0 for r in range(16) for c in range(2) if (r, c) != (15, 1)}
    result = replay(tmp_path, read_events(0.0, 5, 0), cells=cells)
    assert result.returncode != 0
    assert "holds 31 cells" in result.stdout + result.stderr


def early(events, pins, lead):
    """Move the rising edges of the listed pins earlier by lead ns."""
    return [(t - lead if pin in pins and level == 1 else t, pin, level) for t, pin, level in events]


@needs_icarus
def test_model_writes_unknown_cell(tmp_path):
    # A word line on lines of unknown level leaves r5 unknown; a write with WE
    # ahead of WL, as column_ctrl orders them, sets it again
    first = [(0.0, PIN["PRE_B"], 1), (5.2, PIN["WL5"], 1), (6.7, PIN["WL5"], 0)]
    write = early(write_events(10.0, 5, 0, 0), (PIN["WE"], PIN["WSEL0"]), 0.2)
    changes = douts(replay(tmp_path, first + write + read_events(20.0, 5, 0), stop_ns=30.0))
    assert [level for instant, level in changes if instant > 20] == ["0"]


@needs_icarus
@pytest.mark.parametrize("bit", [0, 1])
def test_model_write_lands_once(tmp_path, bit):
    # WE 1 ns ahead of WL: the write lands and the cell does not toggle after it
    write = early(write_events(0.0, 5, 0, bit), (PIN["WE"], PIN["WSEL0"]), 1.0)
    cells = dict(stimulus.access_state())
    cells[(5, 0)] = 1 - bit
    events = write + read_events(10.0, 5, 0) + read_events(20.0, 5, 0)
    changes = douts(replay(tmp_path, events, cells=cells, stop_ns=30.0))
    assert [level for instant, level in changes if instant > 10] == [str(bit)]


@needs_icarus
def test_model_write_after_emptied_line_loses_cell(tmp_path):
    # WL 1 ns ahead of WE: the cell empties its 0 side, the driver then pulls
    # the other, both lines sit below the trip level and the cell is lost
    write = early(write_events(10.0, 5, 0, 0), (PIN["WL5"],), 1.0)
    events = read_events(0.0, 4, 0) + write + read_events(20.0, 5, 0)
    changes = douts(replay(tmp_path, events, stop_ns=30.0))
    assert [level for instant, level in changes] == ["0", "x"]
