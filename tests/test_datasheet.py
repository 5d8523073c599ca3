"""Datasheet figures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402
from assaysense import stimulus  # noqa: E402

KIT = {"avt_lvt": 5.456e-3, "ar_body": 2.06e-2, "ar_head": 6.3e-2, "rsh_body": 325.0}
EXTRACTED = "* The cells of bench offset\n* sense_core, extracted by Magic\n.subckt sense_core A B\n.ends\n"
SCHEMATIC = "* The cells of bench offset\n* sense_core\n.subckt sense_core A B\n.ends\n"


def test_resistor_sigma_of_body_alone():
    # With no head mismatch the relative sigma is the body's, diluted by the head
    kit = dict(KIT, ar_head=0.0)
    weff, leff = 1.409, 18.047
    body = 325.0 * leff / weff
    head = 345.8312 / (weff + 0.1558)
    expected = 0.0206 / math.sqrt(weff * leff) * body / (body + head)
    assert datasheet.resistor_sigma(kit, 1.41, 17.8) == pytest.approx(expected, rel=1e-6)


def test_resistor_sigma_falls_with_area():
    assert datasheet.resistor_sigma(KIT, 1.41, 35.6) < datasheet.resistor_sigma(KIT, 1.41, 17.8)


# Offset budget

def test_budget_divides_latch_by_gain_from_split_at_sae():
    terms = datasheet.budget(KIT, vov_mv=100.0, aeff=4.0, kept=0.5, measured_mv=3.5)
    # 5.456 mV um over sqrt(24 x 0.3 um2), times sqrt(2) for the pair
    assert terms["dvt_mv"] == pytest.approx(5.456 / math.sqrt(7.2) * math.sqrt(2), rel=1e-6)
    # 10 mV over 4 x 0.5, not over 4 alone
    assert terms["gain"] == pytest.approx(2.0)
    assert terms["latch_budget_mv"] == pytest.approx(5.0)
    assert terms["r_term_mv"] == pytest.approx(50.0 * terms["dr_over_r_pct"] / 100, rel=1e-6)
    left = math.sqrt(3.5 ** 2 - terms["dvt_mv"] ** 2 - terms["r_term_mv"] ** 2)
    assert terms["latch_left_mv"] == pytest.approx(left, rel=1e-6)
    assert terms["latch_sigma_left_mv"] == pytest.approx(2.0 * left, rel=1e-6)
    total = math.sqrt(terms["dvt_mv"] ** 2 + terms["r_term_mv"] ** 2 + 25.0)
    assert terms["budget_total_mv"] == pytest.approx(total, rel=1e-6)


def test_budget_leaves_nothing_below_pair_term():
    terms = datasheet.budget(KIT, vov_mv=100.0, aeff=4.0, kept=0.5, measured_mv=2.0)
    assert math.isnan(terms["latch_left_mv"])


def write_sense_log(path, **values):
    figures = {"aeff_first": 4.0, "aeff_read0": 5.0, "aeff_read1": 5.2,
               "split_kept_first": 0.5, "split_kept": 0.4}
    figures.update(values)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()
                            if value is not None))
    return path


def test_strobe_gain_takes_first_read(tmp_path):
    gain = datasheet.strobe_gain(write_sense_log(tmp_path / "run.log"))
    assert gain == {"aeff": 4.0, "kept": 0.5}


@pytest.mark.parametrize("values", [{"split_kept_first": None}, {"aeff_first": None},
                                    {"split_kept_first": 1.3}, {"split_kept_first": 0.0},
                                    {"aeff_first": -4.0}])
def test_strobe_gain_refuses_missing_or_unreal(tmp_path, values):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.strobe_gain(write_sense_log(tmp_path / "run.log", **values))


# Offset run

def write_offset_run(folder, offsets, recorded=None, count=None, cells=(), drop=None):
    for number, offset in enumerate(offsets, start=1):
        sample = folder / f"spec/offset/tt_sample_{number}"
        sample.mkdir(parents=True)
        figures = {"vos_mv": offset, "metastable_window_mv": 0.1 * (number == 2),
                   "cm_drop_mv": 240.0 + number, "split_kept": 0.5 + 0.01 * number}
        figures.pop(drop, None)
        sample.joinpath("command.log").write_text(
            "offset: flips between -1 and 1 mV at SAE\n"
            + "".join(f"{name} = {value:.3f}\n" for name, value in figures.items()))
        text = cells[number - 1] if number <= len(cells) else EXTRACTED
        sample.joinpath("cells.spice").write_text(text)
    nominal = folder / "spec/offset/tt"
    nominal.mkdir(parents=True)
    nominal.joinpath("command.log").write_text("vos_mv = -0.240\nmetastable_window_mv = 0\n")
    nominal.joinpath("cells.spice").write_text(EXTRACTED)
    sigma = float(np.std(offsets, ddof=1)) if recorded is None else recorded
    count = len(offsets) if count is None else count
    folder.joinpath("spec/values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'offset_sigma,"tt, sigma of {count} samples",{sigma!r},mV,schematic\n'
        f'offset_sigma_stretch,"tt, sigma of {count} samples",{sigma!r},mV,schematic\n')
    return folder


def test_offset_run_known_answer(tmp_path):
    samples, corner, source = datasheet.offset_run(write_offset_run(tmp_path, [-1.0, 2.0, 5.0]))
    assert np.std(samples["vos_mv"], ddof=1) == pytest.approx(3.0)
    assert np.mean(samples["vos_mv"]) == pytest.approx(2.0)
    assert list(samples["cm_drop_mv"]) == [241.0, 242.0, 243.0]
    assert list(samples["metastable_window_mv"]) == [0.0, 0.1, 0.0]
    assert (corner, source) == ("tt", "extracted core")


def test_nominal_flip_apart_from_samples(tmp_path):
    run = write_offset_run(tmp_path, [-1.0, 2.0, 5.0])
    assert datasheet.nominal_flip(run, "tt") == (-0.24, "extracted core")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.nominal_flip(run, "ss_cold")


def test_offset_run_of_schematic(tmp_path):
    run = write_offset_run(tmp_path, [-1.0, 2.0, 5.0], cells=[SCHEMATIC] * 3)
    assert datasheet.offset_run(run)[2] == "schematic"


@pytest.mark.parametrize("fault", [
    {"count": 4},
    # signoff's sigma with n, not n - 1, in the denominator
    {"recorded": float(np.std([-1.0, 2.0, 5.0]))},
    {"drop": "cm_drop_mv"},
    {"drop": "split_kept"},
    {"cells": [EXTRACTED, SCHEMATIC]},
    {"cells": ["* no core here\n"]},
])
def test_offset_run_refuses_what_does_not_match(tmp_path, fault):
    run = write_offset_run(tmp_path, [-1.0, 2.0, 5.0], **fault)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_run(run)


def test_offset_run_needs_values(tmp_path):
    run = write_offset_run(tmp_path, [-1.0, 2.0, 5.0])
    run.joinpath("spec/values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_run(run)


def test_offset_run_needs_samples(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no offset samples"):
        datasheet.offset_run(tmp_path)


def test_core_source_needs_one_core(tmp_path):
    tmp_path.joinpath("cells.spice").write_text(EXTRACTED + SCHEMATIC)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.core_source(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.core_source(tmp_path / "absent")


# Logs

def test_figures_takes_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos_mv = 1.5\nnoise\nvos_mv = -2.25\n")
    assert datasheet.figure(log, "vos_mv") == -2.25


@pytest.mark.parametrize("text", ["", "vos_mv = \n", "nothing here\n"])
def test_figures_refuse_garbled_log(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure(log, "vos_mv")


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.figures(tmp_path / "absent.log")


# Model

def test_model_parameters_need_new_ones(tmp_path):
    from assaysense import model

    log = tmp_path / "command.log"
    log.write_text("".join(f"{name} = 1.5\n" for name in model.PARAMETERS))
    parameters = datasheet.model_parameters(log)
    assert "t_cell_ns" in parameters and "c_sl_first_ff" in parameters
    for name in ("t_cell_ns", "c_sl_first_ff"):
        log.write_text("".join(f"{other} = 1.5\n" for other in model.PARAMETERS if other != name))
        with pytest.raises(datasheet.DatasheetError, match=name):
            datasheet.model_parameters(log)


def test_model_arguments_take_offset_as_negative_flip_point():
    arguments = datasheet.model_arguments({"a_pre": 4.5, "v_os_mv": 9.0}, flip_mv=2.5)
    assert arguments == ["+a_pre=4.5", "+v_os_mv=-2.5"]


def test_read_events_follow_column_timing():
    timing = stimulus.Timing()
    edges = datasheet.read_events(0.1)
    assert edges == sorted(edges, key=lambda edge: (edge[0], edge[1]))
    index = {pin: number for number, pin in enumerate(stimulus.CONTROLS)}

    def times(pin, level):
        return [instant for instant, number, value in edges
                if number == index[pin] and value == level and instant > 0]

    # Two reads, one a cycle, after a cycle of precharge
    word_line = (timing.precharge + timing.pre_to_wl) * 1e9
    rises = [cycle * 10.0 + word_line for cycle in (1, 2)]
    assert times("WL5", 1) == pytest.approx(rises)
    assert times("SAE", 1) == pytest.approx([rise + 0.1 for rise in rises])
    assert times("SAE", 0) == pytest.approx([rise + 0.1 + timing.sae_width * 1e9 for rise in rises])
    assert times("WL5", 0) == pytest.approx([rise + 0.1 + timing.wl_after_sae * 1e9
                                             for rise in rises])
    assert times("RSEL_B0", 0) == pytest.approx([10.0])
    assert times("RSEL_B1", 0) == pytest.approx([20.0])
    start = {number: value for instant, number, value in edges if instant == 0}
    assert start[index["PRE_B"]] == 0 and start[index["WL5"]] == 0 and start[index["SAE"]] == 0
    assert len(start) == len(stimulus.CONTROLS)


class Window:
    """Reads come out right while the flip point lies inside (low, high)."""

    def __init__(self, low, high):
        self.low, self.high = low, high
        self.asked = []

    def reads_right(self, parameters, t_ws, flip_mv):
        self.asked.append(flip_mv)
        return self.low < flip_mv < self.high


@pytest.mark.parametrize("low, high, expected", [(-10.0, 30.0, 3.0), (-30.0, 10.0, 2.0)])
def test_offset_margin_takes_nearer_side(low, high, expected):
    # Mean 2 mV and sigma 4 mV: 12 mV to -10 mV is 3 sigma, 8 mV to 10 mV is 2 sigma
    margin = datasheet.offset_margin(Window(low, high), {}, 0.2, 2.0, 4.0, most=100.0)
    assert margin == pytest.approx(expected, abs=0.03)


def test_offset_margin_without_any_margin():
    assert datasheet.offset_margin(Window(5.0, 30.0), {}, 0.2, 2.0, 4.0) == 0.0


def write_model_log(path, access=1.0, split=2.0, small=3.0):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = ""
    for name, value in (("access_error_pct", access), ("split_error_pct", split),
                        ("small_split_error_pct", small)):
        if value is not None:
            text += f"{name} = {value}\n"
    path.write_text(text)
    return path


def test_model_errors_need_all_three(tmp_path):
    log = write_model_log(tmp_path / "command.log")
    assert datasheet.model_errors(log) == {"access_error_pct": 1.0, "split_error_pct": 2.0,
                                          "small_split_error_pct": 3.0}
    with pytest.raises(datasheet.DatasheetError, match="small_split_error_pct"):
        datasheet.model_errors(write_model_log(tmp_path / "command.log", small=None))


@pytest.mark.parametrize("first, second", [(1.5, 6.2), (6.2, 1.5)])
def test_worst_errors_in_both_orders(first, second):
    errors = {"a": {"access_error_pct": first, "split_error_pct": 1.0, "small_split_error_pct": 0.5},
              "b": {"access_error_pct": second, "split_error_pct": 0.9, "small_split_error_pct": 0.7}}
    worst = datasheet.worst_errors(errors)
    assert worst["access_error_pct"] == (6.2, "a" if first > second else "b")
    assert worst["split_error_pct"] == (1.0, "a")
    assert worst["small_split_error_pct"] == (0.7, "b")


def test_sweep_logs_read_points(tmp_path):
    for name in ("ss_cold_temp_105.0_vdd_1.62", "ss_cold_temp_-40.0_vdd_1.98"):
        write_model_log(tmp_path / f"spec/model/{name}/command.log")
    logs = datasheet.sweep_logs(tmp_path)
    assert sorted(logs) == [(-40.0, 1.98), (105.0, 1.62)]
    write_model_log(tmp_path / "spec/model/ss_cold/command.log")
    with pytest.raises(datasheet.DatasheetError, match="no temperature"):
        datasheet.sweep_logs(tmp_path)


def test_sweep_logs_need_runs(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no model runs"):
        datasheet.sweep_logs(tmp_path)


# Energy

PINS = {"pre_b": 0.06, "sae": 0.05, "rsel_b": 0.04, "wl": 0.02, "wsel": 0.003, "we": 0.0,
        "din": 0.0}


def write_energy_log(path, supply=(0.70, 0.75), pins=(0.17, 0.173), preamp=(0.22, 0.23),
                     **override):
    worse = int(supply[1] + pins[1] > supply[0] + pins[0])
    figures = {}
    for bit in (0, 1):
        figures[f"e_supply_read{bit}_pj"] = supply[bit]
        figures[f"e_pins_read{bit}_pj"] = pins[bit]
        figures[f"e_read{bit}_pj"] = supply[bit] + pins[bit]
        figures[f"e_preamp_bias_read{bit}_pj"] = preamp[bit]
    figures["e_read_pj"] = supply[worse] + pins[worse]
    figures["e_pins_pj"] = pins[worse]
    scale = pins[worse] / sum(PINS.values())
    figures.update({f"e_pin_{group}_pj": value * scale for group, value in PINS.items()})
    figures["e_preamp_bias_pj"] = max(preamp)
    figures.update(override)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()
                            if value is not None))
    return path


def test_energy_split_known_answer(tmp_path):
    split = datasheet.energy_split(write_energy_log(tmp_path / "post.log"))
    assert split["read"] == 1
    assert split["total"] == pytest.approx(0.923)
    assert split["pins"] == pytest.approx(0.173)
    assert split["preamp_bias"] == pytest.approx(0.23)
    assert split["supply_rest"] == pytest.approx(0.52)
    assert split["pre_b"] == pytest.approx(0.06)


@pytest.mark.parametrize("supply, read", [((0.70, 0.75), 1), ((0.75, 0.70), 0)])
def test_energy_split_takes_worse_read(tmp_path, supply, read):
    log = write_energy_log(tmp_path / "post.log", supply=supply, pins=(0.17, 0.17),
                           preamp=(0.2, 0.3))
    split = datasheet.energy_split(log)
    assert split["read"] == read
    assert split["total"] == pytest.approx(0.92)
    assert split["preamp_bias"] == pytest.approx((0.2, 0.3)[read])


@pytest.mark.parametrize("override", [
    {"e_pin_sae_pj": 0.1},
    {"e_pins_pj": 0.17},
    {"e_read_pj": 0.95},
    {"e_read1_pj": 0.9},
    {"e_pin_wl_pj": None},
    {"e_preamp_bias_read1_pj": None},
    {"e_preamp_bias_read1_pj": 0.8},
])
def test_energy_split_refuses_parts_that_do_not_add_up(tmp_path, override):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.energy_split(write_energy_log(tmp_path / "post.log", **override))


# Rows

def test_rows_table_takes_worst_per_corner(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "delay"\nfigure = "sense.t_ns"\nmax = 0.8\nunit = "ns"\n'
                      'about = "Delay"\n\n[[spec]]\nname = "margin"\nfigure = "bitcell.m"\n'
                      'min = 100.0\nunit = "mV"\nabout = "Margin"\n')
    monkeypatch.setattr(datasheet, "SPEC_FILES", (str(limits),))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "delay,tt,0.4,ns,schematic\ndelay,ss_cold,0.6,ns,schematic\n"
                      "delay,ss_cold,0.5,ns,schematic\n"
                      'margin,"fs_cold, 3sigma of 50 samples",187,mV,schematic\n'
                      'margin,"fs_cold, 3sigma of 50 samples",400,mV,schematic\n')
    text = datasheet.rows_table(values, "a test run").replace("(", "").split("\n")
    assert "     - 0.6" in text and "     - 0.5" not in text
    assert "     - 187" in text and "     - 400" not in text


@pytest.mark.parametrize("first, second, worst", [(-0.3, 0.9, "0.9"), (0.9, -0.3, "0.9"),
                                                  (-0.95, 0.5, "-0.95"), (0.5, -0.95, "-0.95")])
def test_rows_table_two_sided_row(tmp_path, monkeypatch, first, second, worst):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "flip"\nfigure = "offset.vos_mv"\nmin = -1.0\nmax = 1.0\n'
                      'unit = "mV"\nabout = "Flip point"\n')
    monkeypatch.setattr(datasheet, "SPEC_FILES", (str(limits),))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      f"flip,tt,{first},mV,layout\nflip,tt,{second},mV,layout\n")
    text = datasheet.rows_table(values, "a test run").split("\n")
    assert "     - -1 to 1 mV" in text
    assert f"     - {worst}" in text


def test_rows_table_needs_every_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ndelay,tt,0.4,ns,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no value of row"):
        datasheet.rows_table(values, "a test run")
