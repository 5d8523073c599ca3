"""Offset bisection tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from assaysense import offset
from assaysense.offset import Bench, OffsetError, bisect
from assaysense.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]


def threshold(at, calls=None):
    def decide(split):
        if calls is not None:
            calls.append(split)
        return split > at
    return decide


# Bisection against a known flip point

@pytest.mark.parametrize("at", [3.7e-3, -2.3e-3, 0.05e-3, -41.9e-3])
def test_bisect_finds_flip(at):
    low, high = bisect(threshold(at), -0.06, 0.06, 1e-4)
    assert high - low <= 1e-4
    assert low <= at <= high
    assert abs((low + high) / 2 - at) <= 0.05e-3


def test_bisect_tells_sign_and_scale():
    # A swapped sign or a factor of 2 lands well outside the bracket
    low, high = bisect(threshold(4.0e-3), -0.06, 0.06, 1e-4)
    middle = (low + high) / 2
    for wrong in (-4.0e-3, 2.0e-3, 8.0e-3):
        assert abs(middle - wrong) > 1e-3


def test_bisect_takes_few_steps():
    calls = []
    bisect(threshold(1.234e-3, calls), -0.06, 0.06, 1e-4)
    # Two end checks and log2(1200) halvings
    assert len(calls) <= 2 + 11


def test_bisect_refuses_no_flip():
    with pytest.raises(OffsetError, match="already 1"):
        bisect(lambda split: True, -0.06, 0.06, 1e-4)
    with pytest.raises(OffsetError, match="still 0"):
        bisect(lambda split: False, -0.06, 0.06, 1e-4)


def test_bisect_refuses_flip_outside_range():
    with pytest.raises(OffsetError):
        bisect(threshold(0.08), -0.06, 0.06, 1e-4)


def test_bisect_refuses_bad_range():
    with pytest.raises(ValueError):
        bisect(threshold(0.0), 0.06, -0.06, 1e-4)
    with pytest.raises(ValueError):
        bisect(threshold(0.0), -0.06, 0.06, 0.0)


# Levels of one read at 1.8 V

VDD = 1.8
READ_ONE = {"vdd": VDD, "lp": VDD, "ln": 0.0, "so": VDD, "sob": 0.0, "dout": VDD}
READ_ZERO = {"vdd": VDD, "lp": 0.0, "ln": VDD, "so": 0.0, "sob": VDD, "dout": 0.0}
RESOLVING = {"vdd": VDD, "lp": 0.8, "ln": 0.7, "so": 0.0, "sob": 0.0, "dout": 0.0}


def after_reset(dout):
    return {"vdd": VDD, "lp": VDD, "ln": VDD, "so": VDD, "sob": VDD, "dout": dout}


def read(decision, reset=None, before=None, **changes):
    """judge() on one read, with the reset holding DOUT and the latch settled
    since LAG before the decision unless given."""
    decision = {**decision, **changes}
    return offset.judge(decision, reset or after_reset(decision["dout"]), before or decision)


# Latch classification

def test_rail_edges():
    assert offset.rail(1.621, VDD) == "high"
    assert offset.rail(1.619, VDD) is None
    assert offset.rail(0.179, VDD) == "low"
    assert offset.rail(0.181, VDD) is None


@pytest.mark.parametrize("levels, bit", [(READ_ONE, 1), (READ_ZERO, 0)])
def test_decided_latch_gives_its_bit(levels, bit):
    assert offset.classify(levels, levels) == bit
    assert read(levels) == bit


def test_latch_sides_pick_the_bit_in_both_orders():
    # LN and SOB low reads 1, LP and SO low reads 0, whatever the levels' order
    one = {"vdd": VDD, "ln": 0.05, "sob": 0.02, "lp": 1.75, "so": 1.79}
    zero = {"so": 0.02, "lp": 0.05, "vdd": VDD, "sob": 1.79, "ln": 1.75}
    assert offset.classify(one, one) == 1
    assert offset.classify(zero, zero) == 0


def test_resolving_latch_gives_no_decision():
    # Both latch outputs between the rails, and both buffers low, as in a
    # metastable latch whose low-trip buffers both fire
    assert offset.classify(RESOLVING, RESOLVING) is None
    assert read(RESOLVING) is None


def test_latch_with_one_side_settled_is_still_resolving():
    levels = {**READ_ONE, "ln": 0.5, "sob": 0.9}
    assert offset.classify(levels, levels) is None


def test_buffers_lagging_a_fresh_decision_give_no_decision():
    # LN reached its rail within LAG of the end, and SOB is falling after it
    now = {**READ_ONE, "sob": 1.2}
    before = {**READ_ONE, "lp": 1.2, "ln": 0.9, "so": VDD, "sob": VDD}
    assert offset.classify(now, before) is None


@pytest.mark.parametrize("sob_before", [1.2, 1.1])
def test_buffer_not_approaching_a_fresh_decision_fails(sob_before):
    # LN reached its rail within LAG of the end, and SOB stood still or rose
    now = {**READ_ONE, "sob": 1.2}
    before = {**READ_ONE, "lp": 1.2, "ln": 0.9, "so": VDD, "sob": sob_before}
    with pytest.raises(OffsetError, match=f"SOB at 1.200 V while LN has reached 0.000 V "
                                          f"and SOB moved away from it from {sob_before:.3f} V"):
        offset.classify(now, before)


def test_output_dragged_as_its_latch_settles_fails():
    # SO pulled down by the output latch as LP comes back to its rail, as the
    # old output latch did at ss_cold
    now = {**READ_ONE, "lp": 1.61, "ln": 0.004, "so": 1.16, "sob": 0.003, "vdd": 1.62}
    before = {**now, "lp": 1.164, "ln": 0.046, "so": 1.588, "sob": 0.162}
    with pytest.raises(OffsetError, match="SO at 1.160 V while LP has reached 1.610 V"):
        offset.classify(now, before)


def test_stuck_output_stage_fails():
    # LN has been low since LAG before the end, and SOB has not followed
    now = {**READ_ONE, "sob": 1.2}
    with pytest.raises(offset.OutputStageError, match="SOB at 1.200 V while LN") as caught:
        offset.classify(now, now)
    assert caught.value.bit == 1
    with pytest.raises(OffsetError, match="SOB at 1.200 V"):
        read(now)


def test_output_pulled_against_its_latch_fails():
    # SO dragged down by the output latch while LP stays high
    now = {**READ_ONE, "so": 0.27}
    with pytest.raises(OffsetError, match="SO at 0.270 V while LP"):
        offset.classify(now, now)


def test_latch_not_fired_or_both_low_fails():
    with pytest.raises(OffsetError, match="both high"):
        offset.classify(after_reset(0.0), after_reset(0.0))
    both_low = {**READ_ONE, "lp": 0.0, "so": 0.0}
    with pytest.raises(OffsetError, match="both low"):
        offset.classify(both_low, both_low)


@pytest.mark.parametrize("levels", [
    {key: value for key, value in READ_ONE.items() if key != "ln"},
    {**READ_ONE, "lp": float("nan")},
    {**READ_ONE, "so": "garbled"},
    {**READ_ONE, "sob": None},
    {**READ_ONE, "vdd": 0.0},
])
def test_missing_or_garbled_level_fails(levels):
    with pytest.raises(OffsetError):
        offset.classify(levels, READ_ONE)


def test_missing_level_before_fails():
    with pytest.raises(OffsetError, match="no level of LP"):
        offset.classify(READ_ONE, {"ln": 0.0})
    # SOB is read before only where it has not followed LN
    with pytest.raises(OffsetError, match="no level of SOB"):
        offset.classify({**READ_ONE, "sob": 1.2}, {"lp": 1.2, "ln": 0.9, "so": VDD})


# DOUT at the decision and after the reset

def test_dout_in_agreement_gives_the_bit():
    assert read(READ_ONE, dout=0.91, reset=after_reset(VDD)) == 1
    assert read(READ_ZERO, dout=0.89, reset=after_reset(0.0)) == 0


@pytest.mark.parametrize("levels, dout", [(READ_ONE, 0.89), (READ_ZERO, 0.91)])
def test_dout_disagreeing_fails(levels, dout):
    reset = after_reset(levels["dout"])
    with pytest.raises(OffsetError, match="DOUT at .* disagrees"):
        read(levels, reset=reset, dout=dout)


@pytest.mark.parametrize("levels, dout", [(READ_ONE, 0.57), (READ_ONE, 1.61),
                                          (READ_ZERO, 1.8), (READ_ZERO, 0.19)])
def test_dout_lost_through_the_reset_fails(levels, dout):
    with pytest.raises(OffsetError, match=f"DOUT lost the decided {levels['dout'] > 1:d}"):
        read(levels, reset=after_reset(dout))


@pytest.mark.parametrize("levels, dout", [(READ_ONE, 1.63), (READ_ZERO, 0.17)])
def test_dout_held_near_its_rail_passes(levels, dout):
    assert read(levels, reset=after_reset(dout)) == int(levels["dout"] > 1)


def test_stuck_output_and_lost_dout_are_both_named():
    now = {**READ_ONE, "so": 0.27}
    with pytest.raises(OffsetError, match="SO at 0.270 V.*; DOUT lost the decided 1"):
        read(now, reset=after_reset(0.0))


@pytest.mark.parametrize("net", ["lp", "ln", "so", "sob"])
def test_missing_reset_fails(net):
    reset = {**after_reset(VDD), net: 1.0}
    with pytest.raises(OffsetError, match=f"no reset after SAE fell \\({net.upper()} at 1.000 V"):
        read(READ_ONE, reset=reset)


def test_resolving_latch_must_still_reset():
    with pytest.raises(OffsetError, match="no reset"):
        read(RESOLVING, reset={**after_reset(0.0), "sob": 0.0})


def test_missing_reset_level_fails():
    reset = {key: value for key, value in after_reset(VDD).items() if key != "dout"}
    with pytest.raises(OffsetError, match="no level of DOUT"):
        read(READ_ONE, reset=reset)


# Levels read off the waveforms

def test_levels_are_interpolated():
    levels = offset.levels_at([0.0, 1e-9, 2e-9], {"so": [0.0, 1.8, 0.0]}, 0.25e-9)
    assert levels == {"so": pytest.approx(0.45)}


@pytest.mark.parametrize("times, wave, instant, message", [
    ([0.0, 2e-9, 1e-9], [0.0, 1.8, 0.0], 0.5e-9, "rising"),
    ([0.0], [0.0], 0.0, "rising"),
    ([0.0, 1e-9, 2e-9], [0.0, 1.8], 0.5e-9, "2 points against 3"),
    ([0.0, 1e-9, 2e-9], [0.0, 1.8, 0.0], 2.5e-9, "ends at 2.000 ns"),
])
def test_bad_waveforms_fail(times, wave, instant, message):
    with pytest.raises(OffsetError, match=message):
        offset.levels_at(times, {"so": wave}, instant)


# Decision read from a stand-in session

class FakeSession:
    """Waveforms through given levels one LAG before the decision, at the
    decision and at the end of the cycle."""

    def __init__(self, decision, reset=None, before=None):
        self.decision = decision
        self.reset = reset or after_reset(decision["dout"])
        self.before = before or decision
        self.commands = []
        self.drops = {"sl": 0.0, "slb": 0.0}

    def load(self, deck):
        self.deck = deck

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alter Vdrop_"):
            line = text.split()[1][len("Vdrop_"):]
            self.drops[line] = float(text.split("=")[1])
        return []

    def levels(self):
        return self.decision, self.reset, self.before

    def vector(self, name):
        decision, reset, before = self.levels()
        times = [0.0, offset.DECIDE_BY - offset.LAG, offset.DECIDE_BY, offset.END]
        if name == "time":
            return np.array(times)
        net = next((net for net, probe in offset.PROBES.items() if probe == name), None)
        if net is None or net not in decision:
            raise SpiceError(f"no vector {name}")
        return np.array([VDD, before[net], decision[net], reset[net]])


def test_positive_split_drops_slb():
    session = FakeSession(READ_ONE)
    bit = Bench(session, "deck.sp").decide(5e-3)
    assert bit == 1
    assert "alter Vdrop_sl dc = 0.000000000" in session.commands
    assert "alter Vdrop_slb dc = 0.005000000" in session.commands
    assert f"tran 5p {offset.END * 1e9:.4f}n" in session.commands


def test_negative_split_drops_sl():
    session = FakeSession(READ_ZERO)
    bit = Bench(session, "deck.sp").decide(-2e-3)
    assert bit == 0
    assert "alter Vdrop_sl dc = 0.002000000" in session.commands
    assert "alter Vdrop_slb dc = 0.000000000" in session.commands


def test_bench_reads_the_decision_and_the_reset_at_their_instants():
    # Read at swapped instants, these levels would give a latch that never fired
    session = FakeSession(READ_ONE, reset=after_reset(0.0))
    with pytest.raises(OffsetError, match="DOUT lost the decided 1 .* at \\+1.000 mV"):
        Bench(session, "deck.sp").decide(1e-3)


def test_balanced_latch_gives_no_decision():
    assert Bench(FakeSession(RESOLVING), "deck.sp").decide(1e-3) is None


def test_missing_vector_fails():
    levels = {key: value for key, value in READ_ONE.items() if key != "lp"}
    with pytest.raises(SpiceError, match="xsa.lp"):
        Bench(FakeSession(levels), "deck.sp").decide(1e-3)


class FlipSession(FakeSession):
    """A path that flips at a given split and resolves slowly within band of it."""

    def __init__(self, at, band):
        super().__init__(READ_ONE)
        self.at, self.band = at, band

    def levels(self):
        split = self.drops["slb"] - self.drops["sl"]
        if abs(split - self.at) < self.band:
            decision = RESOLVING
        else:
            decision = READ_ONE if split > self.at else READ_ZERO
        return decision, after_reset(decision["dout"]), decision


def search_midpoints(flip):
    """Splits that the search reads for a path flipping cleanly at flip."""
    splits = []

    def decide(split):
        splits.append(split)
        return int(split > flip)

    offset.bisect(decide, -offset.SEARCH_V, offset.SEARCH_V * (1 + 2 ** -10),
                  offset.RESOLUTION_V)
    return splits[2:]


def test_resolving_latch_closes_the_bracket():
    # Put the flip 5 uV off one of the search's midpoints, inside a resolving
    # band of 20 uV, so the rereads half a resolution away decide
    middle = min(search_midpoints(1.234e-3), key=lambda split: abs(split - 1.234e-3))
    calls = []
    bench = Bench(FlipSession(middle + 5e-6, 20e-6), "deck.sp")
    decide = bench.decide

    def recording(split):
        calls.append((split, decide(split)))
        return calls[-1][1]

    bench.decide = recording
    vos = offset.measure(bench)
    closing = next(split for split, bit in calls if bit is None)
    assert vos == closing == middle
    assert [bit for split, bit in calls[-2:]] == [0, 1]


def test_resolving_band_wider_than_the_resolution_fails():
    # A latch still resolving half a resolution from the flip point is read again
    # and must decide there
    bench = Bench(FlipSession(1.234e-3, 0.2e-3), "deck.sp")
    with pytest.raises(OffsetError, match="second run"):
        offset.measure(bench)


@pytest.mark.parametrize("rereads, fails", [
    ((0, 1), False), ((None, None), True), ((0, None), True), ((None, 1), True),
    ((1, 1), True), ((0, 0), True), ((None, 0), True), ((1, None), True),
])
def test_reread_outside_the_bracket(rereads, fails):
    # Thirteen reads bisect a flip at +1 mV, and the last two reread either side
    class Stub:
        runs = 0

        def decide(self, split):
            self.runs += 1
            if self.runs <= 13:
                return int(split > 1e-3)
            return rereads[self.runs - 14]

    stub = Stub()
    if fails:
        with pytest.raises(OffsetError, match="second run"):
            offset.measure(stub)
    else:
        assert offset.measure(stub) == pytest.approx(1e-3, abs=0.05e-3)
    assert stub.runs == 15


# Deck text

def test_deck_drives_pins_through_complement_sources():
    text = offset.deck("h.spice", "n.spice", "cells.spice", through_mux=False)
    assert text.splitlines()[0] == "assaysense offset bench"
    # SAE pulses, so its source falls from vdd to 0 at the rise and back at the fall
    sae = next(line for line in text.splitlines() if line.startswith("Vsrc_sae "))
    assert sae.endswith("PWL(0 {vdd} 1.5000n {vdd} 1.6000n 0 2.9500n 0 3.0500n {vdd})")
    # PRE_B rises, then falls 2 ns after SAE
    pre_b = next(line for line in text.splitlines() if line.startswith("Vsrc_pre_b "))
    assert pre_b.endswith("PWL(0 {vdd} 0.9500n {vdd} 1.0500n 0 4.9500n 0 5.0500n {vdd})")
    assert "Xdrv_sae in_sae 0 0 vdrv vdrv sae sky130_fd_sc_hd__inv_2" in text
    assert "Xload dout 0 0 vdrv vdrv dout_load sky130_fd_sc_hd__inv_4" in text
    assert "Xpre " not in text
    assert ".save v(vdd) v(xsa.lp) v(xsa.ln) v(so) v(sob) v(dout)" in text


def test_cycle_keeps_the_window_and_resets_before_precharge():
    assert offset.DECIDE_BY - offset.SAE_RISE == pytest.approx(1.4e-9)
    # SAE's source starts to fall exactly where the decision is read
    assert offset.SAE_FALL - offset.EDGE / 2 == pytest.approx(offset.DECIDE_BY)
    assert offset.DECIDE_BY - offset.LAG > offset.SAE_RISE
    assert offset.SAE_FALL < offset.PRECHARGE_START < offset.END


def test_deck_with_mux_selects_column_zero():
    text = offset.deck("h.spice", "n.spice", "cells.spice", through_mux=True)
    assert "Xpre bl0 blb0 bl1 blb1 sl slb pre_b rsel_b0 rsel_b1 vdd precharge" in text
    # RSEL_B0 held low, so its source sits at vdd; RSEL_B1 held high
    assert "Vsrc_rsel_b0 src_rsel_b0 0 {vdd}" in text
    assert "Vsrc_rsel_b1 src_rsel_b1 0 0" in text


# sense_amp above a drawn sense_core

CASES = ROOT / "tests/cases"


def test_defines_matches_whole_names_in_any_case():
    assert offset.defines(".SUBCKT Sense_Amp SL SLB\n.ends\n", "sense_amp")
    assert offset.defines("* top\n  .subckt sense_amp\n.ends\n", "sense_amp")
    assert not offset.defines(".subckt sense_amp2 SL SLB\n.ends\n", "sense_amp")
    assert not offset.defines("* .subckt sense_amp SL SLB\n", "sense_amp")
    assert not offset.defines("x1 a b sense_amp\n", "sense_amp")


def test_sense_amp_taken_alone_from_xschem():
    block = offset.sense_amp_level(".subckt sense_core A B\n.ends\n",
                                   CASES / "sense_amp_levels.spice")
    lines = block.splitlines()
    assert lines[0].startswith(".subckt sense_amp SL SLB PRE_B SAE SO SOB VDD VSS")
    assert lines[-1] == ".ends"
    assert "xcore SL SLB SAE BIAS CLK LP LN VDD VSS sense_core" in lines
    assert "+ sd=0 mult=1 m=1" in lines
    # None of the copies that xschem writes after it
    assert ".subckt sense_core" not in block.lower()
    assert ".subckt preamp" not in block.lower()


def test_netlist_with_sense_amp_keeps_it(tmp_path):
    netlist = ".subckt sense_amp SL SLB PRE_B SAE SO SOB VDD VSS\n.ends\n"
    assert offset.sense_amp_level(netlist, tmp_path / "absent.spice") is None


def test_missing_sense_amp_netlist_fails(tmp_path):
    with pytest.raises(OffsetError, match="holds no sense_amp and .*absent.spice does not exist"):
        offset.sense_amp_level(".subckt sense_core A B\n.ends\n", tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt sense_core A\n.ends\n", "no .subckt sense_amp"),
    (".subckt sense_amp SL SLB\nC1 SL SLB 1f\n", "has no .ends"),
    (".subckt sense_amp SL SLB\n.subckt inner A\n.ends\n.ends\n", "before its .ends"),
])
def test_garbled_sense_amp_netlist_fails(tmp_path, text, message):
    schematic = tmp_path / "sense_amp.spice"
    schematic.write_text(text)
    with pytest.raises(OffsetError, match=message):
        offset.sense_amp_level("", schematic)


def test_deck_includes_sense_amp_after_the_netlist():
    text = offset.deck("h.spice", "n.spice", "cells.spice", True, sense_amp="amp.spice")
    lines = text.splitlines()
    assert lines.index(".include amp.spice") == lines.index(".include n.spice") + 1
    assert ".include amp.spice" not in offset.deck("h.spice", "n.spice", "cells.spice", True)


def test_command_fails_without_sense_amp(tmp_path, monkeypatch, capsys):
    # The netlist holds only the drawn core, and xschem's sense_amp is missing
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt precharge A\n.ends\n.subckt sense_core A\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(offset, "SENSE_AMP_SCHEMATIC", tmp_path / "absent.spice")
    assert offset.main(["--mux"]) == 1
    captured = capsys.readouterr()
    assert "holds no sense_amp" in captured.err
    assert "vos_mv" not in captured.out
    assert not (tmp_path / "offset.sp").exists()


# Whole command, each in its own process since libngspice is loaded once

def run_command(tmp_path, header, netlist, *arguments):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return subprocess.run([sys.executable, "-m", "assaysense.offset", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "assaysense.offset"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "vos_mv" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = run_command(tmp_path, header, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice does not exist" in result.stderr


def test_mux_without_precharge_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sense_amp SL SLB PRE_B SAE SO SOB VDD VSS\n.ends\n")
    result = run_command(tmp_path, header, netlist, "--mux")
    assert result.returncode != 0
    assert "no precharge subcircuit" in result.stderr


def test_failing_simulation_fails(tmp_path):
    # A netlist whose cells use a model that no kit holds
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt sense_amp SL SLB PRE_B SAE SO SOB VDD VSS\n"
        "XM1 SO SL VSS VSS nokit_nfet W=1 L=0.15\n"
        ".ends\n"
        ".subckt sr_latch SO SOB DOUT VDD VSS\n"
        ".ends\n")
    result = run_command(tmp_path, header, netlist)
    assert result.returncode != 0
    assert result.stderr.startswith("offset:")
    assert "vos_mv" not in result.stdout
