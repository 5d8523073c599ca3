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


# Cell's own pulse

def pulse_wave(rise, fall, current, edge, kick=50e-6):
    """A word line at VDD / 2 from rise to fall, the cell current ramping over
    edge from each, and a coupled spike of each sign at the word line's edges."""
    time = np.linspace(0, 5 * NS, 50001)
    word_line = ramp(time, rise, 0, VDD) - ramp(time, fall, 0, VDD)
    drawn = (np.interp(time, [rise, rise + edge], [0, current])
             - np.interp(time, [fall, fall + edge], [0, current]))
    spikes = kick * (ramp(time, rise, 0, 1, 5 * PS) - ramp(time, rise + 10 * PS, 0, 1, 5 * PS)
                     - ramp(time, fall, 0, 1, 5 * PS) + ramp(time, fall + 10 * PS, 0, 1, 5 * PS))
    # The source's current flows into its positive terminal
    return waveform({"v(wl5)": word_line, "i(vbl_pulse)": -(drawn + spikes)}, time)


def test_cell_pulse_is_width_less_own_charge():
    # A 60 ps ramp on and off, late by the same at each edge: the charge of the
    # word line's own width at full current
    wave = pulse_wave(2.06 * NS, 2.24 * NS, 100e-6, 60 * PS)
    figures = model.cell_pulse(wave, VDD, 100.0)
    assert figures["t_wl_pulse_ns"] == pytest.approx(0.18, abs=1e-4)
    assert figures["t_cell_ns"] == pytest.approx(0.0, abs=1e-4)
    figures = model.cell_pulse(wave, VDD, 125.0)
    assert figures["t_cell_ns"] == pytest.approx(0.18 - 0.18 * 100 / 125, abs=1e-4)


def test_cell_pulse_refuses_no_charge_or_late_pulse():
    with pytest.raises(ModelError, match="drew"):
        model.cell_pulse(pulse_wave(2.06 * NS, 2.24 * NS, 0.0, 60 * PS), VDD, 100.0)
    with pytest.raises(ModelError, match="window"):
        model.cell_pulse(pulse_wave(4.06 * NS, 4.24 * NS, 100e-6, 60 * PS), VDD, 100.0)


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


def line_wave(c_read, c_bl, probe, c_first=None):
    """The line run: SL falls from 5.2 ns on c_first, the split grows from 15.2 ns
    on c_read until SAE and half as fast after it, and BLB0 alone falls from 25.2 ns."""
    time = np.linspace(0, 30 * NS, 30001)
    first_rate = probe * 1e-6 / ((c_first or c_read) * 1e-15)
    read_rate = probe * 1e-6 / (c_read * 1e-15)
    alone_rate = probe * 1e-6 / (c_bl * 1e-15)
    first = np.clip((time - 5.2 * NS) * first_rate, 0, None) * (time < 7 * NS)
    split = (np.clip((np.minimum(time, 15.41 * NS) - 15.2 * NS) * read_rate, 0, None)
             + np.clip((time - 15.41 * NS) * read_rate / 2, 0, None)) * (time < 17 * NS)
    alone = np.clip((time - 25.2 * NS) * alone_rate, 0, None)
    columns = {
        "v(vdd)": np.full_like(time, VDD),
        "v(sae)": ramp(time, 5.41 * NS, 0, VDD) - ramp(time, 6.41 * NS, 0, VDD)
        + ramp(time, 15.41 * NS, 0, VDD),
        "v(xcol.sl)": VDD - first,
        "v(xcol.slb)": VDD - split,
        "v(xcol.bl0)": np.full_like(time, VDD),
        "v(xcol.blb0)": VDD - alone,
        "v(xcol.xsa.clk)": ramp(time, 15.59 * NS, 0, VDD),
    }
    return waveform(columns, time)


def test_lines_capacitances():
    figures = model.measure_lines(line_wave(72.0, 18.0, 36.0, c_first=63.0), VDD, 36.0)
    assert figures["c_read_ff"] == pytest.approx(72.0, rel=1e-3)
    assert figures["c_read_first_ff"] == pytest.approx(63.0, rel=1e-3)
    assert figures["c_bl_ff"] == pytest.approx(18.0, rel=1e-3)
    assert figures["c_sl_ff"] == pytest.approx(54.0, rel=1e-2)
    assert figures["c_sl_first_ff"] == pytest.approx(45.0, rel=1e-2)
    # Up to the strobe the read sees the preamp's input too
    assert figures["c_read_strobe_ff"] == pytest.approx(72.0 * 0.39 / (0.21 + 0.09), rel=1e-2)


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

PARAMETERS = {"vdd_v": 1.8, "i_cell_ua": 145.0, "t_cell_ns": 0.0, "c_bl_ff": 17.0,
              "c_sl_ff": 88.0, "c_sl_first_ff": 88.0, "a_pre": 5.0,
              "tau_pre_ns": 0.08, "v_pre_max_v": 0.85, "t_strobe_ns": 0.166,
              "t_latch0_ns": 0.135, "tau_latch_ns": 0.011, "v_os_mv": 2.0,
              "t_out_rise_ns": 0.068, "t_out_fall_ns": 0.065, "i_write_ua": 570.0,
              "v_trip_v": 0.61, "t_flip_ns": 0.054}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


def replay(tmp_path, events, parameters=PARAMETERS, cells=None, stop_ns=30.0, drops=None):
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
    if drops is not None:
        text = drops if isinstance(drops, str) else "".join(
            f"{t:.4f} {side} {volts:.6e}\n" for t, side, volts in drops)
        (tmp_path / "drops.txt").write_text("# test drops\n" + text)
        command.append(f"+drops={tmp_path / 'drops.txt'}")
    return subprocess.run(command, capture_output=True, text=True)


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
@pytest.mark.parametrize("name", ["a_pre", "t_flip_ns", "t_cell_ns", "c_sl_first_ff"])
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


# Split at SAE and small split, measurement

def test_read_names_count_the_first_read():
    assert [(name, index, bit) for name, index, bit in model.read_names(model.access_bench())] == [
        ("first_read0", 0, 0), ("read1", 1, 1), ("read0", 2, 0)]


def split_wave(splits, sae_at=5.41, swap=False):
    """Reads of the access run: SL - SLB steps to each read's split at 5.3 ns and
    DOUT follows the read's bit, SAE rising at sae_at in each cycle."""
    time = np.linspace(0, 30 * NS, 30001)
    sl = np.full_like(time, VDD)
    slb = np.full_like(time, VDD)
    sae = np.zeros_like(time)
    dout = np.full_like(time, VDD)
    for index, split in enumerate(splits):
        start = index * 10 * NS
        inside = (time > start + 5.3 * NS) & (time < start + 9 * NS)
        line = slb if split > 0 else sl
        line[inside] = VDD - abs(split)
        sae += ramp(time, start + sae_at * NS, 0, VDD) - ramp(time, start + (sae_at + 1) * NS, 0, VDD)
        dout[time > start + 6 * NS] = VDD * (split > 0)
    if swap:
        sl, slb = slb, sl
    columns = {"v(vdd)": np.full_like(time, VDD), "v(sae)": sae, "v(dout)": dout,
               "v(xcol.sl)": sl, "v(xcol.slb)": slb}
    return waveform(columns, time)


def test_split_at_sae_per_read():
    splits = model.measure_split(split_wave([-0.356, 0.326, -0.329]), VDD)
    assert splits == pytest.approx({"first_read0": 356.0, "read1": 326.0, "read0": 329.0})


def test_split_of_wrong_sign_fails():
    with pytest.raises(ModelError, match="read of"):
        model.measure_split(split_wave([-0.356, 0.326, -0.329], swap=True), VDD)


def test_split_read_wrong_fails():
    wave = split_wave([-0.356, 0.326, -0.329])
    wave.data[:, wave.names.index("v(dout)")] = VDD
    with pytest.raises(ModelError, match="gave 1, expected 0"):
        model.measure_split(wave, VDD)


def test_model_split_takes_one_rise_per_read():
    printed = model.parse_splits("events 40\nsplit 5.4100 -3.5e-01\nsplit 15.4100 3.3e-01\n")
    assert printed == [(5.41, -0.35), (15.41, 0.33)]
    assert model.model_split(printed, 10.0, 20.0, 1) == pytest.approx(0.33)
    with pytest.raises(ModelError, match="read of 0"):
        model.model_split(printed, 10.0, 20.0, 0)
    with pytest.raises(ModelError, match="not one"):
        model.model_split(printed, 0.0, 20.0, 1)
    with pytest.raises(ModelError, match="not one"):
        model.model_split(printed, 20.0, 30.0, 1)


def test_garbled_split_line_fails():
    with pytest.raises(ModelError):
        model.parse_splits("split 5.41 nan0\n")


def small_wave(splits, delays):
    """The small-split run: each read's split steps in at 5.3 ns, SAE rises at
    5.4 ns and DOUT moves the given delay later, from low before the first read."""
    time = np.linspace(0, 30 * NS, 60001)
    sl = np.full_like(time, VDD)
    slb = np.full_like(time, VDD)
    sae = np.zeros_like(time)
    dout = np.zeros_like(time)
    level = 0.0
    for index, (split, delay) in enumerate(zip(splits, delays)):
        start = index * 10 * NS
        inside = (time > start + 5.3 * NS) & (time < start + 9 * NS)
        (slb if split > 0 else sl)[inside] = VDD - abs(split)
        sae += ramp(time, start + 5.4 * NS, 0, VDD) - ramp(time, start + 6.4 * NS, 0, VDD)
        target = VDD * (split > 0)
        dout += ramp(time, start + 5.4 * NS + delay, 0, target - level) if delay else 0
        level = target
    columns = {"v(vdd)": np.full_like(time, VDD), "v(sae)": sae, "v(dout)": dout,
               "v(xcol.sl)": sl, "v(xcol.slb)": slb}
    return waveform(columns, time)


def test_small_split_delays_per_read():
    targets = model.small_reads()
    wave = small_wave([-0.05, 0.0102, -0.0099], [0, 0.442 * NS, 0.438 * NS])
    reads = model.measure_small(wave, VDD, targets)
    assert [read["bit"] for read in reads] == [0, 1, 0]
    assert [read["split"] for read in reads] == pytest.approx([-0.05, 0.0102, -0.0099])
    assert reads[0]["delay"] is None
    assert reads[1]["delay"] == pytest.approx(0.442 * NS, abs=1 * PS)
    assert reads[2]["delay"] == pytest.approx(0.438 * NS, abs=1 * PS)
    names = model.small_names(reads)
    assert sorted(names) == ["read0", "read1"] and names["read1"] is reads[1]


def test_small_split_of_wrong_sign_fails():
    wave = small_wave([-0.05, -0.0102, -0.0099], [0, 0.442 * NS, 0.438 * NS])
    with pytest.raises(ModelError, match="asked"):
        model.measure_small(wave, VDD, model.small_reads())


def test_small_split_without_dout_fails():
    wave = small_wave([-0.05, 0.0102, -0.0099], [0, 0.442 * NS, 0.438 * NS])
    wave.data[:, wave.names.index("v(dout)")] = 0.0
    with pytest.raises(MeasureError):
        model.measure_small(wave, VDD, model.small_reads())


def test_draw_source_draws_the_charge():
    lines = model.draw_source("blb0", "xcol.blb0", [0.0, 0.73e-15, -0.5e-15])
    values = " ".join(lines).split("PWL(")[1].replace("+", " ").rstrip(")").split()
    points = np.array([[float(values[i].rstrip("n")) * 1e-9, float(values[i + 1])]
                       for i in range(0, len(values), 2)])
    # Only the second cycle draws, from the word line time until SAE's source moves
    assert points[1:, 0].min() > 10 * NS and points[:, 0].max() < 20 * NS
    charge = float(np.sum(np.diff(points[:, 0]) * (points[1:, 1] + points[:-1, 1]) / 2))
    assert charge == pytest.approx(0.73e-15, rel=1e-3)
    assert points[-1, 0] < 10 * NS + model.WL_AT + model.TIMING.t_ws


def test_small_drops_land_before_sae():
    reads = [{"bit": 0, "split": -0.05}, {"bit": 1, "split": 0.0101},
             {"bit": 0, "split": -0.0098}]
    drops = model.small_drops(reads)
    assert [(side, volts) for _, side, volts in drops] == [(0, 0.05), (1, 0.0101), (0, 0.0098)]
    for index, (instant, _, _) in enumerate(drops):
        cycle = index * 10.0
        assert cycle + model.WL_AT * 1e9 < instant < cycle + (model.WL_AT + model.TIMING.t_ws
                                                                - model.EDGE / 2) * 1e9


class LinearLines:
    """Stands in for the small-split run: the split at SAE is the drawn charge
    over a capacitance, or a set split where the lines do not follow."""

    def __init__(self, capacitance_ff, stuck=None):
        self.capacitance = capacitance_ff * 1e-15
        self.stuck = stuck
        self.runs = []

    def deck(self, setup, charges):
        self.runs.append(list(charges))
        return "deck"

    def measure(self, wave, vdd, targets):
        charges = self.runs[-1]
        splits = [self.stuck or charge / self.capacitance for charge in charges]
        return [{"bit": int(split > 0), "sae": 0.0, "split": split, "delay": 1e-10}
                for split in splits]


def test_small_split_scales_the_draws(monkeypatch):
    lines = LinearLines(91.0)
    monkeypatch.setattr(model, "small_deck", lines.deck)
    monkeypatch.setattr(model, "measure_small", lines.measure)
    monkeypatch.setattr(model, "run_deck", lambda setup, name, text: None)
    setup = model.Setup(None, None, None, None, None, VDD)
    _, reads = model.small_split(setup, 70.0)
    # The first guess lands at 70 / 91 of the target, the second on it
    assert len(lines.runs) == 2
    assert reads[1]["split"] == pytest.approx(0.010, rel=1e-9)
    assert reads[2]["split"] == pytest.approx(-0.010, rel=1e-9)


def test_small_split_fails_where_lines_do_not_follow(monkeypatch):
    lines = LinearLines(91.0, stuck=0.004)
    monkeypatch.setattr(model, "small_deck", lines.deck)
    monkeypatch.setattr(model, "measure_small", lines.measure)
    monkeypatch.setattr(model, "run_deck", lambda setup, name, text: None)
    setup = model.Setup(None, None, None, None, None, VDD)
    with pytest.raises(ModelError, match="after 3 runs"):
        model.small_split(setup, 70.0)
    assert len(lines.runs) == model.SMALL_RUNS


def test_comparison_names_each_read_and_the_worse():
    spice = {"read0": 0.438, "read1": 0.442}
    for model_values in ({"read0": 0.433, "read1": 0.400}, {"read1": 0.400, "read0": 0.433}):
        figures = {}
        worst = model.comparison(figures, ("t_sae_dout_small", "ns", "small_split_error"),
                                 spice, model_values)
        assert worst == pytest.approx(0.042 / 0.442 * 100)
        assert figures["t_sae_dout_small_read1_spice_ns"] == 0.442
        assert figures["t_sae_dout_small_read1_model_ns"] == 0.400
        assert figures["small_split_error_read0_pct"] == pytest.approx(0.005 / 0.438 * 100)


# Split and small split in the model

@needs_icarus
@pytest.mark.parametrize("column, sign", [(0, 1), (1, -1)])
def test_model_split_is_charge_over_capacitance(tmp_path, column, sign):
    # r5c0 holds 1 and r5c1 holds 0; the word line is on for 0.2 ns, SAE follows
    p = PARAMETERS
    events = read_events(0.0, 5, column, wl_width=0.2, sae_at=5.45)
    printed = model.parse_splits(douts_text(replay(tmp_path, events)))
    expected = p["i_cell_ua"] * 0.2 / (p["c_bl_ff"] + p["c_sl_ff"])
    assert len(printed) == 1 and printed[0][0] == pytest.approx(5.45)
    assert printed[0][1] == pytest.approx(sign * expected, rel=1e-4)


def douts_text(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def small_delay(p, split, bit):
    """SAE to DOUT of the model with a set split on floating lines."""
    v_in = abs(p["a_pre"] * (split + p["v_os_mv"] * 1e-3)
               * (1 - math.exp(-p["t_strobe_ns"] / p["tau_pre_ns"])))
    latch = p["t_latch0_ns"] + p["tau_latch_ns"] * math.log(p["vdd_v"] / v_in)
    return p["t_strobe_ns"] + latch + p["t_out_rise_ns" if bit else "t_out_fall_ns"]


@needs_icarus
def test_model_drop_sets_bit_and_delay(tmp_path):
    # No word line: a 10 mV drop on SLB reads 1, then one on SL reads 0, each
    # against the offset of +2 mV
    events = [e for e in read_events(0.0, 5, 0) + read_events(10.0, 5, 0)
              if e[1] != PIN["WL5"]]
    drops = [(5.3, 1, 0.010), (15.3, 0, 0.010)]
    changes = douts(replay(tmp_path, events, drops=drops))
    assert [level for _, level in changes] == ["1", "0"]
    assert changes[0][0] - 5.55 == pytest.approx(small_delay(PARAMETERS, 0.010, 1), abs=2e-3)
    assert changes[1][0] - 15.55 == pytest.approx(small_delay(PARAMETERS, -0.010, 0), abs=2e-3)


@needs_icarus
@pytest.mark.parametrize("text", ["5.3 2 0.01\n", "5.3 1 -0.01\n", "5.3 1\n",
                                  "5.3 1 0.01\n4.0 0 0.01\n"])
def test_replay_stops_on_garbled_drops(tmp_path, text):
    events = [e for e in read_events(0.0, 5, 0) if e[1] != PIN["WL5"]]
    result = replay(tmp_path, events, drops=text)
    assert result.returncode != 0
    assert "column_model_tb" in result.stdout + result.stderr


@needs_icarus
def test_replay_stops_without_drops_file(tmp_path):
    events = [e for e in read_events(0.0, 5, 0) if e[1] != PIN["WL5"]]
    result = replay(tmp_path, events, drops=[])
    (tmp_path / "drops.txt").unlink()
    result = subprocess.run(result.args, capture_output=True, text=True)
    assert result.returncode != 0 and "cannot open" in result.stdout + result.stderr


# What each comparison sees. The model with the parameters of the model bench
# at tt stands in for the transistors, and the same model with one part of its
# read path wrong is compared with it.

TT = dict(PARAMETERS, i_cell_ua=144.8, t_cell_ns=0.0217, c_bl_ff=16.5, c_sl_ff=56.3,
          c_sl_first_ff=47.9, a_pre=5.06, tau_pre_ns=0.0733,
          v_pre_max_v=0.828, t_strobe_ns=0.178, t_latch0_ns=0.146, tau_latch_ns=0.0117,
          v_os_mv=0.05, t_out_rise_ns=0.0677, t_out_fall_ns=0.0654, i_write_ua=290.0,
          v_trip_v=0.615)


def compared_figures(tmp_path, parameters):
    """WL to DOUT, the split at SAE with the word line ended at SAE, and SAE to
    DOUT at a 10 mV split on floating lines, each of a read of 1 that follows a
    read of 0, with the pin times of the column at tt."""
    def reads(**timing):
        return (read_events(0.0, 5, 1, sae_at=5.41, **timing)
                + read_events(10.0, 5, 0, sae_at=5.41, **timing))

    changes = douts(replay(tmp_path, reads(wl_width=0.4), parameters))
    access = next(instant for instant, _ in changes if instant > 10) - 15.2
    printed = model.parse_splits(douts_text(replay(tmp_path, reads(wl_width=0.19), parameters)))
    split = model.model_split(printed, 10.0, 20.0, 1)
    floating = [event for event in reads() if event[1] != PIN["WL5"]]
    changes = douts(replay(tmp_path, floating, parameters, drops=[(5.33, 0, 0.05),
                                                                  (15.33, 1, 0.010)]))
    small = next(instant for instant, _ in changes if instant > 10) - 15.41
    return {"access": access, "split": split, "small": small}


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.skip("Icarus Verilog is not installed")
    return compared_figures(tmp_path_factory.mktemp("reference"), TT)


def errors_against(reference, figures):
    return {name: model.error_pct({"read1": figures[name]}, {"read1": reference[name]})[1]
            for name in reference}


@needs_icarus
@pytest.mark.parametrize("change, split_least", [
    ({"i_cell_ua": TT["i_cell_ua"] * 0.75}, 24.0),
    ({"c_bl_ff": TT["c_bl_ff"] * 0.75, "c_sl_ff": TT["c_sl_ff"] * 0.75}, 32.0),
    ({"c_sl_ff": TT["c_sl_ff"] * 0.75}, 20.0)])
def test_split_sees_the_read_current_and_lines(tmp_path, reference, change, split_least):
    errors = errors_against(reference, compared_figures(tmp_path, dict(TT, **change)))
    print(f"test_model: {change} moves the errors to {errors}")
    assert errors["split"] > split_least
    assert errors["access"] < 1.0
    assert errors["small"] < 1.0


@needs_icarus
def test_small_split_sees_the_latch_regeneration(tmp_path, reference):
    errors = errors_against(reference, compared_figures(
        tmp_path, dict(TT, tau_latch_ns=TT["tau_latch_ns"] * 2)))
    print(f"test_model: tau_latch doubled moves the errors to {errors}")
    assert errors["small"] > 9.0
    assert errors["access"] < 2.5
    assert errors["split"] < 1e-3


@needs_icarus
def test_small_split_sees_the_preamp_through_the_latch(tmp_path, reference):
    # A halved gain is a halved latch input, tau_latch ln 2 later
    errors = errors_against(reference, compared_figures(tmp_path, dict(TT, a_pre=TT["a_pre"] / 2)))
    print(f"test_model: A halved moves the errors to {errors}")
    shift = TT["tau_latch_ns"] * math.log(2) / reference["small"] * 100
    assert errors["small"] == pytest.approx(shift, rel=0.05)
    assert errors["access"] < 0.1


@needs_icarus
@pytest.mark.parametrize("t_cell", [0.03, 0.06])
def test_model_cell_current_starts_t_cell_after_word_line(tmp_path, t_cell):
    p = dict(PARAMETERS, t_cell_ns=t_cell)
    printed = model.parse_splits(douts_text(replay(
        tmp_path, read_events(0.0, 5, 0, wl_width=0.2, sae_at=5.45), p)))
    slope = p["i_cell_ua"] / (p["c_bl_ff"] + p["c_sl_ff"])
    # The model wakes on whole picoseconds
    assert printed[0][1] == pytest.approx(slope * (0.2 - t_cell), abs=slope * 1e-3)


@needs_icarus
def test_model_cell_shorter_than_t_cell_draws_nothing(tmp_path):
    p = dict(PARAMETERS, t_cell_ns=0.25, v_os_mv=2.0)
    printed = model.parse_splits(douts_text(replay(
        tmp_path, read_events(0.0, 5, 0, wl_width=0.2, sae_at=5.45), p)))
    assert printed[0][1] == 0.0


@needs_icarus
def test_model_first_read_sees_its_own_line(tmp_path):
    # The first read's lines are lighter until the first SAE
    p = dict(PARAMETERS, c_sl_first_ff=70.0)
    events = (read_events(0.0, 5, 0, wl_width=0.2, sae_at=5.45)
              + read_events(10.0, 5, 0, wl_width=0.2, sae_at=5.45))
    printed = model.parse_splits(douts_text(replay(tmp_path, events, p)))
    first = p["i_cell_ua"] * 0.2 / (p["c_bl_ff"] + p["c_sl_first_ff"])
    later = p["i_cell_ua"] * 0.2 / (p["c_bl_ff"] + p["c_sl_ff"])
    assert [value for _, value in printed] == pytest.approx([first, later], rel=1e-4)


@needs_icarus
def test_model_stops_on_negative_t_cell(tmp_path):
    result = replay(tmp_path, read_events(0.0, 5, 0), dict(PARAMETERS, t_cell_ns=-0.01))
    assert result.returncode != 0 and "t_cell_ns" in result.stdout + result.stderr
