"""Column model against the transistors"""

import argparse
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from . import offset, post, stimulus
from .measure import MeasureError, cross, crossings, integrate, sample
from .spice import ERROR_LINE, Session, SpiceError
from .waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
COLUMN = ROOT / "netlist/column.spice"
MODEL = ROOT / "model/column_model.sv"
REPLAY = ROOT / "model/column_model_tb.sv"
GENERATOR = "python3 -m assaysense.model"

# Settings of signoff's own ngspice runs
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")

PERIOD = stimulus.PERIOD
TIMING = stimulus.Timing()
EDGE = TIMING.edge
WL_AT = TIMING.precharge + TIMING.pre_to_wl

# Sense path: the SL, SLB splits of the preamp and latch fits, each read with
# both signs after a first read of the warm-up split, so that every measured
# read follows a read
SPLITS_MV = (10.0, 30.0, 100.0, 300.0, 600.0)
WARM_UP_MV = 50.0
SPLIT_OHMS = 100

# Estimated load of each bitline behind the mux in the sense deck
BITLINE_CAP = "20f"

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Sense path: the split is applied from just after PRE_B rises until well after SAE falls
SPLIT_ON = TIMING.precharge + 0.05e-9
SPLIT_OFF = 8.0e-9

# Line capacitance: a probe current, this share of the cell's read current, stands
# in for the cell from the word line time. The read line is timed up to SAE,
# before the preamp's input loads it. The bitline alone, five times lighter,
# is timed to a drop of BITLINE_DROP_V.
PROBE_SHARE = 0.25
BITLINE_DROP_V = 0.3

# Split at SAE: the access reads with the word line ending as SAE rises
SPLIT_TIMING = dataclasses.replace(TIMING, wl_after_sae=0.0)

# Small split: the split at SAE that each measured read must get, within
# SMALL_TOLERANCE, in at most SMALL_RUNS runs
SMALL_SPLIT_MV = 10.0
SMALL_TOLERANCE = 0.02
SMALL_RUNS = 3

# Small split: the draw runs from the word line time until SAE's source
# starts to rise, with edges of DRAW_EDGE
DRAW_EDGE = EDGE / 2
DRAW_START = WL_AT
DRAW_STOP = WL_AT + TIMING.t_ws - TIMING.sae_lead - EDGE / 2 - DRAW_EDGE / 2

# Offset: the model takes only the flip point, the middle of the window in
# which the latch still resolves as SAE ends. On the nominal path at ss_cold
# a read still resolved 0.7 mV from the flip point, beyond what the offset
# bench accepts for a sample, so the model accepts up to this.
FLIP_WINDOW_V = 5e-3

# Write: in the second cycle the bitline is pulled low this long before WL rises
WRITE_LEAD = 0.8e-9

# Cell: the bitline ramp of the trip level, slow against the cell's own flip
TRIP_RAMP = (1e-9, 41e-9)

# Cell: the read current is averaged over this window after WL rises
CURRENT_WINDOW = (1e-9, 2e-9)

# Cell: a word line pulse through the column's driver, as wide as in the split
# run, and the window over which its charge is taken, in which the charge that
# the word line couples in and out cancels
PULSE_AT = 2e-9
PULSE_WINDOW = (1.5e-9, 4e-9)

# The model's parameters, in the order printed and passed as plusargs
PARAMETERS = ("vdd_v", "i_cell_ua", "t_cell_ns", "c_bl_ff", "c_sl_ff", "c_sl_first_ff", "a_pre",
              "tau_pre_ns", "v_pre_max_v",
              "t_strobe_ns", "t_latch0_ns", "tau_latch_ns", "v_os_mv", "t_out_rise_ns",
              "t_out_fall_ns", "i_write_ua", "v_trip_v", "t_flip_ns")

# Model output lines of the replay bench
DOUT_LINE = re.compile(r"^dout ([0-9.eE+-]+) ([01xz])$")
SPLIT_LINE = re.compile(r"^split ([0-9.eE+-]+) ([0-9.eE+-]+)$")


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    standard_cells: Path
    sense_amp: Path
    vdd: float


# Measurement

def mean_current_ua(time, current, window):
    """Mean current drawn from a source over a window, in uA, positive out of the source."""
    start, stop = window
    points = np.asarray(time, dtype=float)
    if not (points[0] <= start < stop <= points[-1]):
        raise ModelError(f"current window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies "
                         f"outside the run")
    inside = (points >= start) & (points <= stop)
    if np.count_nonzero(inside) < 2:
        raise ModelError("fewer than two time points in the current window")
    # ngspice gives a source's current as flowing into its positive terminal
    return float(-np.mean(np.asarray(current, dtype=float)[inside]) * 1e6)


def trip_level(time, line, node, other, vdd):
    """Bitline level at which a cell's node that was high crosses its other node."""
    difference = np.asarray(node, dtype=float) - np.asarray(other, dtype=float)
    instant = cross(time, difference, 0.0, "fall", name="storage node")
    level = float(sample(time, line, [instant])[0])
    if not 0.0 < level < vdd:
        raise ModelError(f"trip level {level:.3f} V lies outside 0 to {vdd:.3f} V")
    return level


def capacitance_ff(current_ua, seconds, volts):
    """Capacitance that a current discharges by volts in seconds, in fF."""
    if not current_ua > 0:
        raise ModelError(f"probe current {current_ua} uA is not positive")
    if not seconds > 0:
        raise ModelError(f"discharge time {seconds} s is not positive")
    if not volts > 0:
        raise ModelError(f"the line fell by {volts * 1e3:.2f} mV, so it did not discharge")
    return current_ua * 1e-6 * seconds / volts * 1e15


def settling(points, gain, tau, limit):
    """Preamp output split at a time after SAE, from a set input split:
    A times the split, held within the largest output split, times 1 - exp(-t / tau)."""
    times, splits = points
    return np.clip(gain * splits, -limit, limit) * (1.0 - np.exp(-times / tau))


def fit_preamp(times, splits, outputs):
    """A, tau and the largest output split of the settling curve through the points."""
    times, splits, outputs = (np.asarray(values, dtype=float)
                              for values in (times, splits, outputs))
    if not times.shape == splits.shape == outputs.shape or times.size < 4:
        raise ModelError("the preamp fit needs four or more points")
    if not np.all(np.isfinite(outputs)) or not np.all(times > 0):
        raise ModelError("the preamp fit got a time at or before SAE, or an output that is "
                         "not finite")
    if not np.all(splits * outputs > 0):
        raise ModelError("the preamp output split has the wrong sign at some point")
    small = np.argmin(np.abs(splits))
    guess = (2 * outputs[small] / splits[small], float(np.max(times)) / 2,
             float(np.max(np.abs(outputs))))
    try:
        # The covariance is not used, and an exact fit cannot estimate it
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", OptimizeWarning)
            (gain, tau, limit), _ = curve_fit(settling, (times, splits), outputs, p0=guess,
                                              maxfev=10000)
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"the preamp fit did not converge ({error})") from None
    if not (gain > 0 and tau > 0 and limit > 0):
        raise ModelError(f"the preamp fit gave A = {gain:.3g}, tau = {tau:.3g} s and a largest "
                         f"output of {limit:.3g} V")
    return float(gain), float(tau), float(limit)


def fit_latch(inputs, delays, reference):
    """t_latch0 and tau_latch of delay = t_latch0 + tau_latch ln(reference / |input|)."""
    inputs = np.abs(np.asarray(inputs, dtype=float))
    delays = np.asarray(delays, dtype=float)
    if inputs.shape != delays.shape or inputs.size < 2:
        raise ModelError("the latch fit needs two or more reads")
    if not np.all(inputs > 0) or not np.all(np.isfinite(delays)):
        raise ModelError("the latch fit got a zero input or a delay that is not finite")
    logs = np.log(reference / inputs)
    if np.ptp(logs) < 0.5:
        raise ModelError("the latch fit needs inputs that differ by a factor of 1.6 or more")
    tau, start = np.polyfit(logs, delays, 1)
    if not tau > 0:
        raise ModelError(f"the latch delay does not grow as its input shrinks "
                         f"(tau_latch = {tau * 1e12:.1f} ps)")
    return float(start), float(tau)


def error_pct(model, spice):
    """Absolute percent error of each model delay, and the worst of them."""
    if set(model) != set(spice) or not model:
        raise ModelError(f"the model gave reads {sorted(model)} and the transistors "
                         f"{sorted(spice)}")
    errors = {}
    for read, value in spice.items():
        if not value > 0 or not np.isfinite(model[read]):
            raise ModelError(f"{read}: transistor delay {value}, model delay {model[read]}")
        errors[read] = abs(model[read] - value) / value * 100
    return errors, max(errors.values())


def parse_dout(text):
    """(time in ns, level) of every DOUT change the replay bench printed."""
    changes = []
    for line in text.splitlines():
        if not line.startswith("dout "):
            continue
        found = DOUT_LINE.match(line.strip())
        if not found:
            raise ModelError(f"unreadable DOUT line {line!r}")
        changes.append((float(found.group(1)), found.group(2)))
    return changes


def parse_splits(text):
    """(time in ns, SL - SLB in V) at every SAE rise the replay bench printed."""
    splits = []
    for line in text.splitlines():
        if not line.startswith("split "):
            continue
        found = SPLIT_LINE.match(line.strip())
        if not found:
            raise ModelError(f"unreadable split line {line!r}")
        try:
            splits.append((float(found.group(1)), float(found.group(2))))
        except ValueError:
            raise ModelError(f"unreadable split line {line!r}") from None
    return splits


def model_split(splits, start_ns, end_ns, bit):
    """The model's split at the one SAE rise of a read, in V, with the sign of its bit."""
    inside = [value for instant, value in splits if start_ns < instant < end_ns]
    if len(inside) != 1:
        raise ModelError(f"the model printed {len(inside)} splits between {start_ns:.4f} and "
                         f"{end_ns:.4f} ns, not one")
    value = inside[0]
    if not math.isfinite(value) or (value > 0) != bool(bit):
        raise ModelError(f"the model's split is {value * 1e3:+.2f} mV in a read of {bit}")
    return abs(value)


def model_delay(changes, wl_rise_ns, end_ns, bit):
    """Time from a word line rise to the model's DOUT reaching a bit, in ns."""
    for instant, level in changes:
        if wl_rise_ns < instant < end_ns:
            if level != str(bit):
                raise ModelError(f"the model's DOUT went to {level} at {instant:.4f} ns in a "
                                 f"read of {bit}")
            return instant - wl_rise_ns
    raise ModelError(f"the model's DOUT did not move to {bit} between {wl_rise_ns:.4f} and "
                     f"{end_ns:.4f} ns")


def pin_events(wave, pins, vdd):
    """(time in ns, pin index, level) of every control pin's edges at VDD / 2, with the
    levels at time zero first."""
    events = []
    half = vdd / 2
    for index, pin in enumerate(pins):
        signal = wave[pin.lower()]
        events.append((0.0, index, int(signal[0] > half)))
        for edge, level in (("rise", 1), ("fall", 0)):
            for instant in crossings(wave.time, signal, half, edge):
                events.append((float(instant) * 1e9, index, level))
    return sorted(events, key=lambda event: (event[0], event[1]))


# Decks

def drivers(levels, pins):
    """Driver lines of pins, each from its initial level and changes."""
    initial, changes = levels
    lines = []
    for pin in pins:
        node = pin.lower()
        cell, reason = stimulus.driver_of(pin)
        lines.append(f"* {pin}, {cell.split('__')[1]} for {reason}")
        points = stimulus.pwl(initial[pin], changes[pin], EDGE)
        lines += stimulus.format_pwl(f"Vsrc_{node}", f"src_{node}", points)
        lines.append(f"Rsrc_{node} src_{node} in_{node} {stimulus.SOURCE_OHMS}")
        lines.append(f"Xdrv_{node} in_{node} 0 0 vdrv vdrv {node} {cell}")
    return lines


def opening(title, setup, column=False):
    lines = [
        title,
        f"* Written by {GENERATOR}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {setup.standard_cells}",
        f".include {setup.sense_amp}",
    ]
    if column:
        lines.append(f".include {COLUMN}")
    lines += [
        "",
        "* Supplies, drivers on their own",
        "Vvdd vdd 0 {vdd}",
        "Vvdrv vdrv 0 {vdd}",
    ]
    return lines


def closing(name, stop, vectors, max_step):
    return stimulus.transient_lines(f"{name}.txt", vectors, "5p", f"{stop * 1e9:.3f}n", max_step)


def column_instance():
    pins = " ".join(pin.lower() if pin != "VSS" else "0" for pin in stimulus.PINS)
    return [
        "",
        "* Column, DOUT loaded as in the column benches",
        f"xcol {pins} column",
        f"Xload dout 0 0 vdrv vdrv dout_load {stimulus.DOUT_LOAD[0]}",
        f"Cdout dout 0 {stimulus.DOUT_LOAD[1]}",
    ]


CELL_VECTORS = ("i(vbl_zero)", "i(vblb_one)", "v(blw_zero)", "v(xw_zero.q)", "v(xw_zero.qb)",
                "v(blbw_one)", "v(xw_one.q)", "v(xw_one.qb)", "v(wl5)", "i(vbl_pulse)")

WIRE_LOAD = re.compile(r"^\s*c\w*\s+WL5\s+VSS\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def word_line_wire():
    """The row's wire load in the column netlist."""
    found = WIRE_LOAD.findall(COLUMN.read_text())
    if len(found) != 1:
        raise ModelError(f"{COLUMN} gives WL5 {len(found)} wire loads, not one")
    return found[0]


def cell_deck(setup):
    """Read current with the bitlines held at VDD, and the write trip level by a slow ramp."""
    start, stop = TRIP_RAMP
    lines = opening("assaysense model bench, bitcell", setup)
    lines += [
        "",
        "* Word line on from the start",
        "Vwl wl 0 PWL(0 0 0.1n {vdd})",
        "",
        "* Read: one cell holding 0 and one holding 1, bitlines held at VDD",
        "Vbl_zero bl_zero 0 {vdd}",
        "Vblb_zero blb_zero 0 {vdd}",
        "xr_zero bl_zero blb_zero wl vdd 0 bitcell",
        ".ic v(xr_zero.q)=0 v(xr_zero.qb)={vdd}",
        "Vbl_one bl_one 0 {vdd}",
        "Vblb_one blb_one 0 {vdd}",
        "xr_one bl_one blb_one wl vdd 0 bitcell",
        ".ic v(xr_one.q)={vdd} v(xr_one.qb)=0",
        "",
        "* Trip: the bitline on the high node's side ramped slowly to VSS",
        f"Vblw_zero blw_zero 0 PWL(0 {{vdd}} {start * 1e9:.1f}n {{vdd}} {stop * 1e9:.1f}n 0)",
        "Vblbw_zero blbw_zero 0 {vdd}",
        "xw_zero blw_zero blbw_zero wl vdd 0 bitcell",
        ".ic v(xw_zero.q)={vdd} v(xw_zero.qb)=0",
        "Vblw_one blw_one 0 {vdd}",
        f"Vblbw_one blbw_one 0 PWL(0 {{vdd}} {start * 1e9:.1f}n {{vdd}} {stop * 1e9:.1f}n 0)",
        "xw_one blw_one blbw_one wl vdd 0 bitcell",
        ".ic v(xw_one.q)=0 v(xw_one.qb)={vdd}",
        "",
        "* Pulse: a row as in the column, its driver, two cells and its wire, one cell",
        "* holding 0 with its bitlines held at VDD",
    ]
    lines += drivers(({"WL5": 0}, {"WL5": [(PULSE_AT, 1), (PULSE_AT + TIMING.t_ws, 0)]}),
                     ["WL5"])
    lines += [
        f"Cwire_wl5 wl5 0 {word_line_wire()}",
        "Vbl_pulse bl_pulse 0 {vdd}",
        "Vblb_pulse blb_pulse 0 {vdd}",
        "xp_zero bl_pulse blb_pulse wl5 vdd 0 bitcell",
        ".ic v(xp_zero.q)=0 v(xp_zero.qb)={vdd}",
        "Vbl_other bl_other 0 {vdd}",
        "Vblb_other blb_other 0 {vdd}",
        "xp_other bl_other blb_other wl5 vdd 0 bitcell",
        ".ic v(xp_other.q)={vdd} v(xp_other.qb)=0",
    ]
    lines += closing("cell", stop + 1e-9, CELL_VECTORS, 5e-12)
    return "\n".join(lines) + "\n"


def measure_cell(wave, vdd):
    read = {
        "i_read0_ua": mean_current_ua(wave.time, wave["i(vbl_zero)"], CURRENT_WINDOW),
        "i_read1_ua": mean_current_ua(wave.time, wave["i(vblb_one)"], CURRENT_WINDOW),
    }
    for name, value in read.items():
        if not value > 0:
            raise ModelError(f"{name} is {value:.3g} uA, so the cell draws no read current")
    trips = {
        "v_trip0_v": trip_level(wave.time, wave["v(blw_zero)"], wave["v(xw_zero.q)"],
                                wave["v(xw_zero.qb)"], vdd),
        "v_trip1_v": trip_level(wave.time, wave["v(blbw_one)"], wave["v(xw_one.qb)"],
                                wave["v(xw_one.q)"], vdd),
    }
    figures = dict(read)
    figures.update(trips)
    figures["i_cell_ua"] = (read["i_read0_ua"] + read["i_read1_ua"]) / 2
    figures.update(cell_pulse(wave, vdd, read["i_read0_ua"]))
    # The lower trip level is the harder write
    figures["v_trip_v"] = min(trips.values())
    return figures


def cell_pulse(wave, vdd, current_ua):
    """The word line's width at VDD / 2 less the time for which the cell, at its
    full read current, would draw the charge that it drew in the pulse."""
    t = wave.time
    rise = cross(t, wave["v(wl5)"], vdd / 2, "rise", name="WL5")
    fall = cross(t, wave["v(wl5)"], vdd / 2, "fall", rise, name="WL5")
    start, stop = PULSE_WINDOW
    if not start < rise < fall < stop:
        raise ModelError(f"the word line pulse, {rise * 1e9:.3f} to {fall * 1e9:.3f} ns, lies "
                         f"outside its window")
    charge = -integrate(t, wave["i(vbl_pulse)"], start, stop)
    own = charge / (current_ua * 1e-6)
    if not own > (fall - rise) / 10:
        raise ModelError(f"the cell drew {charge * 1e15:.3f} fC in the word line pulse, less "
                         f"than a tenth of its full current over the pulse")
    return {"t_wl_pulse_ns": (fall - rise) * 1e9, "t_cell_ns": (fall - rise - own) * 1e9}


def line_levels():
    """Pin levels of the line run: reads of column 0, 0 and 1 with every word line low."""
    cycles = [stimulus.Cycle("read", 5, 0), stimulus.Cycle("read", 5, 0),
              stimulus.Cycle("read", 5, 1)]
    initial, changes = stimulus.pin_events(cycles, TIMING)
    changes["WL5"] = []
    return (initial, changes), len(cycles)


LINE_VECTORS = ("v(vdd)", "v(sae)", "v(xcol.sl)", "v(xcol.slb)", "v(xcol.bl0)", "v(xcol.blb0)",
                "v(xcol.xsa.clk)")


def line_deck(setup, probe_ua):
    """The probe current in place of a cell: BL0 then BLB0 through the mux, then BLB0 alone."""
    levels, count = line_levels()
    lines = opening("assaysense model bench, line capacitance", setup, column=True)
    lines += column_instance()
    lines += ["", "* Control drivers, each fed through a resistor from a source that is the "
              "complement of its pin"]
    lines += drivers(levels, stimulus.CONTROLS)
    on, off = WL_AT, WL_AT + TIMING.read_wl_width
    lines += ["", "* Probe current in place of the cell, while the word line would be on"]
    for name, node, cycle in (("bl0", "xcol.bl0", 0), ("blb0", "xcol.blb0", 1),
                              ("blb0_alone", "xcol.blb0", 2)):
        start = cycle * PERIOD
        points = (f"0 0 {(start + on - EDGE / 2) * 1e9:.4f}n 0 "
                  f"{(start + on + EDGE / 2) * 1e9:.4f}n {probe_ua:.4f}u "
                  f"{(start + off - EDGE / 2) * 1e9:.4f}n {probe_ua:.4f}u "
                  f"{(start + off + EDGE / 2) * 1e9:.4f}n 0")
        lines.append(f"Iprobe_{name} {node} 0 PWL({points})")
    lines += ["", "* DOUT starts low", ".ic v(dout)=0"]
    lines += closing("lines", count * PERIOD, LINE_VECTORS, 10e-12)
    return "\n".join(lines) + "\n"


def measure_lines(wave, vdd, probe_ua):
    """Capacitance that a read discharges up to SAE, before the preamp loads the
    lines, and up to the strobe, and that of the bitline alone."""
    half = vdd / 2
    t = wave.time
    figures = {}

    # Through the mux, the read of 1. The probe's edges are symmetric about
    # its start, so the charge from before its edge is the current times the
    # time from that start.
    start = PERIOD
    on = start + WL_AT
    sae = cross(t, wave["v(sae)"], half, "rise", start, start + PERIOD, name="SAE")
    strobe = cross(t, wave["v(xcol.xsa.clk)"], half, "rise", sae, start + PERIOD, name="CLK")
    split = wave["v(xcol.sl)"] - wave["v(xcol.slb)"]
    values = sample(t, split, [on - EDGE / 2, sae, strobe])
    figures["c_read_ff"] = capacitance_ff(probe_ua, sae - on, values[1] - values[0])
    figures["c_read_strobe_ff"] = capacitance_ff(probe_ua, strobe - on, values[2] - values[0])

    # The first read after power-up, the read of 0
    on = WL_AT
    sae = cross(t, wave["v(sae)"], half, "rise", 0, PERIOD, name="SAE")
    values = sample(t, split, [on - EDGE / 2, sae])
    figures["c_read_first_ff"] = capacitance_ff(probe_ua, sae - on, values[0] - values[1])

    # Bitline alone, to a set drop
    start = 2 * PERIOD
    on = start + WL_AT
    drop = wave["v(xcol.bl0)"] - wave["v(xcol.blb0)"]
    before = float(sample(t, drop, [on - EDGE / 2])[0])
    stop = cross(t, drop, before + BITLINE_DROP_V, "rise", on, start + PERIOD, name="BLB0")
    figures["c_bl_ff"] = capacitance_ff(probe_ua, stop - on, BITLINE_DROP_V)
    for read in ("", "_first"):
        figures[f"c_sl{read}_ff"] = figures[f"c_read{read}_ff"] - figures["c_bl_ff"]
        if not figures[f"c_sl{read}_ff"] > 0:
            raise ModelError(f"the read sees {figures[f'c_read{read}_ff']:.2f} fF and the "
                             f"bitline alone {figures['c_bl_ff']:.2f} fF, so the sense line "
                             "has none")
    return figures


def sense_reads():
    """Signed SL - SLB split of each read, in V: warm-up, then each split with both signs."""
    splits = [WARM_UP_MV, -WARM_UP_MV]
    for split in SPLITS_MV:
        splits += [split, -split]
    return [split * 1e-3 for split in splits]


SENSE_VECTORS = ("v(vdd)", "v(sae)", "v(sl)", "v(slb)", "v(xsa.clk)", "v(xsa.xcore.po)",
                 "v(xsa.xcore.pn)", "v(so)", "v(sob)", "v(dout)")


def split_source(name, drops):
    """PWL source of one sense line: VDD, less each read's drop while PRE_B is high."""
    points = ["0 {vdd}"]
    for index, drop in enumerate(drops):
        if drop <= 0:
            continue
        start = index * PERIOD
        level = f"{{vdd-{drop:.6f}}}"
        points += [f"{(start + SPLIT_ON) * 1e9:.4f}n {{vdd}}",
                   f"{(start + SPLIT_ON + EDGE) * 1e9:.4f}n {level}",
                   f"{(start + SPLIT_OFF) * 1e9:.4f}n {level}",
                   f"{(start + SPLIT_OFF + EDGE) * 1e9:.4f}n {{vdd}}"]
    text = [f"Vsrc_{name} src_{name} 0 PWL({' '.join(points[:4])}"]
    for first in range(4, len(points), 4):
        text.append("+ " + " ".join(points[first:first + 4]))
    text[-1] += ")"
    return text


def sense_deck(setup):
    """Sense path with set splits on SL and SLB, every read after the first following a read."""
    splits = sense_reads()
    cycles = [stimulus.Cycle("read", 5, 0) for _ in splits]
    levels = stimulus.pin_events(cycles, TIMING)
    lines = opening("assaysense model bench, sense path", setup)
    lines += [
        "",
        "* Split sources: SLB drops for a read of 1, SL for a read of 0",
    ]
    lines += split_source("sl", [-split for split in splits])
    lines += split_source("slb", [split for split in splits])
    lines += [
        f"Rsplit_sl src_sl sl {SPLIT_OHMS}",
        f"Rsplit_slb src_slb slb {SPLIT_OHMS}",
        "",
        "* Precharge and read mux, column 0 selected, bitlines with their load",
        "Xpre bl0 blb0 bl1 blb1 sl slb pre_b rsel_b0 rsel_b1 vdd precharge",
    ]
    for line in ("bl0", "blb0", "bl1", "blb1"):
        lines.append(f"Cload_{line} {line} 0 {BITLINE_CAP}")
    lines += [
        "",
        "* Sense amplifier and output latch, DOUT loaded as in the column",
        "Xsa sl slb pre_b sae so sob vdd 0 sense_amp",
        "Xsr so sob dout vdd 0 sr_latch",
        f"Xload dout 0 0 vdrv vdrv dout_load {stimulus.DOUT_LOAD[0]}",
        f"Cdout dout 0 {stimulus.DOUT_LOAD[1]}",
        "",
        "* Control drivers",
    ]
    lines += drivers(levels, ["PRE_B", "SAE", "RSEL_B0", "RSEL_B1"])
    lines += ["", "* DOUT starts low, so the first read moves it", ".ic v(dout)=0"]
    lines += closing("sense", len(splits) * PERIOD, SENSE_VECTORS, 5e-12)
    return "\n".join(lines) + "\n"


def sense_read(wave, index, vdd):
    """Edges and levels of one read of the sense run."""
    half = vdd / 2
    t = wave.time
    start, end = index * PERIOD, (index + 1) * PERIOD
    sae = cross(t, wave["v(sae)"], half, "rise", start, end, name="SAE")
    strobe = cross(t, wave["v(xsa.clk)"], half, "rise", sae, end, name="CLK")
    split = wave["v(sl)"] - wave["v(slb)"]
    output = wave["v(xsa.xcore.po)"] - wave["v(xsa.xcore.pn)"]
    line_split, preamp_split = sample(t, split, [strobe])[0], sample(t, output, [strobe])[0]
    bit = int(line_split > 0)
    latch = "v(sob)" if bit else "v(so)"
    decided = cross(t, wave[latch], half, "fall", strobe, end, name=latch[2:-1].upper())
    dout = cross(t, wave["v(dout)"], half, "rise" if bit else "fall", decided, end, name="DOUT")
    return {"bit": bit, "sae": sae, "strobe": strobe, "split": float(line_split),
            "output": float(preamp_split), "decided": decided, "dout": dout}


def preamp_points(wave, reads, points=12, start=0.5):
    """(time after SAE, input split, output split) points of the preamp, each half the
    difference of a pair of reads of opposite sign, so that the offset drops out. They
    span the later part of the time from SAE to the strobe, where the curve is nearest
    a first-order lag from SAE."""
    t = wave.time
    split = wave["v(sl)"] - wave["v(slb)"]
    output = wave["v(xsa.xcore.po)"] - wave["v(xsa.xcore.pn)"]
    times, inputs, outputs = [], [], []
    for plus, minus in zip(reads[::2], reads[1::2]):
        span = min(plus["strobe"] - plus["sae"], minus["strobe"] - minus["sae"])
        after = np.linspace(span * start, span, points)
        outputs += list((sample(t, output, plus["sae"] + after)
                         - sample(t, output, minus["sae"] + after)) / 2)
        inputs += list((sample(t, split, plus["sae"] + after)
                        - sample(t, split, minus["sae"] + after)) / 2)
        times += list(after)
    return np.array(times), np.array(inputs), np.array(outputs)


def measure_sense(wave, vdd, splits):
    reads = [sense_read(wave, index, vdd) for index in range(len(splits))]
    for index, (read, split) in enumerate(zip(reads, splits)):
        if read["bit"] != int(split > 0):
            raise ModelError(f"read {index} of the sense run gave {read['bit']} with a "
                             f"{split * 1e3:+.1f} mV split")

    # Leave out the first read, which follows no read
    measured = reads[1:]
    figures = {
        "t_strobe_ns": float(np.mean([r["strobe"] - r["sae"] for r in measured])) * 1e9,
        "t_out_rise_ns": float(np.mean([r["dout"] - r["decided"] for r in measured
                                        if r["bit"]])) * 1e9,
        "t_out_fall_ns": float(np.mean([r["dout"] - r["decided"] for r in measured
                                        if not r["bit"]])) * 1e9,
    }

    # Preamp from the reads of the set splits, in pairs of opposite sign
    gain, tau, limit = fit_preamp(*preamp_points(wave, reads[2:]))
    figures["a_pre"] = gain
    figures["tau_pre_ns"] = tau * 1e9
    figures["v_pre_max_v"] = limit

    # Latch from the preamp output split at the strobe
    start, tau = fit_latch([r["output"] for r in measured],
                           [r["decided"] - r["strobe"] for r in measured], vdd)
    figures["t_latch0_ns"] = start * 1e9
    figures["tau_latch_ns"] = tau * 1e9
    for read, split in zip(reads[2:], splits[2:]):
        name = f"{'p' if split > 0 else 'm'}{abs(split) * 1e3:.0f}mv"
        figures[f"preamp_out_{name}_mv"] = read["output"] * 1e3
        figures[f"t_latch_{name}_ns"] = (read["decided"] - read["strobe"]) * 1e9
    return figures


WRITE_VECTORS = ("v(vdd)", "v(wl5)", "v(we)", "v(wsel0)", "v(xcol.bl0)", "v(xcol.blb0)",
                 "v(xcol.xr5c0.q)", "v(xcol.xr5c0.qb)")


def write_levels():
    """Write 0 into r5c0 as in the column benches, then 1 with the bitline already low."""
    cycles = [stimulus.Cycle("write", 5, 0, 0), stimulus.Cycle("write", 5, 0, 1)]
    initial, changes = stimulus.pin_events(cycles, TIMING)
    wl_rise = PERIOD + WL_AT
    moved = []
    for instant, level in changes["WL5"]:
        if abs(instant - wl_rise) < EDGE:
            instant = wl_rise + WRITE_LEAD
        moved.append((instant, level))
    changes["WL5"] = moved
    return (initial, changes), len(cycles)


def write_deck(setup):
    levels, count = write_levels()
    lines = opening("assaysense model bench, write", setup, column=True)
    lines += column_instance()
    lines += ["", "* Control drivers, each fed through a resistor from a source that is the "
              "complement of its pin"]
    lines += drivers(levels, stimulus.CONTROLS)
    lines += ["", "* Stored data, r5c0 holding 1"]
    lines += stimulus.initial_conditions(stimulus.access_state())
    lines += closing("write", count * PERIOD, WRITE_VECTORS, 10e-12)
    return "\n".join(lines) + "\n"


def measure_write(wave, vdd, v_trip, c_bl_ff):
    half = vdd / 2
    t = wave.time
    q, qb = wave["v(xcol.xr5c0.q)"], wave["v(xcol.xr5c0.qb)"]

    # Bitline precharged: the driver's current from the later of WE and WSEL
    end = PERIOD
    start = max(cross(t, wave[pin], half, "rise", 0, end, name=pin)
                for pin in ("v(we)", "v(wsel0)"))
    tripped = cross(t, wave["v(xcol.bl0)"], v_trip, "fall", start, end, name="BL0")
    flipped = cross(t, q - qb, 0.0, "fall", start, end, name="Q - QB")
    current = c_bl_ff * 1e-15 * (vdd - v_trip) / (tripped - start) * 1e6

    # Bitline already low: the cell's own flip time from WL
    begin, end = PERIOD, 2 * PERIOD
    wl = cross(t, wave["v(wl5)"], half, "rise", begin, end, name="WL5")
    level = float(sample(t, wave["v(xcol.blb0)"], [wl])[0])
    if not level < v_trip:
        raise ModelError(f"BLB0 is at {level:.3f} V when WL5 rises, not below the trip level")
    own = cross(t, q - qb, 0.0, "rise", wl, end, name="Q - QB") - wl
    return {
        "i_write_ua": current,
        "t_flip_ns": own * 1e9,
        "t_write_spice_ns": (flipped - start) * 1e9,
        "t_write_model_ns": (tripped - start + own) * 1e9,
    }


ACCESS_PROBES = ("v(xcol.sl)", "v(xcol.slb)", "v(xcol.xsa.clk)", "v(xcol.xsa.xcore.po)",
                 "v(xcol.xsa.xcore.pn)")


def access_bench():
    """The access bench, saving every control pin and the sense path as well."""
    bench = stimulus.BENCHES["access"]
    pins = tuple(f"v({pin.lower()})" for pin in stimulus.CONTROLS)
    vectors = tuple(dict.fromkeys(bench.vectors + pins + ACCESS_PROBES))
    return dataclasses.replace(bench, vectors=vectors)


def split_bench():
    """The access bench with the word line ending as SAE rises."""
    return dataclasses.replace(access_bench(), name="split",
                               title="assaysense model bench, split at SAE, word line ended at SAE")


def column_deck(setup, bench, timing):
    """A deck of the column benches, through this corner's models and cells."""
    text = stimulus.deck(bench, timing, column=COLUMN, sense_amp=setup.sense_amp,
                         generator=GENERATOR)
    lines = text.splitlines()
    lines[1:1] = [f".include {setup.header}", f".include {setup.netlist}",
                  f".include {setup.standard_cells}"]
    return "\n".join(lines) + "\n"


def access_deck(setup):
    return column_deck(setup, access_bench(), TIMING)


def split_deck(setup):
    return column_deck(setup, split_bench(), SPLIT_TIMING)


def read_names(bench):
    """(name, cycle index, bit) of every read of a bench, the first after power-up included."""
    reads = []
    for order, (index, bit) in enumerate(stimulus.expected_reads(bench.cycles, bench.state)):
        name = f"first_read{bit}" if order == 0 else f"read{bit}"
        if name in [read[0] for read in reads]:
            raise ModelError(f"the {bench.name} run reads {name} twice")
        reads.append((name, index, bit))
    return reads


def measure_access(wave, vdd):
    """WL to DOUT of the transistors for every read, the first after power-up included."""
    bench = access_bench()
    try:
        figures = post.access(wave, bench)
    except post.PostError as error:
        raise ModelError(str(error)) from None
    half = vdd / 2
    delays = {}
    for name, index, bit in read_names(bench):
        start, end = index * PERIOD, (index + 1) * PERIOD
        word_line = f"wl{bench.cycles[index].row}"
        rise = cross(wave.time, wave[word_line], half, "rise", start, end, name=word_line)
        dout = cross(wave.time, wave["dout"], half, "rise" if bit else "fall", rise, end,
                     name="DOUT")
        delays[name] = (dout - rise) * 1e9
    return delays, figures


def measure_split(wave, vdd):
    """SL - SLB of the transistors at SAE's rise in every read, in mV, with the sign checked."""
    bench = split_bench()
    reads = read_names(bench)
    try:
        post.check_reads(wave, bench, [(index, bit) for _, index, bit in reads])
    except post.PostError as error:
        raise ModelError(f"the split run: {error}") from None
    splits = {}
    for name, index, bit in reads:
        start, end = index * PERIOD, (index + 1) * PERIOD
        sae = cross(wave.time, wave["sae"], vdd / 2, "rise", start, end, name="SAE")
        value = float(sample(wave.time, wave["v(xcol.sl)"] - wave["v(xcol.slb)"], [sae])[0])
        if (value > 0) != bool(bit):
            raise ModelError(f"the split at SAE is {value * 1e3:+.2f} mV in a read of {bit}")
        splits[name] = abs(value) * 1e3
    return splits


def model_splits(printed, bench):
    """The model's split at SAE in every read of a bench, in mV."""
    return {name: model_split(printed, index * PERIOD * 1e9, (index + 1) * PERIOD * 1e9, bit)
            * 1e3 for name, index, bit in read_names(bench)}


# Small split

def small_reads():
    """Signed SL - SLB split at SAE of each read of the small-split run, in V: a
    warm-up read, then a read of 1 and a read of 0, each following a read."""
    return [-WARM_UP_MV * 1e-3, SMALL_SPLIT_MV * 1e-3, -SMALL_SPLIT_MV * 1e-3]


def small_levels(count):
    """Pin levels of reads of column 0 with every word line low."""
    cycles = [stimulus.Cycle("read", 5, 0) for _ in range(count)]
    initial, changes = stimulus.pin_events(cycles, TIMING)
    changes["WL5"] = []
    return initial, changes


def draw_source(name, node, charges):
    """PWL current source that draws each cycle's charge, in C, from a node."""
    points = ["0 0"]
    for index, charge in enumerate(charges):
        if charge <= 0:
            continue
        start = index * PERIOD
        current = charge / (DRAW_STOP - DRAW_START)
        for instant, level in ((DRAW_START - DRAW_EDGE / 2, 0.0),
                               (DRAW_START + DRAW_EDGE / 2, current),
                               (DRAW_STOP - DRAW_EDGE / 2, current),
                               (DRAW_STOP + DRAW_EDGE / 2, 0.0)):
            points.append(f"{(start + instant) * 1e9:.4f}n {level:.6g}")
    lines = [f"Idraw_{name} {node} 0 PWL({' '.join(points[:4])}"]
    for first in range(4, len(points), 4):
        lines.append("+ " + " ".join(points[first:first + 4]))
    lines[-1] += ")"
    return lines


SMALL_VECTORS = (("v(vdd)", "v(sae)", "v(dout)", "v(xcol.sl)", "v(xcol.slb)")
                 + tuple(f"v({pin.lower()})" for pin in stimulus.CONTROLS if pin != "SAE"))


def small_deck(setup, charges):
    """Whole column with every word line off, each read's split drawn from one
    floating bitline of column 0, a positive charge from BLB0 for a read of 1."""
    lines = opening("assaysense model bench, small split on floating lines", setup,
                    column=True)
    lines += column_instance()
    lines += ["", "* Control drivers, each fed through a resistor from a source that is the "
              "complement of its pin"]
    lines += drivers(small_levels(len(charges)), stimulus.CONTROLS)
    lines += ["", "* Split draws, from the word line time until SAE's source starts to rise.",
              "* Nothing drives either line after that."]
    lines += draw_source("bl0", "xcol.bl0", [-charge for charge in charges])
    lines += draw_source("blb0", "xcol.blb0", list(charges))
    lines += ["", "* Stored data"] + stimulus.initial_conditions(stimulus.access_state())
    lines += ["", "* DOUT starts low", ".ic v(dout)=0"]
    lines += closing("small", len(charges) * PERIOD, SMALL_VECTORS, 10e-12)
    return "\n".join(lines) + "\n"


def measure_small(wave, vdd, targets):
    """SAE rise, split at SAE and SAE to DOUT of each read of the small-split run.
    The warm-up read leaves DOUT where it was and has no delay."""
    half = vdd / 2
    t = wave.time
    split = wave["v(xcol.sl)"] - wave["v(xcol.slb)"]
    reads = []
    for index, target in enumerate(targets):
        start, end = index * PERIOD, (index + 1) * PERIOD
        bit = int(target > 0)
        sae = cross(t, wave["sae"], half, "rise", start, end, name="SAE")
        value = float(sample(t, split, [sae])[0])
        if (value > 0) != bool(bit):
            raise ModelError(f"read {index} of the small-split run has {value * 1e3:+.2f} mV "
                             f"at SAE against {target * 1e3:+.1f} mV asked")
        read = {"bit": bit, "sae": sae, "split": value, "delay": None}
        if index > 0:
            dout = cross(t, wave["dout"], half, "rise" if bit else "fall", sae, end, name="DOUT")
            read["delay"] = dout - sae
        reads.append(read)
    return reads


def small_split(setup, c_read_ff):
    """The small-split run, its draws scaled until every measured read's split at SAE
    lies within SMALL_TOLERANCE of the target. The preamp is off before SAE, so the
    split follows the drawn charge."""
    targets = small_reads()
    charges = [target * c_read_ff * 1e-15 for target in targets]
    for _ in range(SMALL_RUNS):
        wave = run_deck(setup, "small", small_deck(setup, charges))
        reads = measure_small(wave, setup.vdd, targets)
        if all(abs(read["split"] / target - 1) <= SMALL_TOLERANCE
               for read, target in zip(reads[1:], targets[1:])):
            return wave, reads
        charges = [charge * target / read["split"]
                   for charge, target, read in zip(charges, targets, reads)]
    found = ", ".join(f"{read['split'] * 1e3:+.2f}" for read in reads[1:])
    raise ModelError(f"the small-split run gave {found} mV at SAE after {SMALL_RUNS} runs, not "
                     f"within {SMALL_TOLERANCE * 100:.0f} % of {SMALL_SPLIT_MV} mV")


def small_drops(reads):
    """(time in ns, side, volts) that place each read's measured split in the model
    as its draw ends, side 1 being SLB."""
    return [((index * PERIOD + DRAW_STOP + DRAW_EDGE / 2) * 1e9, read["bit"], abs(read["split"]))
            for index, read in enumerate(reads)]


def small_names(reads):
    return {f"read{read['bit']}": read for read in reads[1:]}


# Runs

def write_spiceinit(folder):
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


def run_deck(setup, name, text):
    """Run one deck with ngspice in the run folder and read the waveforms it wrote."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    output = setup.folder / f"{name}.txt"
    deck.write_text(text)
    if output.exists():
        output.unlink()
    print(f"model: running {deck.name}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=setup.folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise ModelError(f"{deck.name}: ngspice did not run ({error})") from None
    if result.returncode != 0:
        raise ModelError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines()
              + result.stderr.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise ModelError(f"{deck.name}: {'; '.join(errors[:3])}")
    wave = read_wrdata(output)
    stop = float(re.search(r"^tran \S+ ([0-9.]+)n", text, re.MULTILINE).group(1)) * 1e-9
    if wave.end < stop * 0.999:
        raise ModelError(f"{output.name} ends at {wave.end * 1e9:.3f} ns, before "
                         f"{stop * 1e9:.3f} ns")
    return wave


def nominal_offset(setup):
    """Flip point of the nominal sense path by the offset bench's bisection, and
    the window in which the latch still resolves as SAE ends, both in V."""
    deck = setup.folder / "offset.sp"
    try:
        wires = offset.wire_loads(COLUMN.read_text())
    except offset.OffsetError as error:
        raise ModelError(f"{COLUMN}: {error}") from None
    deck.write_text(offset.deck(setup.header, setup.netlist, setup.standard_cells, wires,
                                sense_amp=setup.sense_amp))
    print(f"model: bisecting {deck.name}", file=sys.stderr, flush=True)
    with open(setup.folder / "offset.log", "w") as log:
        bench = offset.Bench(Session(log=log, settings=offset.SETTINGS), deck)
        found = offset.search(bench.decide, metastable=FLIP_WINDOW_V)
    return found.offset, found.window


def replay(setup, parameters, wave, vdd, name="replay", drops=()):
    """Drive the model with a run's pin edges, and line drops if any, and return
    what the replay bench printed."""
    cells = setup.folder / f"{name}_cells.txt"
    events = setup.folder / f"{name}_events.txt"
    binary = setup.folder / "replay.vvp"
    state = stimulus.access_state()
    cells.write_text(f"# Stored bits of the run, row column bit, written by {GENERATOR}\n"
                     + "".join(f"{row} {column} {bit}\n"
                               for (row, column), bit in sorted(state.items())))
    edges = pin_events(wave, stimulus.CONTROLS, vdd)
    events.write_text(f"# Pin edges of the run, time_ns pin level, written by {GENERATOR}\n"
                      + "".join(f"{instant:.4f} {pin} {level}\n" for instant, pin, level in edges))
    extra = []
    if drops:
        path = setup.folder / f"{name}_drops.txt"
        path.write_text(f"# Line drops, time_ns side volts, written by {GENERATOR}\n"
                        + "".join(f"{instant:.4f} {side} {volts:.6e}\n"
                                  for instant, side, volts in drops))
        extra.append(f"+drops={path}")

    print(f"model: replaying the {name} run's pins in the model", file=sys.stderr, flush=True)
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", str(binary), str(MODEL), str(REPLAY)]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip() or result.stdout.strip():
        raise ModelError(f"iverilog: {(result.stderr or result.stdout).strip()[:500]}")
    arguments = [f"+{parameter}={parameters[parameter]:.6g}" for parameter in PARAMETERS]
    command = ["vvp", "-n", str(binary), f"+cells={cells}", f"+events={events}",
               f"+stop_ns={wave.end * 1e9:.3f}"] + extra + arguments
    result = subprocess.run(command, capture_output=True, text=True)
    (setup.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp exited with {result.returncode}: "
                         f"{(result.stdout + result.stderr).strip()[-500:]}")
    if f"events {len(edges)}" not in result.stdout:
        raise ModelError(f"the replay bench did not apply all {len(edges)} pin edges")
    if drops and f"drops {len(drops)}" not in result.stdout:
        raise ModelError(f"the replay bench did not apply all {len(drops)} line drops")
    return result.stdout


def model_access(changes, wave, vdd):
    """WL to DOUT of the model for every read of the access run."""
    bench = access_bench()
    delays = {}
    for name, index, bit in read_names(bench):
        start, end = index * PERIOD, (index + 1) * PERIOD
        word_line = f"wl{bench.cycles[index].row}"
        rise = cross(wave.time, wave[word_line], vdd / 2, "rise", start, end, name=word_line)
        delays[name] = model_delay(changes, rise * 1e9, end * 1e9, bit)
    return delays


def model_small(changes, reads):
    """SAE to DOUT of the model for each measured read of the small-split run."""
    delays = {}
    for name, read in small_names(reads).items():
        index = int(read["sae"] // PERIOD)
        delays[name] = model_delay(changes, read["sae"] * 1e9, (index + 1) * PERIOD * 1e9,
                                   read["bit"])
    return delays


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this through signoff")
    return value


SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", re.IGNORECASE | re.MULTILINE)


def supply(header_text):
    """The supply that the decks take as {vdd}, from the corner's header."""
    found = SUPPLY.findall(header_text)
    if len(found) != 1:
        raise ModelError(f"the header sets vdd {len(found)} times, not once")
    try:
        vdd = float(found[0])
    except ValueError:
        raise ModelError(f"the header sets vdd to {found[0]!r}") from None
    if not vdd > 0:
        raise ModelError(f"the header sets vdd to {vdd}")
    return vdd


def prepare(subfolder=None):
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    standard_cells = Path(environment("PDK_ROOT")) / STANDARD_CELLS
    for path in (header, netlist, standard_cells, COLUMN, MODEL, REPLAY):
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
    if subfolder:
        folder = folder / subfolder
        folder.mkdir(exist_ok=True)
    vdd = supply(header.read_text())
    netlist_text = netlist.read_text()
    for cell in ("bitcell", "precharge", "write_driver", "sense_core", "sr_latch"):
        if not offset.defines(netlist_text, cell):
            raise ModelError(f"{netlist} holds no {cell}")

    # Take sense_amp from xschem, since the netlist holds only the drawn core
    sense_amp = folder / "sense_amp.spice"
    try:
        block = offset.sense_amp_level(netlist_text, offset.SENSE_AMP_SCHEMATIC)
    except offset.OffsetError as error:
        raise ModelError(str(error)) from None
    if block is None:
        raise ModelError(f"{netlist} holds sense_amp, which this bench takes from xschem")
    sense_amp.write_text(f"* sense_amp alone, taken from {offset.SENSE_AMP_SCHEMATIC} "
                         f"by {GENERATOR}\n" + block)
    write_spiceinit(folder)
    return Setup(folder, header, netlist, standard_cells, sense_amp, vdd)


def extract(setup):
    """Every parameter of the model from the block runs."""
    vdd = setup.vdd
    figures = {"vdd_v": vdd}

    cell = measure_cell(run_deck(setup, "cell", cell_deck(setup)), vdd)
    figures.update(cell)
    probe = cell["i_cell_ua"] * PROBE_SHARE
    lines = measure_lines(run_deck(setup, "lines", line_deck(setup, probe)), vdd, probe)
    figures.update(lines)
    figures.update(measure_sense(run_deck(setup, "sense", sense_deck(setup)), vdd,
                                 sense_reads()))
    figures.update(measure_write(run_deck(setup, "write", write_deck(setup)), vdd,
                                 cell["v_trip_v"], lines["c_bl_ff"]))

    # The model adds its offset to SL - SLB, so it is the flip point's negative
    flip, window = nominal_offset(setup)
    figures["v_flip_mv"] = flip * 1e3
    figures["v_flip_window_mv"] = window * 1e3
    figures["v_os_mv"] = -figures["v_flip_mv"]

    for name in PARAMETERS:
        if name not in figures or not math.isfinite(figures[name]):
            raise ModelError(f"no figure for the model's {name}")
    return figures


def comparison(figures, names, spice, model):
    """Add the transistor and model values of each read and their errors, and
    return the worst error. names holds the value's name, its unit and the
    error's name."""
    value, unit, error = names
    errors, worst = error_pct(model, spice)
    for read in spice:
        figures[f"{value}_{read}_spice_{unit}"] = spice[read]
        figures[f"{value}_{read}_model_{unit}"] = model[read]
    for read in spice:
        figures[f"{error}_{read}_pct"] = errors[read]
    return worst


def compare(setup, parameters):
    """The model against the transistors, each run replayed in the model on its own pin edges."""
    vdd = setup.vdd
    figures = {}

    # WL to DOUT, every read of the access run
    wave = run_deck(setup, "access", access_deck(setup))
    spice, access = measure_access(wave, vdd)
    model = model_access(parse_dout(replay(setup, parameters, wave, vdd, "access")), wave, vdd)
    worst = comparison(figures, ("t_wl_dout", "ns", "access_error"), spice, model)
    figures["t_wl_dout_spice_ns"] = max(spice.values())
    figures["t_wl_dout_model_ns"] = max(model.values())
    figures["t_ws_ns"] = access["t_ws_ns"]
    figures["access_error_pct"] = worst

    # Split at SAE with the word line ended at SAE
    wave = run_deck(setup, "split", split_deck(setup))
    spice = measure_split(wave, vdd)
    model = model_splits(parse_splits(replay(setup, parameters, wave, vdd, "split")),
                         split_bench())
    figures["split_error_pct"] = comparison(figures, ("split", "mv", "split_error"), spice,
                                            model)

    # SAE to DOUT with a small split on floating lines
    wave, reads = small_split(setup, parameters["c_bl_ff"] + parameters["c_sl_ff"])
    spice = {name: read["delay"] * 1e9 for name, read in small_names(reads).items()}
    for name, read in small_names(reads).items():
        figures[f"small_split_{name}_mv"] = abs(read["split"]) * 1e3
    printed = replay(setup, parameters, wave, vdd, "small", small_drops(reads))
    model = model_small(parse_dout(printed), reads)
    figures["small_split_error_pct"] = comparison(
        figures, ("t_sae_dout_small", "ns", "small_split_error"), spice, model)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="the column model against the transistors")
    parser.add_argument("--parameters-only", action="store_true",
                        help="only extract the parameters and write them as plusargs")
    parser.add_argument("--out", help="plusargs file to write, one +name=value a line")
    arguments = parser.parse_args(argv)
    if arguments.parameters_only and not arguments.out:
        parser.error("--parameters-only needs --out")

    try:
        # Keep the block runs apart from the files of a bench that calls this one
        setup = prepare("model_parameters" if arguments.parameters_only else None)
        figures = extract(setup)
        if arguments.out:
            Path(arguments.out).write_text(
                "".join(f"+{name}={figures[name]:.6g}\n" for name in PARAMETERS))
            print(f"model: wrote {arguments.out}", file=sys.stderr)

        if not arguments.parameters_only:
            figures.update(compare(setup, figures))
    except (ModelError, MeasureError, WaveformError, SpiceError, offset.OffsetError,
            OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    unmeasured = [name for name, value in figures.items() if not math.isfinite(value)]
    if unmeasured:
        print(f"model: no finite value of {', '.join(unmeasured)}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
