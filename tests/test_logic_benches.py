"""The logic benches fail on a broken column_ctrl"""

import os
import subprocess
from pathlib import Path

import pytest

from assaysense import logic

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / logic.KIT_VERILOG

# Model parameters at tt, as a model run printed them
PLUSARGS = ["+vdd_v=1.8", "+i_cell_ua=144.824", "+t_cell_ns=0.0217207", "+c_bl_ff=16.5377",
            "+c_sl_ff=56.3376", "+c_sl_first_ff=47.9109",
            "+a_pre=5.15051", "+tau_pre_ns=0.0822881", "+v_pre_max_v=0.855537",
            "+t_strobe_ns=0.166072", "+t_latch0_ns=0.135417", "+tau_latch_ns=0.0106268",
            "+v_os_mv=2.0518", "+t_out_rise_ns=0.0676459", "+t_out_fall_ns=0.0653446",
            "+i_write_ua=268.654", "+v_trip_v=0.614694", "+t_flip_ns=0.0537922"]


def simulate(tmp_path, rtl, bench, *arguments):
    program = tmp_path / "bench.vvp"
    model = [logic.MODEL] if bench == logic.BENCH else []
    sources = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v", rtl, *model, bench]
    print(f"test_logic_benches: compile {bench.name} around {rtl.name}")
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", program,
                    *sources], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", program, *arguments], capture_output=True, text=True)
    logic.check_run(done.stdout + done.stderr, done.returncode, bench.name)
    return done.stdout


def broken(tmp_path, old, new):
    """Deliberate test bug: a copy of column_ctrl with one connection changed."""
    text = logic.RTL.read_text()
    assert old in text
    copy = tmp_path / "column_ctrl.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_reset_passes(tmp_path):
    text = simulate(tmp_path, logic.RTL, logic.RESET_BENCH)
    figures = logic.parse_figures(text, ["unknown_outputs", "reset_failures"])
    assert figures == {"unknown_outputs": 0, "reset_failures": 0}


def test_reset_catches_precharge_without_reset(tmp_path):
    rtl = broken(tmp_path, ".B(rst_n),      .Y(pre)", ".B(1'b1),       .Y(pre)")
    figures = logic.parse_figures(simulate(tmp_path, rtl, logic.RESET_BENCH),
                                  ["unknown_outputs", "reset_failures"])
    assert figures["unknown_outputs"] + figures["reset_failures"] > 0


def test_bench_passes(tmp_path):
    text = simulate(tmp_path, logic.RTL, logic.BENCH, "+function_only", *PLUSARGS)
    assert logic.parse_figures(text, ["failures"])["failures"] == 0


def test_bench_catches_sae_in_every_cycle(tmp_path):
    rtl = broken(tmp_path, ".C(read_hold)", ".C(1'b1)")
    text = simulate(tmp_path, rtl, logic.BENCH, "+function_only", *PLUSARGS)
    assert logic.parse_figures(text, ["failures"])["failures"] > 0
    assert "SAE rose in a write cycle" in text


def test_bench_catches_a_lost_write(tmp_path):
    rtl = broken(tmp_path, ".B(write_hold), .Y(we_b)", ".B(1'b0),       .Y(we_b)")
    text = simulate(tmp_path, rtl, logic.BENCH, "+function_only", *PLUSARGS)
    assert logic.parse_figures(text, ["failures"])["failures"] > 0
