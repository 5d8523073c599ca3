"""Sense-path offset by bisection"""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import MeasureError, cross, sample
from .spice import Session, SpiceError
from .stimulus import DOUT_LOAD, DRIVERS, PERIOD, ROWS, SOURCE_OHMS, Timing, checkerboard_bit

ROOT = Path(__file__).resolve().parents[1]
COLUMN = ROOT / "netlist/column.spice"

# Search range and resolution of the split at SAE, in volts
SEARCH_V = 0.06
RESOLUTION_V = 1e-4

# A latch that is still resolving this close to the flip point is metastable
METASTABLE_V = 0.5e-3

# Cycle of the column, each time the midpoint of a source edge. PRE_B is low
# from time zero, so every sample starts as the first read after power-up.
TIMING = Timing()
EDGE = TIMING.edge
PRECHARGE_END = 1.0e-9
WORD_LINE = PRECHARGE_END + TIMING.pre_to_wl
SAE_RISE = WORD_LINE + TIMING.t_ws - TIMING.sae_lead
SAE_FALL = SAE_RISE + TIMING.sae_width
PRECHARGE_START = PRECHARGE_END + PERIOD - TIMING.precharge
END = PRECHARGE_START + 0.3e-9

# The latch must decide within the SAE pulse, so the decision is read where
# SAE's source starts to fall
DECIDE_BY = SAE_FALL - EDGE / 2

# The split is placed by a current drawn from one line from the word-line time
# until SAE's source starts to rise, with edges of half a pin edge. Nothing
# drives either line after that.
DRAW_EDGE = EDGE / 2
DRAW_START = WORD_LINE - DRAW_EDGE / 2
DRAW_STOP = SAE_RISE - EDGE / 2
DRAW_FLAT = DRAW_STOP - DRAW_START - 2 * DRAW_EDGE

# Charge drawn for each volt asked of the search, about the read line's
# capacitance before the preamp turns on. The split is measured, so this only
# scales the search.
CHARGE_PER_VOLT = 50e-15

# Largest time step: 5 ps gave offsets within 0.03 mV of 2.5 ps, and 10 ps
# moved them by 0.1 mV
STEP = 5e-12

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Sense amplifier above a drawn sense_core, used when the netlist lacks it
SENSE_AMP_SCHEMATIC = ROOT / "build/xschem/sense_amp.spice"

# Read the kit's models as signoff's own deck runs do, so that this bench and
# the decks see the same devices
SETTINGS = ("ngbehavior=hsa", "ng_nomodcheck")

# Nets that the decision reads, LP and LN being the latch outputs
PROBES = {
    "vdd": "v(vdd)",
    "lp": "v(xsa.lp)",
    "ln": "v(xsa.ln)",
    "so": "v(so)",
    "sob": "v(sob)",
    "dout": "v(dout)",
}

# Nets that the split and the lines' drop are read from
LINE_PROBES = {
    "sl": "v(sl)",
    "slb": "v(slb)",
    "sae": "v(sae)",
    "strobe": "v(xsa.clk)",
}

# Lines whose wire loads the column netlist gives
WIRED_LINES = ("bl0", "blb0", "bl1", "blb1", "sl", "slb")

# A net within this fraction of VDD of a supply sits at that rail
RAIL = 0.1

# A buffered output must reach the rail of its latch output within this time,
# twice the 0.1 ns by which SO and SOB follow LP and LN at ss_cold
LAG = 0.2e-9


class OffsetError(Exception):
    pass


@dataclass(frozen=True)
class Trial:
    """One read: the search's level, the latch's bit (None while it resolves),
    the SL - SLB split as SAE rises and at the strobe, and the fall of the
    lines' common mode between the two."""
    level: float
    bit: object
    split: float
    strobe_split: float = 0.0
    drop: float = 0.0


@dataclass
class Search:
    """Flip point and metastable window of one sample, with the reads that bound them."""
    offset: float
    window: float
    low: Trial
    high: Trial
    bottom: Trial
    top: Trial
    resolving: list = field(default_factory=list)
    runs: int = 0

    @property
    def drop(self):
        """Common-mode drop from SAE to the strobe next to the flip point."""
        return (self.low.drop + self.high.drop) / 2

    @property
    def kept(self):
        """Share of the split at SAE that is left at the strobe, over the whole range."""
        return ((self.top.strobe_split - self.bottom.strobe_split)
                / (self.top.split - self.bottom.split))


def millivolts(value):
    return f"{value * 1e3:+.3f} mV"


def search(decide, span=SEARCH_V, resolution=RESOLUTION_V, metastable=METASTABLE_V,
           report=None):
    """Flip point of decide(level), which returns a Trial, bisected on the
    measured split to resolution.

    A read still resolving marks the metastable window, whose two edges are
    bisected in turn, and the flip point is taken at the window's middle.
    """
    if not span > 0:
        raise ValueError(f"empty search range {span}")
    if not resolution > 0:
        raise ValueError("resolution must be positive")
    runs = 0

    def read(level):
        nonlocal runs
        runs += 1
        return decide(level)

    # Check that the decision flips inside the range
    bottom, top = read(-span), read(span)
    for trial, name, bit in ((bottom, "bottom", 0), (top, "top", 1)):
        if trial.bit is None:
            raise OffsetError(f"no decision at the {name} of the range, {millivolts(trial.split)}")
        if trial.bit != bit:
            raise OffsetError(f"the decision is {trial.bit} at the {name} of the range, "
                              f"{millivolts(trial.split)}")
    if not top.split > bottom.split:
        raise OffsetError(f"the split at SAE does not follow the drawn charge "
                          f"({millivolts(bottom.split)} at the bottom, "
                          f"{millivolts(top.split)} at the top)")

    def between(trial, low, high):
        if not low.split < trial.split < high.split:
            raise OffsetError(f"the split at SAE is {millivolts(trial.split)} between reads "
                              f"at {millivolts(low.split)} and {millivolts(high.split)}")
        return trial

    # Halve the bracket until it is narrower than the resolution or a read resolves
    low, high, middle = bottom, top, None
    while high.split - low.split > resolution:
        middle = between(read((low.level + high.level) / 2), low, high)
        if middle.bit is None:
            break
        if middle.bit:
            high = middle
        else:
            low = middle
        middle = None
        if report:
            report(low.split, high.split)

    if middle is None:
        flip, window, resolving = (low.split + high.split) / 2, 0.0, []
    else:
        # Bisect each edge of the metastable window
        lower = upper = middle
        resolving = [middle]
        while lower.split - low.split > resolution:
            trial = between(read((low.level + lower.level) / 2), low, lower)
            if trial.bit == 1:
                raise OffsetError(f"the latch read 1 at {millivolts(trial.split)}, below a read "
                                  f"still resolving at {millivolts(lower.split)}")
            if trial.bit is None:
                lower = trial
                resolving.append(trial)
            else:
                low = trial
        while high.split - upper.split > resolution:
            trial = between(read((upper.level + high.level) / 2), upper, high)
            if trial.bit == 0:
                raise OffsetError(f"the latch read 0 at {millivolts(trial.split)}, above a read "
                                  f"still resolving at {millivolts(upper.split)}")
            if trial.bit is None:
                upper = trial
                resolving.append(trial)
            else:
                high = trial
        edges = (low.split + lower.split) / 2, (upper.split + high.split) / 2
        flip, window = sum(edges) / 2, edges[1] - edges[0]
        if report:
            report(low.split, high.split)

        # Fail a latch that resolves too far from the flip point
        farthest = max(resolving, key=lambda trial: abs(trial.split - flip))
        if abs(farthest.split - flip) > metastable:
            raise OffsetError(f"the latch is still resolving at {millivolts(farthest.split)}, "
                              f"{abs(farthest.split - flip) * 1e3:.3f} mV from the flip point "
                              f"at {millivolts(flip)}")

    # Read both ends of the bracket again: a redrawn sample or a noisy decision shows here
    for trial in (low, high):
        again = read(trial.level)
        if again.bit != trial.bit:
            raise OffsetError(f"the decision at {millivolts(trial.split)} changed on a second "
                              f"run (read {trial.bit}, then {again.bit})")
        if abs(again.split - trial.split) > resolution / 10:
            raise OffsetError(f"the split at SAE changed on a second run, from "
                              f"{millivolts(trial.split)} to {millivolts(again.split)}")

    return Search(flip, window, low, high, bottom, top, resolving, runs)


def voltage(levels, net):
    """A net's voltage from a set of levels, which must hold it as a finite number."""
    if net not in levels:
        raise OffsetError(f"no level of {net.upper()}")
    try:
        value = float(levels[net])
    except (TypeError, ValueError):
        raise OffsetError(f"{net.upper()} level {levels[net]!r} is not a number") from None
    if not math.isfinite(value):
        raise OffsetError(f"{net.upper()} level is {value}")
    return value


def rail(value, vdd):
    """'high' or 'low' for a voltage at a rail, None in between."""
    if value >= vdd * (1 - RAIL):
        return "high"
    if value <= vdd * RAIL:
        return "low"
    return None


class OutputStageError(OffsetError):
    """An output stage that does not follow its latch output, with the latch's bit."""

    def __init__(self, message, bit):
        super().__init__(message)
        self.bit = bit


def classify(now, before):
    """Bit that the latch decided, 1 where LN and SOB fall, or None while it resolves.

    now holds VDD, LP, LN, SO and SOB at the end of the decision window, before
    holds LP, LN, SO and SOB one LAG earlier.
    """
    vdd = voltage(now, "vdd")
    if vdd <= 0:
        raise OffsetError(f"VDD level is {vdd}")
    latch = {net: rail(voltage(now, net), vdd) for net in ("lp", "ln")}
    earlier = {net: rail(voltage(before, net), vdd) for net in ("lp", "ln")}
    outputs = {net: rail(voltage(now, net), vdd) for net in ("so", "sob")}

    # Refuse a latch that is not strobed or has both sides low
    if latch["lp"] == latch["ln"] == "high":
        raise OffsetError(f"LP and LN both high ({voltage(now, 'lp'):.3f} V, "
                          f"{voltage(now, 'ln'):.3f} V), so the latch did not fire")
    if latch["lp"] == latch["ln"] == "low":
        raise OffsetError(f"LP and LN both low ({voltage(now, 'lp'):.3f} V, "
                          f"{voltage(now, 'ln'):.3f} V)")

    # Take the bit from the side at the low rail once the other is above half
    # VDD. The high side's pull-up recovers slowly at ss_cold, after the buffers
    # have switched.
    bit = None
    for low, high, value in (("ln", "lp", 1), ("lp", "ln", 0)):
        if latch[low] == "low" and voltage(now, high) > vdd / 2:
            bit = value

    # Fail an output stage that does not follow a latch output at a rail. Only a
    # buffer still moving towards the rail of a latch output that has just
    # reached it is excused, as its delay.
    for net, output in (("lp", "so"), ("ln", "sob")):
        if not latch[net] or outputs[output] == latch[net]:
            continue
        target = vdd if latch[net] == "high" else 0.0
        approaching = (abs(voltage(now, output) - target)
                       < abs(voltage(before, output) - target))
        if earlier[net] == latch[net]:
            reason = f"has stayed at {voltage(now, net):.3f} V for {LAG * 1e9:.1f} ns"
        elif not approaching:
            reason = (f"has reached {voltage(now, net):.3f} V and {output.upper()} moved "
                      f"away from it from {voltage(before, output):.3f} V")
        else:
            continue
        raise OutputStageError(
            f"{output.upper()} at {voltage(now, output):.3f} V while {net.upper()} {reason}, "
            "so the output stage does not follow the latch", bit)

    # Call the latch resolving until both buffers have switched
    switched = (outputs["sob"], outputs["so"]) == (("low", "high") if bit else ("high", "low"))
    if bit is None or not switched:
        return None
    return bit


def judge(decision, reset, before):
    """Bit of one read from the levels at the end of the decision window, at
    the end of the cycle, and one LAG before the first.

    Returns None while the latch resolves. Raises OffsetError, naming every
    fault found, where an output stage or DOUT does not follow the latch or
    DOUT loses the bit through the reset.
    """
    faults = []
    try:
        bit = classify(decision, before)
    except OutputStageError as error:
        faults.append(str(error))
        bit = error.bit

    # Check DOUT against the decision. A late decision leaves DOUT on its way,
    # which is excused here because the end of the cycle checks it again.
    vdd = voltage(decision, "vdd")
    if bit is not None:
        dout = voltage(decision, "dout")
        target = vdd if bit else 0.0
        moving = abs(dout - target) < abs(voltage(before, "dout") - target)
        if int(dout > vdd / 2) != bit and not moving:
            faults.append(f"DOUT at {dout:.3f} V disagrees with the latch's {bit} and is not "
                          f"moving towards it")

    # Check that the latch and its buffers reset
    vdd = voltage(reset, "vdd")
    if vdd <= 0:
        raise OffsetError(f"VDD level is {vdd}")
    stuck = [net for net in ("lp", "ln", "so", "sob") if rail(voltage(reset, net), vdd) != "high"]
    if stuck:
        found = ", ".join(f"{net.upper()} at {voltage(reset, net):.3f} V" for net in stuck)
        faults.append(f"no reset after SAE fell ({found})")

    # Check that DOUT still holds the bit
    if bit is not None:
        dout = voltage(reset, "dout")
        if rail(dout, vdd) != ("high" if bit else "low"):
            faults.append(f"DOUT lost the decided {bit} through the reset "
                          f"({dout:.3f} V at the end of the cycle)")

    if faults:
        raise OffsetError("; ".join(faults))
    return bit


def checked_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise OffsetError("the time vector is not a rising series")
    return time


def checked_wave(time, net, wave):
    wave = np.asarray(wave, dtype=float)
    if wave.shape != time.shape:
        raise OffsetError(f"{net.upper()} holds {len(wave)} points against {len(time)} times")
    if not np.all(np.isfinite(wave)):
        raise OffsetError(f"{net.upper()} holds a value that is not finite")
    return wave


def levels_at(time, waves, instant):
    """Levels of every wave at one instant, interpolated between time points."""
    time = checked_time(time)
    if not time[0] <= instant <= time[-1] * (1 + 1e-9):
        raise OffsetError(f"the run ends at {time[-1] * 1e9:.3f} ns, before "
                          f"{instant * 1e9:.3f} ns")
    instant = min(instant, time[-1])
    levels = {}
    for net, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise OffsetError(f"{net.upper()} holds {len(wave)} points against "
                              f"{len(time)} times")
        levels[net] = float(sample(time, wave, [instant])[0])
    return levels


def lines_at(time, waves, vdd, decide_by=None):
    """Split as SAE rises and at the strobe, and the drop of the lines' common
    mode between the two, from SL, SLB, SAE and the strobe (each at VDD/2)."""
    time = checked_time(time)
    if not vdd > 0:
        raise OffsetError(f"VDD level is {vdd}")
    for net in ("sl", "slb", "sae", "strobe"):
        if net not in waves:
            raise OffsetError(f"no wave of {net.upper()}")
    sl, slb, sae, strobe = (checked_wave(time, net, waves[net])
                            for net in ("sl", "slb", "sae", "strobe"))

    # Find SAE rising and the strobe after it, both before the decision
    try:
        sae_at = cross(time, sae, vdd / 2, "rise", before=decide_by, name="SAE")
        strobe_at = cross(time, strobe, vdd / 2, "rise", after=sae_at, before=decide_by,
                          name="the latch strobe")
    except MeasureError as error:
        raise OffsetError(str(error)) from None

    high, low = sample(time, sl, [sae_at, strobe_at]), sample(time, slb, [sae_at, strobe_at])
    split = high - low
    common = (high + low) / 2
    return float(split[0]), float(split[1]), float(common[0] - common[1])


def complement_source(initial, changes, vdd="{vdd}"):
    """Value of a source that is the complement of a pin, given the pin's changes."""
    # Source level for each pin level
    level = {0: vdd, 1: "0"}
    if not changes:
        return level[initial]
    points = [("0", level[initial])]
    for instant, bit in changes:
        points.append((f"{(instant - EDGE / 2) * 1e9:.4f}n", level[1 - bit]))
        points.append((f"{(instant + EDGE / 2) * 1e9:.4f}n", level[bit]))
    return "PWL(" + " ".join(f"{t} {v}" for t, v in points) + ")"


def driver(pin, node, initial, changes=()):
    """A column pin driven by its column driver from a source through the column's resistance."""
    cell = DRIVERS[pin][0]
    return [
        f"Vsrc_{node} src_{node} 0 {complement_source(initial, changes)}",
        f"Rsrc_{node} src_{node} in_{node} {SOURCE_OHMS}",
        f"Xdrv_{node} in_{node} 0 0 vdrv vdrv {node} {cell}",
    ]


def draw(amplitude):
    """PULSE values of a split source that draws amplitude from its bitline."""
    values = (0.0, amplitude, DRAW_START, DRAW_EDGE, DRAW_EDGE, DRAW_FLAT, 1e-6)
    return " ".join(f"{value:.6g}" for value in values)


def wire_loads(text):
    """Wire capacitance of each bitline and sense line in the column netlist, in farads."""
    pattern = re.compile(r"^\s*c\w*\s+(?P<node>\w+)\s+vss\s+(?P<value>\S+?)f\s*$", re.IGNORECASE)
    loads = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match["node"].lower() not in WIRED_LINES:
            continue
        node = match["node"].lower()
        try:
            value = float(match["value"]) * 1e-15
        except ValueError:
            raise OffsetError(f"wire load {line.strip()!r} is not in fF") from None
        if node in loads:
            raise OffsetError(f"two wire loads on {node.upper()}")
        if not value > 0:
            raise OffsetError(f"wire load {line.strip()!r} is not positive")
        loads[node] = value
    missing = [node.upper() for node in WIRED_LINES if node not in loads]
    if missing:
        raise OffsetError(f"no wire load on {', '.join(missing)}")
    return loads


def deck(header, netlist, standard_cells, wires, *, sense_amp=None):
    """Offset deck with both split sources drawing nothing."""
    lines = [
        "assaysense offset bench",
        "* Written by python3 -m assaysense.offset",
        f".include {header}",
        f".include {netlist}",
    ]
    if sense_amp:
        lines.append(f".include {sense_amp}")
    lines += [
        f".include {standard_cells}",
        "",
        "* Supplies, drivers on their own",
        "Vvdd vdd 0 {vdd}",
        "Vvdrv vdrv 0 {vdd}",
        "",
        "* PRE_B rises and SAE pulses as in a read, then PRE_B falls for the next precharge",
    ]
    lines += driver("PRE_B", "pre_b", 0, [(PRECHARGE_END, 1), (PRECHARGE_START, 0)])
    lines += driver("SAE", "sae", 0, [(SAE_RISE, 1), (SAE_FALL, 0)])
    lines += ["", "* Column 0 selected, every word line low"]
    lines += driver("RSEL_B", "rsel_b0", 0)
    lines += driver("RSEL_B", "rsel_b1", 1)
    lines += driver("WL", "wl", 0)

    lines += ["", f"* Column 0 bitlines: {ROWS} cells holding alternate data, and wire"]
    for row in range(ROWS):
        lines.append(f"Xcell{row} bl0 blb0 wl vdd 0 bitcell")
    for node in WIRED_LINES:
        lines.append(f"Cwire_{node} {node} 0 {wires[node] * 1e15:.4g}f")

    lines += [
        "",
        "* Precharge, read mux, sense amplifier and output latch",
        "Xpre bl0 blb0 bl1 blb1 sl slb pre_b rsel_b0 rsel_b1 vdd precharge",
        "Xsa sl slb pre_b sae so sob vdd 0 sense_amp",
        "Xsr so sob dout vdd 0 sr_latch",
        "",
        "* DOUT load",
        f"Xload dout 0 0 vdrv vdrv dout_load {DOUT_LOAD[0]}",
        f"Cdout dout 0 {DOUT_LOAD[1]}",
        "",
        "* Split sources, one on each bitline, set by alter before each run",
        f"Idraw_sl bl0 0 PULSE({draw(0.0)})",
        f"Idraw_slb blb0 0 PULSE({draw(0.0)})",
        "",
        "* Stored data, and DOUT low since the output latch has no reset",
    ]
    for row in range(ROWS):
        high, low = ("q", "qb") if checkerboard_bit(row, 0) else ("qb", "q")
        lines.append(f".ic v(xcell{row}.{high})={{vdd}} v(xcell{row}.{low})=0")
    lines += [
        ".ic v(dout)=0",
        "",
        ".save " + " ".join(list(PROBES.values()) + list(LINE_PROBES.values())),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def defines(text, cell):
    """True where a netlist holds a .subckt of that name."""
    pattern = rf"^[ \t]*\.subckt[ \t]+{re.escape(cell)}([ \t]|$)"
    return re.search(pattern, text, re.IGNORECASE | re.MULTILINE) is not None


def subcircuit(text, cell):
    """One .subckt block alone, without the blocks that follow it."""
    lines = text.splitlines()
    opening = re.compile(rf"[ \t]*\.subckt[ \t]+{re.escape(cell)}([ \t]|$)", re.IGNORECASE)
    start = next((i for i, line in enumerate(lines) if opening.match(line)), None)
    if start is None:
        raise OffsetError(f"no .subckt {cell}")
    for i in range(start + 1, len(lines)):
        if re.match(r"[ \t]*\.subckt\b", lines[i], re.IGNORECASE):
            raise OffsetError(f".subckt {cell} opens another subcircuit before its .ends")
        if re.match(r"[ \t]*\.ends\b", lines[i], re.IGNORECASE):
            return "\n".join(lines[start:i + 1]) + "\n"
    raise OffsetError(f".subckt {cell} has no .ends")


def sense_amp_level(netlist_text, schematic):
    """sense_amp alone from its xschem netlist, or None where the netlist holds it."""
    if defines(netlist_text, "sense_amp"):
        return None
    if not Path(schematic).is_file():
        raise OffsetError(f"the netlist holds no sense_amp and {schematic} does not exist "
                          "(make netlist writes it)")
    try:
        return subcircuit(Path(schematic).read_text(), "sense_amp")
    except OffsetError as error:
        raise OffsetError(f"{schematic}: {error}") from None


class Bench:
    """One loaded circuit, so one mismatch sample, read at any split."""

    def __init__(self, session, deck_path):
        self.session = session
        self.session.load(str(deck_path))
        self.runs = 0

    def decide(self, level):
        """Trial of one read, drawing level times CHARGE_PER_VOLT from the SLB
        side for a positive level and from the SL side for a negative one. A
        positive split reads 1."""
        amplitude = abs(level) * CHARGE_PER_VOLT / (DRAW_FLAT + DRAW_EDGE)
        for side, sign in (("sl", -1), ("slb", 1)):
            drawn = amplitude if level * sign > 0 else 0.0
            self.session.command(f"alter @idraw_{side}[pulse] = [ {draw(drawn)} ]")
        self.session.command(f"tran {STEP * 1e12:g}p {END * 1e9:.4f}n")
        self.runs += 1
        try:
            times = self.session.vector("time")
            waves = {net: self.session.vector(name) for net, name in PROBES.items()}
            lines = {net: self.session.vector(name) for net, name in LINE_PROBES.items()}
        finally:
            self.session.command("destroy all")

        # Read the lines, the decision, the same levels one LAG earlier, and the end of the cycle
        try:
            decision = levels_at(times, waves, DECIDE_BY)
            before = levels_at(times, waves, DECIDE_BY - LAG)
            reset = levels_at(times, waves, END)
            split, strobe_split, drop = lines_at(times, lines, voltage(decision, "vdd"), DECIDE_BY)
        except OffsetError as error:
            raise OffsetError(f"{error}, drawing {level * 1e3:+.3f} mV") from None
        try:
            bit = judge(decision, reset, before)
        except OffsetError as error:
            raise OffsetError(f"{error}, at {millivolts(split)} at SAE") from None
        return Trial(level, bit, split, strobe_split, drop)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise OffsetError(f"{name} is not set; run this through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m assaysense.offset",
                                     description="input-referred offset of the sense path, "
                                                 "on floating lines")
    parser.parse_args(argv)

    start = time.process_time()
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        pdk = environment("PDK_ROOT")
        standard_cells = Path(pdk) / STANDARD_CELLS
        for path in (header, netlist, standard_cells, COLUMN):
            if not Path(path).is_file():
                raise OffsetError(f"{path} does not exist")
        netlist_text = Path(netlist).read_text()
        for cell in ("bitcell", "precharge", "sr_latch"):
            if not defines(netlist_text, cell):
                raise OffsetError(f"{netlist} holds no {cell} subcircuit")
        if DRAW_FLAT <= 0:
            raise OffsetError(f"t_ws of {TIMING.t_ws * 1e9:.3f} ns leaves no time "
                              "to draw the split")
        wires = wire_loads(COLUMN.read_text())

        # Take sense_amp from xschem where the netlist holds only the drawn core
        sense_amp = None
        block = sense_amp_level(netlist_text, SENSE_AMP_SCHEMATIC)
        if block is not None:
            sense_amp = folder / "sense_amp.spice"
            sense_amp.write_text(f"* sense_amp alone, taken from {SENSE_AMP_SCHEMATIC} "
                                 "by python3 -m assaysense.offset\n" + block)
            print(f"offset: sense_amp from {SENSE_AMP_SCHEMATIC}", file=sys.stderr)

        # Write the deck and load it once
        deck_path = folder / "offset.sp"
        deck_path.write_text(deck(header, netlist, standard_cells, wires, sense_amp=sense_amp))
        with open(folder / "offset.log", "w") as log:
            bench = Bench(Session(log=log, settings=SETTINGS), deck_path)
            print(f"offset: loaded {deck_path}", file=sys.stderr)

            def progress(low, high):
                print(f"offset: flips between {low * 1e3:+.3f} and {high * 1e3:+.3f} mV at SAE",
                      file=sys.stderr)

            result = search(bench.decide, report=progress)
    except (OffsetError, SpiceError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"offset: {result.runs} transient runs", file=sys.stderr)
    for trial in result.resolving:
        print(f"offset: still resolving at {trial.split * 1e3:+.3f} mV", file=sys.stderr)
    print(f"vos_mv = {result.offset * 1e3:.3f}")
    print(f"metastable_window_mv = {result.window * 1e3:.3f}")
    print(f"cm_drop_mv = {result.drop * 1e3:.2f}")
    print(f"split_kept = {result.kept:.3f}")
    print(f"cpu_s = {time.process_time() - start:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
