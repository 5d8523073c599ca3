"""Offset bench tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from assaysense import offset, stimulus
from assaysense.offset import Bench, OffsetError, Trial, search
from assaysense.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

# Split at SAE for each volt of level, and the split with nothing drawn, as a
# floating line gives them
GAIN = 0.85
SHIFT = -3.2e-3


def path(at, below=0.0, above=None, calls=None):
    """decide() of a path that flips at split at, and still resolves from
    at - below to at + above."""
    above = below if above is None else above

    def decide(level):
        split = GAIN * level + SHIFT
        if calls is not None:
            calls.append(level)
        if at - below <= split <= at + above and (below or above):
            bit = None
        else:
            bit = int(split > at)
        return Trial(level, bit, split, strobe_split=0.5 * split + 1e-3, drop=0.2)
    return decide


# Search against a known flip point

@pytest.mark.parametrize("at", [3.7e-3, -2.3e-3, 0.05e-3, -41.9e-3])
def test_search_finds_flip(at):
    result = search(path(at))
    assert result.high.split - result.low.split <= offset.RESOLUTION_V
    assert result.low.split <= at <= result.high.split
    assert result.offset == pytest.approx(at, abs=0.05e-3)
    assert result.window == 0.0
    assert result.resolving == []


def test_search_reports_the_split_not_the_level():
    # The level is the split over GAIN less SHIFT, so a search that gave the
    # level would land 0.8 mV or more away
    result = search(path(1.0e-3))
    assert result.offset == pytest.approx(1.0e-3, abs=0.05e-3)
    assert abs(result.offset - (1.0e-3 - SHIFT) / GAIN) > 0.8e-3


def test_search_tells_sign_and_scale():
    middle = search(path(4.0e-3)).offset
    for wrong in (-4.0e-3, 2.0e-3, 8.0e-3):
        assert abs(middle - wrong) > 1e-3


def test_search_takes_few_runs():
    calls = []
    result = search(path(1.234e-3, calls=calls))
    # Two ends, log2(1020) halvings and two rereads
    assert len(calls) == result.runs <= 2 + 11 + 2
    assert calls[:2] == [-offset.SEARCH_V, offset.SEARCH_V]
    assert calls[-2:] == [result.low.level, result.high.level]


def test_search_refuses_no_flip():
    def always(bit):
        return lambda level: Trial(level, bit, GAIN * level)
    with pytest.raises(OffsetError, match="decision is 1 at the bottom"):
        search(always(1))
    with pytest.raises(OffsetError, match="decision is 0 at the top"):
        search(always(0))


def test_search_refuses_flip_outside_range():
    with pytest.raises(OffsetError, match="decision is 0 at the top"):
        search(path(0.08))


def test_search_refuses_no_decision_at_an_end():
    with pytest.raises(OffsetError, match="no decision at the top of the range"):
        search(lambda level: Trial(level, None if level > 0 else 0, GAIN * level))


def test_search_refuses_a_split_that_does_not_follow_the_charge():
    # A source drawing from the wrong line gives the split the wrong sign
    def backwards(level):
        return Trial(level, int(level > 0), -GAIN * level)
    with pytest.raises(OffsetError, match="does not follow the drawn charge"):
        search(backwards)


def test_search_refuses_a_split_outside_its_bracket():
    def jumping(level):
        split = GAIN * level if abs(level) > 0.05 else 0.1
        return Trial(level, int(split > 0), split)
    with pytest.raises(OffsetError, match="split at SAE is \\+100.000 mV between reads"):
        search(jumping)


def test_search_refuses_bad_range():
    with pytest.raises(ValueError):
        search(path(0.0), span=0.0)
    with pytest.raises(ValueError):
        search(path(0.0), resolution=0.0)


# Metastability

@pytest.mark.parametrize("at", [1.234e-3, -5.0e-3])
def test_resolving_latch_gives_a_window(at):
    result = search(path(at, below=0.3e-3))
    assert result.offset == pytest.approx(at, abs=0.05e-3)
    assert result.window == pytest.approx(0.6e-3, abs=offset.RESOLUTION_V)
    assert result.resolving
    assert all(trial.bit is None for trial in result.resolving)
    assert result.low.bit == 0 and result.high.bit == 1


def test_window_edges_are_bisected_to_the_resolution():
    result = search(path(2.0e-3, below=0.2e-3))
    lower = min(trial.split for trial in result.resolving)
    upper = max(trial.split for trial in result.resolving)
    assert lower - result.low.split <= offset.RESOLUTION_V
    assert result.high.split - upper <= offset.RESOLUTION_V


@pytest.mark.parametrize("below, above", [(0.1e-3, 0.45e-3), (0.45e-3, 0.1e-3)])
def test_lopsided_window_keeps_its_middle(below, above):
    result = search(path(1.0e-3, below=below, above=above))
    assert result.offset == pytest.approx(1.0e-3 + (above - below) / 2, abs=0.05e-3)
    assert result.window == pytest.approx(below + above, abs=offset.RESOLUTION_V)


@pytest.mark.parametrize("below, above, middle", [
    (1.3e-3, 0.1e-3, "\\+0.[34]"), (0.1e-3, 1.3e-3, "\\+1.[56]")])
def test_resolving_too_far_from_the_flip_fails(below, above, middle):
    # A 1.4 mV window fails on whichever side of the flip point it lies
    with pytest.raises(OffsetError, match=f"still resolving at .* mV, 0.[67]\\d+ mV from the "
                                          f"flip point at {middle}\\d+ mV"):
        search(path(1.0e-3, below=below, above=above))


def test_window_wider_than_the_limit_fails():
    with pytest.raises(OffsetError, match="still resolving"):
        search(path(0.0, below=0.6e-3))
    assert search(path(0.0, below=0.4e-3)).window == pytest.approx(0.8e-3, abs=0.1e-3)


@pytest.mark.parametrize("wrong, message", [(1, "read 1 at .* below a read still resolving"),
                                            (0, "read 0 at .* above a read still resolving")])
def test_decision_against_the_window_fails(wrong, message):
    # Once a read has resolved, the stand-in reads 1 below it, or 0 above it
    resolved = []

    def decide(level):
        trial = path(1.0e-3, below=0.3e-3)(level)
        if trial.bit is None:
            resolved.append(trial.split)
        elif resolved and (trial.split < resolved[0]) == (wrong == 1):
            return Trial(level, wrong, trial.split)
        return trial
    with pytest.raises(OffsetError, match=message):
        search(decide)


# A second run of the bracket's ends

class Repeating:
    """A path that flips cleanly at +1 mV, whose reads of the bracket's ends
    give other bits or splits the second time."""

    def __init__(self, bits=None, shift=0.0):
        self.bits, self.shift = bits, shift
        self.seen = {}

    def decide(self, level):
        trial = path(1.0e-3)(level)
        count = self.seen[level] = self.seen.get(level, 0) + 1
        if count == 1:
            return trial
        bit = self.bits[trial.bit] if self.bits else trial.bit
        return Trial(level, bit, trial.split + self.shift)


@pytest.mark.parametrize("bits", [{0: 0, 1: 1}, {0: 1, 1: 1}, {0: 0, 1: 0},
                                  {0: None, 1: 1}, {0: 0, 1: None}])
def test_changed_decision_fails(bits):
    stub = Repeating(bits)
    if bits == {0: 0, 1: 1}:
        assert search(stub.decide).offset == pytest.approx(1.0e-3, abs=0.05e-3)
    else:
        with pytest.raises(OffsetError, match="changed on a second run"):
            search(stub.decide)


def test_changed_split_fails():
    with pytest.raises(OffsetError, match="split at SAE changed on a second run"):
        search(Repeating(shift=0.05e-3).decide)
    assert search(Repeating(shift=0.005e-3).decide).offset == pytest.approx(1.0e-3, abs=0.05e-3)


# Lines at the strobe

def test_share_kept_and_drop():
    result = search(path(1.0e-3))
    # The stand-in keeps half the split at the strobe and drops 200 mV
    assert result.kept == pytest.approx(0.5)
    assert result.drop == pytest.approx(0.2)


def test_lines_read_at_sae_and_strobe():
    # SAE crosses 0.9 V at 1.0 ns and the strobe at 1.2 ns. SL stays at 1.8 V
    # while SLB falls 10 mV/ns, and both then drop 0.5 V/ns from 1.0 ns
    time = np.linspace(0.0, 3e-9, 3001)
    sae = np.clip((time - 0.95e-9) / 0.1e-9, 0, 1) * 1.8
    strobe = np.clip((time - 1.15e-9) / 0.1e-9, 0, 1) * 1.8
    common = 0.5e9 * np.clip(time - 1.0e-9, 0, None)
    sl = 1.8 - common
    slb = 1.8 - 1e7 * time - common
    waves = {"sl": sl, "slb": slb, "sae": sae, "strobe": strobe}
    split, strobe_split, drop = offset.lines_at(time, waves, 1.8)
    assert split == pytest.approx(10e-3, abs=1e-6)
    assert strobe_split == pytest.approx(12e-3, abs=1e-6)
    assert drop == pytest.approx(0.5e9 * 0.2e-9 + 1e-3, abs=1e-6)

    # Swapped lines swap the sign and keep the drop
    swapped = offset.lines_at(time, {**waves, "sl": slb, "slb": sl}, 1.8)
    assert swapped == pytest.approx((-split, -strobe_split, drop))


def ramps(sae_at=1.0e-9, strobe_at=1.2e-9):
    time = np.linspace(0.0, 3e-9, 301)
    return time, {"sl": np.full(301, 1.8), "slb": np.full(301, 1.79),
                  "sae": np.clip((time - sae_at) / 0.1e-9 + 0.5, 0, 1) * 1.8,
                  "strobe": np.clip((time - strobe_at) / 0.1e-9 + 0.5, 0, 1) * 1.8}


@pytest.mark.parametrize("change, message", [
    ({"sae": None}, "no wave of SAE"),
    ({"slb": np.full(300, 1.79)}, "SLB holds 300 points against 301"),
    ({"sl": np.full(301, np.nan)}, "SL holds a value that is not finite"),
    ({"strobe": np.zeros(301)}, "the latch strobe has 0 rise crossings"),
])
def test_missing_or_garbled_lines_fail(change, message):
    time, waves = ramps()
    waves.update(change)
    waves = {net: wave for net, wave in waves.items() if wave is not None}
    with pytest.raises(OffsetError, match=message):
        offset.lines_at(time, waves, 1.8)


def test_strobe_before_sae_or_after_the_decision_fails():
    time, waves = ramps(sae_at=1.2e-9, strobe_at=1.0e-9)
    with pytest.raises(OffsetError, match="strobe has 0 rise crossings of 0.9 after 1.200 ns"):
        offset.lines_at(time, waves, 1.8)
    time, waves = ramps()
    with pytest.raises(OffsetError, match="before 1.100 ns"):
        offset.lines_at(time, waves, 1.8, decide_by=1.1e-9)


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


@pytest.mark.parametrize("levels, low, high, bit", [(READ_ONE, "ln", "lp", 1),
                                                    (READ_ZERO, "lp", "ln", 0)])
def test_high_side_still_recovering_gives_the_bit(levels, low, high, bit):
    # One side at the low rail with its buffer switched, and the other side
    # still coming back from the evaluation dip, as at ss_cold
    assert offset.classify({**levels, high: 1.31}, {**levels, high: 0.9, low: 0.4}) == bit
    # Below half VDD the high side is still resolving
    assert offset.classify({**levels, high: 0.85}, levels) is None


@pytest.mark.parametrize("levels, low_buffer", [(READ_ONE, "sob"), (READ_ZERO, "so")])
def test_buffers_not_yet_switched_give_no_decision(levels, low_buffer):
    # The low side has just reached its rail and its buffer is on its way
    now = {**levels, low_buffer: 1.2}
    before = {**levels, "lp": 0.9, "ln": 0.9, "so": VDD, "sob": VDD}
    assert offset.classify(now, before) is None


def test_buffers_lagging_a_fresh_decision_give_no_decision():
    now = {**READ_ONE, "sob": 1.2}
    before = {**READ_ONE, "lp": 1.2, "ln": 0.9, "so": VDD, "sob": VDD}
    assert offset.classify(now, before) is None


@pytest.mark.parametrize("sob_before", [1.2, 1.1])
def test_buffer_not_approaching_a_fresh_decision_fails(sob_before):
    now = {**READ_ONE, "sob": 1.2}
    before = {**READ_ONE, "lp": 1.2, "ln": 0.9, "so": VDD, "sob": sob_before}
    with pytest.raises(OffsetError, match=f"SOB at 1.200 V while LN has reached 0.000 V "
                                          f"and SOB moved away from it from {sob_before:.3f} V"):
        offset.classify(now, before)


def test_output_dragged_as_its_latch_settles_fails():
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
    with pytest.raises(OffsetError, match="no level of SOB"):
        offset.classify({**READ_ONE, "sob": 1.2}, {"lp": 1.2, "ln": 0.9, "so": VDD})


# DOUT at the decision and after the reset

def test_dout_in_agreement_gives_the_bit():
    assert read(READ_ONE, dout=0.91, reset=after_reset(VDD)) == 1
    assert read(READ_ZERO, dout=0.89, reset=after_reset(0.0)) == 0


@pytest.mark.parametrize("levels, dout", [(READ_ONE, 0.89), (READ_ZERO, 0.91)])
def test_dout_disagreeing_fails(levels, dout):
    # DOUT has stood still since LAG before the decision
    reset = after_reset(levels["dout"])
    with pytest.raises(OffsetError, match="DOUT at .* disagrees .* not moving towards it"):
        read(levels, reset=reset, dout=dout)


@pytest.mark.parametrize("levels, dout, earlier", [(READ_ONE, 0.577, 0.0), (READ_ZERO, 1.2, 1.8)])
def test_dout_on_its_way_is_checked_at_the_end(levels, dout, earlier):
    # A late decision leaves DOUT moving towards the bit, which the end of the cycle holds
    before = {**levels, "dout": earlier}
    bit = int(levels["dout"] > 1)
    assert read(levels, reset=after_reset(levels["dout"]), before=before, dout=dout) == bit
    with pytest.raises(OffsetError, match=f"DOUT lost the decided {bit}"):
        read(levels, reset=after_reset(dout), before=before, dout=dout)


@pytest.mark.parametrize("levels, dout, earlier", [(READ_ONE, 0.577, 0.8), (READ_ZERO, 1.2, 1.0)])
def test_dout_moving_away_fails(levels, dout, earlier):
    before = {**levels, "dout": earlier}
    with pytest.raises(OffsetError, match="not moving towards it"):
        read(levels, reset=after_reset(levels["dout"]), before=before, dout=dout)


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


# Reads through a stand-in session

def drawn(command):
    """Amplitude that an alter command sets on a split source."""
    values = re.search(r"= \[(.*)\]", command).group(1).split()
    return float(values[1])


class FakeSession:
    """Waveforms of a path whose split at SAE is GAIN times the level asked
    plus SHIFT, read 1 above the flip point at and 0 below it, still
    resolving within band of it. The strobe keeps half the split and the
    lines drop 250 mV."""

    def __init__(self, at=0.0, band=0.0, decision=None, reset=None):
        self.at, self.band = at, band
        self.decision, self.reset = decision, reset
        self.commands = []
        self.amplitudes = {"sl": 0.0, "slb": 0.0}

    def load(self, deck):
        self.deck = deck

    def command(self, text):
        self.commands.append(text)
        match = re.match(r"alter @idraw_(slb|sl)\[pulse\]", text)
        if match:
            self.amplitudes[match.group(1)] = drawn(text)
        return []

    def split(self):
        charge = ((self.amplitudes["slb"] - self.amplitudes["sl"])
                  * (offset.DRAW_FLAT + offset.DRAW_EDGE))
        return GAIN * charge / offset.CHARGE_PER_VOLT + SHIFT

    def levels(self):
        split = self.split()
        decision = self.decision
        if decision is None:
            if abs(split - self.at) < self.band:
                decision = RESOLVING
            else:
                decision = READ_ONE if split > self.at else READ_ZERO
        return decision, self.reset or after_reset(decision["dout"])

    def vector(self, name):
        decision, reset = self.levels()
        sae, strobe = offset.SAE_RISE + 0.03e-9, offset.SAE_RISE + 0.2e-9
        times = np.array([0.0, sae - 1e-12, sae + 1e-12, strobe - 1e-12, strobe + 1e-12,
                          offset.DECIDE_BY - offset.LAG, offset.DECIDE_BY, offset.END])
        if name == "time":
            return times
        split = self.split()
        lines = {
            "sae": [0, 0, VDD, VDD, VDD, VDD, VDD, 0],
            "strobe": [0, 0, 0, 0, VDD, VDD, VDD, 0],
            "sl": [VDD] * 3 + [VDD - 0.25] * 5,
            "slb": [VDD, VDD - split, VDD - split] + [VDD - 0.25 - split / 2] * 5,
        }
        net = next((net for net, probe in {**offset.PROBES, **offset.LINE_PROBES}.items()
                    if probe == name), None)
        if net in lines:
            return np.array(lines[net], dtype=float)
        if net is None or net not in decision:
            raise SpiceError(f"no vector {name}")
        return np.array([VDD] * 5 + [decision[net], decision[net], reset[net]])


def test_positive_level_draws_from_the_slb_side():
    session = FakeSession()
    trial = Bench(session, "deck.sp").decide(5e-3)
    assert trial.bit == 1
    assert session.amplitudes["sl"] == 0.0
    # The charge drawn is the level times CHARGE_PER_VOLT
    charge = session.amplitudes["slb"] * (offset.DRAW_FLAT + offset.DRAW_EDGE)
    assert charge == pytest.approx(5e-3 * offset.CHARGE_PER_VOLT, rel=1e-5)
    assert trial.split == pytest.approx(GAIN * 5e-3 + SHIFT, rel=1e-5)
    assert f"tran 5p {offset.END * 1e9:.4f}n" in session.commands


def test_negative_level_draws_from_the_sl_side():
    session = FakeSession()
    trial = Bench(session, "deck.sp").decide(-2e-3)
    assert trial.bit == 0
    assert session.amplitudes["slb"] == 0.0
    assert session.amplitudes["sl"] * (offset.DRAW_FLAT + offset.DRAW_EDGE) == pytest.approx(
        2e-3 * offset.CHARGE_PER_VOLT, rel=1e-5)


def test_bench_reads_the_lines():
    trial = Bench(FakeSession(), "deck.sp").decide(10e-3)
    split = GAIN * 10e-3 + SHIFT
    assert trial.split == pytest.approx(split, rel=1e-4)
    assert trial.strobe_split == pytest.approx(split / 2, rel=1e-4)
    assert trial.drop == pytest.approx(0.25 - split / 4, rel=1e-4)


def test_bench_reads_the_decision_and_the_reset_at_their_instants():
    # Read at swapped instants, these levels would give a latch that never fired
    session = FakeSession(decision=READ_ONE, reset=after_reset(0.0))
    with pytest.raises(OffsetError, match="DOUT lost the decided 1 .* at -2.350 mV at SAE"):
        Bench(session, "deck.sp").decide(1e-3)


def test_missing_vector_fails():
    levels = {key: value for key, value in READ_ONE.items() if key != "lp"}
    with pytest.raises(SpiceError, match="xsa.lp"):
        Bench(FakeSession(decision=levels), "deck.sp").decide(1e-3)


def test_bench_search_records_a_metastable_window():
    # The stand-in resolves within 0.3 mV of a flip at +1.2 mV
    result = search(Bench(FakeSession(at=1.2e-3, band=0.3e-3), "deck.sp").decide)
    assert result.offset == pytest.approx(1.2e-3, abs=0.05e-3)
    assert result.window == pytest.approx(0.6e-3, abs=offset.RESOLUTION_V)


def test_bench_search_fails_a_wide_window():
    with pytest.raises(OffsetError, match="still resolving"):
        search(Bench(FakeSession(at=1.2e-3, band=0.8e-3), "deck.sp").decide)


def test_bench_search_fails_a_lost_bit():
    session = FakeSession(decision=READ_ONE, reset=after_reset(0.0))
    with pytest.raises(OffsetError, match="DOUT lost the decided 1"):
        search(Bench(session, "deck.sp").decide)


# Timing and deck text

def source_edges(text, name):
    """Midpoints of the edges of a PWL source in a deck, in seconds."""
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    times = [float(value[:-1]) * 1e-9 for value in re.findall(r"([0-9.]+n) ", line)]
    return [(first + second) / 2 for first, second in zip(times[::2], times[1::2])]


def column_edges():
    """Edges of PRE_B and SAE in a read of the column's stimulus."""
    _, changes = stimulus.pin_events([stimulus.Cycle("read", 0, 0)])
    return ([time for time, _ in changes["PRE_B"]], [time for time, _ in changes["SAE"]])


def deck_text(**changes):
    wires = {node: 1e-15 for node in offset.WIRED_LINES}
    return offset.deck("h.spice", "n.spice", "cells.spice", {**wires, **changes})


def test_deck_keeps_the_columns_timing():
    text = deck_text()
    pre_b, sae = source_edges(text, "Vsrc_pre_b"), source_edges(text, "Vsrc_sae")
    column_pre_b, column_sae = column_edges()
    # PRE_B rising to SAE rising, and SAE's width, as in a column read
    assert sae[0] - pre_b[0] == pytest.approx(column_sae[0] - column_pre_b[0])
    assert sae[1] - sae[0] == pytest.approx(column_sae[1] - column_sae[0])
    # The next precharge starts a column cycle after the last
    assert pre_b[1] - pre_b[0] == pytest.approx(column_pre_b[1] - column_pre_b[0])
    assert offset.DECIDE_BY == pytest.approx(sae[1] - offset.EDGE / 2)


def test_deck_uses_the_columns_drivers():
    text = deck_text()
    for pin, node in (("PRE_B", "pre_b"), ("SAE", "sae"), ("RSEL_B", "rsel_b0"),
                      ("RSEL_B", "rsel_b1"), ("WL", "wl")):
        assert f"Xdrv_{node} in_{node} 0 0 vdrv vdrv {node} {stimulus.DRIVERS[pin][0]}" in text
        assert f"Rsrc_{node} src_{node} in_{node} {stimulus.SOURCE_OHMS}" in text
    assert "Xdrv_pre_b in_pre_b 0 0 vdrv vdrv pre_b sky130_fd_sc_hd__inv_4" in text
    assert "Xdrv_sae in_sae 0 0 vdrv vdrv sae sky130_fd_sc_hd__inv_4" in text
    # Word lines low and column 0 selected
    assert "Vsrc_wl src_wl 0 {vdd}" in text
    assert "Vsrc_rsel_b0 src_rsel_b0 0 {vdd}" in text
    assert "Vsrc_rsel_b1 src_rsel_b1 0 0" in text


def test_split_is_drawn_between_pre_b_and_sae():
    # The draw starts after PRE_B rises and is over where SAE's source starts to rise
    assert offset.DRAW_START > offset.PRECHARGE_END + offset.EDGE / 2
    assert offset.DRAW_START + 2 * offset.DRAW_EDGE + offset.DRAW_FLAT == pytest.approx(
        offset.SAE_RISE - offset.EDGE / 2)
    assert offset.DRAW_FLAT > 0
    lines = deck_text().splitlines()
    assert f"Idraw_sl bl0 0 PULSE({offset.draw(0.0)})" in lines
    assert f"Idraw_slb blb0 0 PULSE({offset.draw(0.0)})" in lines


def test_nothing_holds_the_lines():
    # Only cells, wire, the draw sources and subcircuits touch the lines
    text = deck_text()
    held = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        if {"bl0", "blb0", "sl", "slb"} & set(fields[1:]) and fields[0][0] not in "XCI":
            held.append(line)
    assert held == []
    cells = [line for line in text.splitlines() if line.startswith("Xcell")]
    assert len(cells) == stimulus.ROWS
    assert all(line.endswith("bl0 blb0 wl vdd 0 bitcell") for line in cells)


def test_cells_hold_alternate_data():
    text = deck_text()
    assert ".ic v(xcell0.qb)={vdd} v(xcell0.q)=0" in text
    assert ".ic v(xcell1.q)={vdd} v(xcell1.qb)=0" in text
    assert ".ic v(dout)=0" in text


def test_deck_takes_the_wire_loads():
    text = deck_text(bl0=8.9e-15, sl=5e-15)
    assert "Cwire_bl0 bl0 0 8.9f" in text
    assert "Cwire_sl sl 0 5f" in text
    assert "Cwire_blb1 blb1 0 1f" in text


def test_deck_includes_sense_amp_after_the_netlist():
    wires = {node: 1e-15 for node in offset.WIRED_LINES}
    text = offset.deck("h.spice", "n.spice", "cells.spice", wires, sense_amp="amp.spice")
    lines = text.splitlines()
    assert lines[0] == "assaysense offset bench"
    assert lines.index(".include amp.spice") == lines.index(".include n.spice") + 1
    assert ".include amp.spice" not in deck_text()


# Wire loads of the column

def test_wire_loads_of_the_column():
    loads = offset.wire_loads((CASES / "column_wires.spice").read_text())
    assert loads == {"bl0": pytest.approx(8.9e-15), "blb0": pytest.approx(8.9e-15),
                     "bl1": pytest.approx(8.9e-15), "blb1": pytest.approx(8.9e-15),
                     "sl": pytest.approx(5.0e-15), "slb": pytest.approx(5.0e-15)}


def test_column_netlist_has_its_wire_loads():
    loads = offset.wire_loads(offset.COLUMN.read_text())
    assert set(loads) == set(offset.WIRED_LINES)


@pytest.mark.parametrize("old, new, message", [
    ("csl sl VSS 5.0f\n", "", "no wire load on SL"),
    ("cslb slb VSS 5.0f\n", "cslb slb VSS 5.0xf\n", "cslb slb VSS 5.0xf' is not in fF"),
    ("cbl1 bl1 VSS 8.9f\n", "cbl1 bl1 VSS 8.9f\ncbl9 bl1 VSS 1f\n", "two wire loads on BL1"),
    ("cblb0 blb0 VSS 8.9f\n", "cblb0 blb0 VSS 0f\n", "not positive"),
])
def test_missing_or_garbled_wire_load_fails(old, new, message):
    text = (CASES / "column_wires.spice").read_text()
    assert old in text
    with pytest.raises(OffsetError, match=message):
        offset.wire_loads(text.replace(old, new))


# sense_amp above a drawn sense_core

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


# Whole command, each in its own process since libngspice is loaded once

CELLS = "".join(f".subckt {cell} A\n.ends\n" for cell in ("bitcell", "precharge", "sr_latch"))


def signoff_environment(tmp_path, header, netlist):
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_DIR=str(tmp_path), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))


def run_command(tmp_path, header, netlist):
    return subprocess.run([sys.executable, "-m", "assaysense.offset"], cwd=ROOT,
                          env=signoff_environment(tmp_path, header, netlist),
                          capture_output=True, text=True)


def test_command_fails_without_sense_amp(tmp_path, monkeypatch, capsys):
    # The netlist holds only the drawn core, and xschem's sense_amp is missing
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + ".subckt sense_core A\n.ends\n")
    for name, value in signoff_environment(tmp_path, header, netlist).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(offset, "SENSE_AMP_SCHEMATIC", tmp_path / "absent.spice")
    assert offset.main([]) == 1
    captured = capsys.readouterr()
    assert "holds no sense_amp" in captured.err
    assert "vos_mv" not in captured.out
    assert not (tmp_path / "offset.sp").exists()


def test_missing_environment_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "assaysense.offset"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "vos_mv" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = run_command(tmp_path, header, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice does not exist" in result.stderr


@pytest.mark.parametrize("cell", ["bitcell", "precharge", "sr_latch"])
def test_netlist_without_a_cell_fails(tmp_path, cell):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace(f".subckt {cell} A\n", ".subckt other A\n"))
    result = run_command(tmp_path, header, netlist)
    assert result.returncode != 0
    assert f"holds no {cell} subcircuit" in result.stderr


def test_failing_simulation_fails(tmp_path):
    # A netlist whose sense amplifier uses a model that no kit holds
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        CELLS + ".subckt sense_amp SL SLB PRE_B SAE SO SOB VDD VSS\n"
        "XM1 SO SL VSS VSS nokit_nfet W=1 L=0.15\n"
        ".ends\n")
    result = run_command(tmp_path, header, netlist)
    assert result.returncode != 0
    assert result.stderr.startswith("offset:")
    assert "vos_mv" not in result.stdout
