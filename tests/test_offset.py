"""Offset bisection tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from assaysense import offset
from assaysense.offset import Bench, OffsetError, bisect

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


# Decision read from a stand-in session

class FakeSession:
    def __init__(self, so, sob, dout, vdd=1.8):
        self.values = {"v(so)": so, "v(sob)": sob, "v(dout)": dout, "v(vdd)": vdd}
        self.commands = []

    def load(self, deck):
        self.deck = deck

    def command(self, text):
        self.commands.append(text)
        return []

    def vector(self, name):
        return [0.0, self.values[name]]


def test_positive_split_drops_slb():
    session = FakeSession(so=1.8, sob=0.0, dout=1.8)
    bit = Bench(session, "deck.sp").decide(5e-3)
    assert bit == 1
    assert "alter Vdrop_sl dc = 0.000000000" in session.commands
    assert "alter Vdrop_slb dc = 0.005000000" in session.commands


def test_negative_split_drops_sl():
    session = FakeSession(so=0.0, sob=1.8, dout=0.0)
    bit = Bench(session, "deck.sp").decide(-2e-3)
    assert bit == 0
    assert "alter Vdrop_sl dc = 0.002000000" in session.commands
    assert "alter Vdrop_slb dc = 0.000000000" in session.commands


def test_balanced_latch_gives_no_decision():
    assert Bench(FakeSession(so=1.7, sob=1.6, dout=0.0), "deck.sp").decide(1e-3) is None


def test_both_outputs_low_fails():
    with pytest.raises(OffsetError, match="both low"):
        Bench(FakeSession(so=0.1, sob=0.2, dout=0.0), "deck.sp").decide(1e-3)


def test_bisect_closes_on_balanced_latch():
    # Balanced within 1 uV of the flip point, as a latch with no mismatch is
    def decide(split):
        if abs(split - 2.5e-3) < 1e-6:
            return None
        return int(split > 2.5e-3)
    low, high = bisect(decide, -0.06, 0.065, 1e-4)
    assert low == high == pytest.approx(2.5e-3, abs=1e-6)


def test_bisect_refuses_balance_at_range_end():
    with pytest.raises(OffsetError, match="no decision at the bottom"):
        bisect(lambda split: None if split < 0 else 1, -0.06, 0.06, 1e-4)


def test_dout_disagreeing_fails():
    with pytest.raises(OffsetError, match="DOUT"):
        Bench(FakeSession(so=1.8, sob=0.0, dout=0.1), "deck.sp").decide(1e-3)


def test_changed_decision_on_rerun_fails():
    # A decision that drifts between runs, as a redrawn sample would
    class Drifting:
        runs = 0

        def decide(self, split):
            self.runs += 1
            return split > (1e-3 if self.runs < 14 else -1e-3)

    with pytest.raises(OffsetError, match="second run"):
        offset.measure(Drifting())


# Deck text

def test_deck_drives_pins_through_complement_sources():
    text = offset.deck("h.spice", "n.spice", "cells.spice", through_mux=False)
    assert text.splitlines()[0] == "assaysense offset bench"
    # SAE rises, so its source falls from vdd to 0 at the SAE edge
    sae = next(line for line in text.splitlines() if line.startswith("Vsrc_sae "))
    assert "PWL(0 {vdd} 1.5000n {vdd} 1.6000n 0)" in sae
    assert "Xdrv_sae in_sae 0 0 vdrv vdrv sae sky130_fd_sc_hd__inv_2" in text
    assert "Xload dout 0 0 vdrv vdrv dout_load sky130_fd_sc_hd__inv_4" in text
    assert "Xpre " not in text


def test_deck_with_mux_selects_column_zero():
    text = offset.deck("h.spice", "n.spice", "cells.spice", through_mux=True)
    assert "Xpre bl0 blb0 bl1 blb1 sl slb pre_b rsel_b0 rsel_b1 vdd precharge" in text
    # RSEL_B0 held low, so its source sits at vdd; RSEL_B1 held high
    assert "Vsrc_rsel_b0 src_rsel_b0 0 {vdd}" in text
    assert "Vsrc_rsel_b1 src_rsel_b1 0 0" in text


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
