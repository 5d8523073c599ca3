"""Logic bench output parsing"""

import subprocess

import pytest

from assaysense import logic

BENCH = """bench: checkerboard
reads = 150
writes = 146
checks = 348
failures = 0
/work/main/tb/column_ctrl_tb.sv:311: $finish called at 3494500 (1ps)
"""

RESET = """reset: annotating build/logic/column_ctrl_ss_n40C_1v60.sdf
checks = 13
reset_failures = 0
unknown_outputs = 2
column_ctrl_reset_tb.sv:111: $finish called at 67000 (1ps)
"""


def test_known_answers():
    assert logic.parse_figures(BENCH, ["failures"]) == {"failures": 0}
    assert logic.parse_figures(RESET, ["unknown_outputs", "reset_failures"]) == {
        "unknown_outputs": 2, "reset_failures": 0}
    logic.check_run(BENCH, 0, "bench")


@pytest.mark.parametrize("text", [
    BENCH.replace("failures = 0", "failures ="),
    BENCH.replace("failures = 0\n", ""),
    BENCH.replace("failures = 0", "failures = 0\nfailures = 1"),
    BENCH.replace("failures = 0", "failures = many"),
])
def test_missing_figure_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_figures(text, ["failures"])


@pytest.mark.parametrize("text, code", [
    (BENCH, 1),
    (BENCH.replace("$finish called", "stopped"), 0),
    ("SDF ERROR: x.sdf:152: Submodule u_wl in port path not found!\n" + BENCH, 0),
    ("VPI error: Could not insert intermodpath!\n" + BENCH, 0),
])
def test_bad_run_fails(text, code):
    with pytest.raises(logic.LogicError):
        logic.check_run(text, code, "bench")


def test_plusargs(tmp_path):
    good = tmp_path / "good.plusargs"
    good.write_text("+vdd_v=1.8\n+i_cell_ua=144.8\n")
    assert logic.read_plusargs(good) == ["+vdd_v=1.8", "+i_cell_ua=144.8"]
    bad = tmp_path / "bad.plusargs"
    bad.write_text("vdd_v 1.8\n")
    with pytest.raises(logic.LogicError):
        logic.read_plusargs(bad)
    empty = tmp_path / "empty.plusargs"
    empty.write_text("")
    with pytest.raises(logic.LogicError):
        logic.read_plusargs(empty)


def test_steps_have_no_wall_clock_limit(tmp_path, monkeypatch):
    # A step runs to its end however loaded the machine is; signoff's limit on
    # the whole bench is the one bound
    options = {}

    def fake_run(command, **given):
        options.update(given)
        return subprocess.CompletedProcess(command, 0, "done\n", "")

    monkeypatch.setattr(logic.subprocess, "run", fake_run)
    text, code = logic.run(["vvp", "-n", "bench.vvp"], tmp_path / "step.log", "step")
    assert (text, code) == ("done\n", 0)
    assert "timeout" not in options
    assert (tmp_path / "step.log").read_text() == "done\n"
