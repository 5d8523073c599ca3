"""Sense-path offset by bisection"""

import argparse
import os
import sys
import time
from pathlib import Path

from .spice import Session, SpiceError

# Search range and resolution of the split, in volts
SEARCH_V = 0.06
RESOLUTION_V = 1e-4

# Cycle, in seconds: each value is the midpoint of a source edge
EDGE = 100e-12
PRECHARGE_END = 1.0e-9
SAE_RISE = PRECHARGE_END + 0.2e-9 + 0.35e-9
# SAE stays high here, and the latch gets 1.4 ns: near the flip point at ss_cold
# it takes up to 1 ns to decide
DECIDE_BY = SAE_RISE + 1.4e-9

# Largest time step: 10 ps still gave the same offsets as 2 ps, 20 ps did not
STEP = 5e-12

# Source resistance of the control drivers' inputs, and of the split sources
SOURCE_OHMS = 1000
SPLIT_OHMS = 100

# Estimated load of each bitline behind the mux: 16 cells and their wire
BITLINE_CAP = "20f"

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Read the kit's models as signoff's own deck runs do, so that this bench and
# the decks see the same devices
SETTINGS = ("ngbehavior=hsa", "ng_nomodcheck")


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


def deck(header, netlist, standard_cells, through_mux):
    """Offset deck with the split sources at SL and SLB set to zero."""
    lines = [
        "assaysense offset bench",
        f".include {header}",
        f".include {netlist}",
        f".include {standard_cells}",
        "",
        "* Supplies, drivers on their own",
        "Vvdd vdd 0 {vdd}",
        "Vvdrv vdrv 0 {vdd}",
        "",
        "* PRE_B rises, then SAE rises and stays high past the decision",
    ]
    lines += driver("PRE_B", "sky130_fd_sc_hd__inv_8", 0, [(PRECHARGE_END, 1)])
    lines += driver("SAE", "sky130_fd_sc_hd__inv_2", 0, [(SAE_RISE, 1)])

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
        ".save v(vdd) v(so) v(sob) v(dout)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Bench:
    """One loaded circuit, so one mismatch sample, read at any split."""

    def __init__(self, session, deck_path):
        self.session = session
        self.session.load(str(deck_path))
        self.runs = 0

    def decide(self, split):
        """1 if the path reads 1 (SOB falls) with SL - SLB = split, 0 if it reads 0,
        None if the latch is still balanced."""
        self.session.command(f"alter Vdrop_sl dc = {max(-split, 0.0):.9f}")
        self.session.command(f"alter Vdrop_slb dc = {max(split, 0.0):.9f}")
        self.session.command(f"tran {STEP * 1e12:.0f}p {DECIDE_BY * 1e9:.4f}n")
        self.runs += 1
        try:
            vdd = self.session.vector("v(vdd)")[-1]
            so = self.session.vector("v(so)")[-1]
            sob = self.session.vector("v(sob)")[-1]
            dout = self.session.vector("v(dout)")[-1]
        finally:
            self.session.command("destroy all")

        # Take the decision only if the sense core and DOUT agree on it
        if so > vdd / 2 and sob > vdd / 2:
            return None
        if so < vdd / 2 and sob < vdd / 2:
            raise OffsetError(f"SO and SOB both low at {split * 1e3:+.3f} mV")
        bit = int(sob < so)
        if int(dout > vdd / 2) != bit:
            raise OffsetError(f"DOUT at {dout:.3f} V disagrees with SO, SOB at "
                              f"{split * 1e3:+.3f} mV")
        return bit


def measure(bench, search=SEARCH_V, resolution=RESOLUTION_V, progress=None):
    # Stretch the top of the range so that no midpoint is exactly zero, where a
    # latch with no mismatch stays balanced and never decides
    low, high = bisect(bench.decide, -search, search * (1 + 2 ** -10), resolution, progress)

    # Read just outside the bracket again: a redrawn sample or a noisy decision
    # shows here
    below, above = low - resolution / 2, high + resolution / 2
    if bench.decide(below) != 0 or bench.decide(above) != 1:
        raise OffsetError(f"decisions at {below * 1e3:+.3f} and {above * 1e3:+.3f} mV "
                          "changed on a second run")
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
        if arguments.mux and ".subckt precharge " not in Path(netlist).read_text().lower():
            raise OffsetError(f"{netlist} holds no precharge subcircuit for --mux")

        # Write the deck and load it once
        deck_path = folder / "offset.sp"
        deck_path.write_text(deck(header, netlist, standard_cells, arguments.mux))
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
