"""Sense-path offset by bisection"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from .measure import sample
from .spice import Session, SpiceError

ROOT = Path(__file__).resolve().parents[1]

# Search range and resolution of the split, in volts
SEARCH_V = 0.06
RESOLUTION_V = 1e-4

# Cycle, in seconds: each value is the midpoint of a source edge
EDGE = 100e-12
PRECHARGE_END = 1.0e-9
SAE_RISE = PRECHARGE_END + 0.2e-9 + 0.35e-9
# The latch gets 1.4 ns, because near the flip point at ss_cold it takes up to
# 1 ns to decide. The decision is read where SAE's source starts to fall.
DECIDE_BY = SAE_RISE + 1.4e-9
SAE_FALL = DECIDE_BY + EDGE / 2
# PRE_B falls 2 ns after SAE, because CLK follows SAE through the strobe
# replica and the latch, SO and SOB are back high only 1.55 ns after it at
# ss_cold (0.8 ns at ff_hot). DOUT is read again at the end.
PRECHARGE_START = SAE_FALL + 2.0e-9
END = PRECHARGE_START + 0.3e-9

# Largest time step: 10 ps still gave the same offsets as 2 ps, 20 ps did not
STEP = 5e-12

# Source resistance of the control drivers' inputs, and of the split sources
SOURCE_OHMS = 1000
SPLIT_OHMS = 100

# Estimated load of each bitline behind the mux: 16 cells and their wire
BITLINE_CAP = "20f"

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

# A net within this fraction of VDD of a supply sits at that rail
RAIL = 0.1

# A buffered output must reach the rail of its latch output within this time,
# twice the 0.1 ns by which SO and SOB follow LP and LN at ss_cold
LAG = 0.2e-9


class OffsetError(Exception):
    pass


def bisect(decide, low, high, resolution, report=None):
    """Bracket of the split at which decide(split) turns from 0 at low to 1 at high.

    decide returns None where the latch stays balanced, which marks the flip
    point itself, so the bracket closes there.
    """
    if not high > low:
        raise ValueError(f"empty search range {low} to {high}")
    if resolution <= 0:
        raise ValueError("resolution must be positive")

    # Check that the decision flips inside the range
    ends = {}
    for split, name in ((low, "bottom"), (high, "top")):
        ends[name] = decide(split)
        if ends[name] is None:
            raise OffsetError(f"no decision at the {name} of the range, {split * 1e3:+.2f} mV")
    if ends["bottom"]:
        raise OffsetError(f"the decision is already 1 at {low * 1e3:+.2f} mV")
    if not ends["top"]:
        raise OffsetError(f"the decision is still 0 at {high * 1e3:+.2f} mV")

    # Halve the bracket until it is narrower than the resolution
    while high - low > resolution:
        middle = (low + high) / 2
        bit = decide(middle)
        if bit is None:
            low = high = middle
        elif bit:
            high = middle
        else:
            low = middle
        if report:
            report(low, high)
    return low, high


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
    bit = None
    if None not in latch.values():
        bit = int(latch["ln"] == "low")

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

    # Call the latch resolving until both sides and both buffers have settled
    if bit is None or outputs["so"] != latch["lp"] or outputs["sob"] != latch["ln"]:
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

    # Check DOUT against the decision
    vdd = voltage(decision, "vdd")
    if bit is not None:
        dout = voltage(decision, "dout")
        if int(dout > vdd / 2) != bit:
            faults.append(f"DOUT at {dout:.3f} V disagrees with the latch's {bit}")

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


def levels_at(time, waves, instant):
    """Levels of every wave at one instant, interpolated between time points."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise OffsetError("the time vector is not a rising series")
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


def driver(pin, cell, initial, changes=()):
    node = pin.lower()
    return [
        f"Vsrc_{node} src_{node} 0 {complement_source(initial, changes)}",
        f"Rsrc_{node} src_{node} in_{node} {SOURCE_OHMS}",
        f"Xdrv_{node} in_{node} 0 0 vdrv vdrv {node} {cell}",
    ]


def deck(header, netlist, standard_cells, through_mux, sense_amp=None):
    """Offset deck with the split sources at SL and SLB set to zero."""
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
        "* PRE_B rises, SAE pulses, then PRE_B falls for the next precharge",
    ]
    lines += driver("PRE_B", "sky130_fd_sc_hd__inv_8", 0,
                    [(PRECHARGE_END, 1), (PRECHARGE_START, 0)])
    lines += driver("SAE", "sky130_fd_sc_hd__inv_2", 0, [(SAE_RISE, 1), (SAE_FALL, 0)])

    # Drop one line below VDD, by a source that alter sets
    lines += [
        "",
        "* Split sources, each a drop below VDD",
        "Vdrop_sl vdd src_sl 0",
        "Vdrop_slb vdd src_slb 0",
        f"Rsplit_sl src_sl sl {SPLIT_OHMS}",
        f"Rsplit_slb src_slb slb {SPLIT_OHMS}",
    ]
    if through_mux:
        lines += ["", "* Precharge and read mux, column 0 selected"]
        lines += driver("RSEL_B0", "sky130_fd_sc_hd__inv_2", 0)
        lines += driver("RSEL_B1", "sky130_fd_sc_hd__inv_2", 1)
        lines += [
            "Xpre bl0 blb0 bl1 blb1 sl slb pre_b rsel_b0 rsel_b1 vdd precharge",
        ]
        for line in ("bl0", "blb0", "bl1", "blb1"):
            lines.append(f"Cload_{line} {line} 0 {BITLINE_CAP}")
    lines += [
        "",
        "* Sense core and output latch",
        "Xsa sl slb pre_b sae so sob vdd 0 sense_amp",
        "Xsr so sob dout vdd 0 sr_latch",
        "",
        "* DOUT load",
        "Xload dout 0 0 vdrv vdrv dout_load sky130_fd_sc_hd__inv_4",
        "Cdout dout 0 5f",
        "",
        "* Start from DOUT low, since the output latch has no reset",
        ".ic v(dout)=0",
        "",
        ".save " + " ".join(PROBES.values()),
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

    def decide(self, split):
        """1 if the path reads 1 (SOB falls) with SL - SLB = split, 0 if it reads 0,
        None if the latch is still resolving."""
        self.session.command(f"alter Vdrop_sl dc = {max(-split, 0.0):.9f}")
        self.session.command(f"alter Vdrop_slb dc = {max(split, 0.0):.9f}")
        self.session.command(f"tran {STEP * 1e12:.0f}p {END * 1e9:.4f}n")
        self.runs += 1
        try:
            times = self.session.vector("time")
            waves = {net: self.session.vector(name) for net, name in PROBES.items()}
        finally:
            self.session.command("destroy all")

        # Read the decision, the same levels one LAG earlier, and the end of the cycle
        try:
            decision = levels_at(times, waves, DECIDE_BY)
            before = levels_at(times, waves, DECIDE_BY - LAG)
            reset = levels_at(times, waves, END)
            return judge(decision, reset, before)
        except OffsetError as error:
            raise OffsetError(f"{error}, at {split * 1e3:+.3f} mV") from None


def measure(bench, search=SEARCH_V, resolution=RESOLUTION_V, progress=None):
    # Stretch the top of the range so that no midpoint is exactly zero, where a
    # latch with no mismatch stays balanced and never decides
    low, high = bisect(bench.decide, -search, search * (1 + 2 ** -10), resolution, progress)

    # Read just outside the bracket again: a redrawn sample or a noisy decision
    # shows here
    below, above = low - resolution / 2, high + resolution / 2
    bits = bench.decide(below), bench.decide(above)
    if bits != (0, 1):
        raise OffsetError(f"decisions at {below * 1e3:+.3f} and {above * 1e3:+.3f} mV "
                          f"changed on a second run (read {bits[0]} and {bits[1]})")
    return (low + high) / 2


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise OffsetError(f"{name} is not set; run this through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m assaysense.offset",
                                     description="input-referred offset of the sense path")
    parser.add_argument("--mux", action="store_true",
                        help="apply the split through the precharge cell's read mux")
    arguments = parser.parse_args(argv)

    start = time.process_time()
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        pdk = environment("PDK_ROOT")
        standard_cells = Path(pdk) / STANDARD_CELLS
        for path in (header, netlist, standard_cells):
            if not Path(path).is_file():
                raise OffsetError(f"{path} does not exist")
        netlist_text = Path(netlist).read_text()
        if arguments.mux and not defines(netlist_text, "precharge"):
            raise OffsetError(f"{netlist} holds no precharge subcircuit for --mux")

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
        deck_path.write_text(deck(header, netlist, standard_cells, arguments.mux, sense_amp))
        with open(folder / "offset.log", "w") as log:
            bench = Bench(Session(log=log, settings=SETTINGS), deck_path)
            print(f"offset: loaded {deck_path}", file=sys.stderr)

            def progress(low, high):
                print(f"offset: flips between {low * 1e3:+.3f} and {high * 1e3:+.3f} mV",
                      file=sys.stderr)

            offset = measure(bench, progress=progress)
    except (OffsetError, SpiceError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"offset: {bench.runs} transient runs", file=sys.stderr)
    print(f"vos_mv = {offset * 1e3:.3f}")
    print(f"cpu_s = {time.process_time() - start:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
