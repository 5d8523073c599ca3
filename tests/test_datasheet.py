"""Datasheet figures"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402

KIT = {"avt_lvt": 5.456e-3, "ar_body": 2.06e-2, "ar_head": 6.3e-2, "rsh_body": 325.0}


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


def test_budget_terms():
    terms = datasheet.budget(KIT, vov_mv=100.0, aeff=4.0, measured_mv=3.5)
    # 5.456 mV um over sqrt(24 x 0.3 um2), times sqrt(2) for the pair
    assert terms["dvt_mv"] == pytest.approx(5.456 / math.sqrt(7.2) * math.sqrt(2), rel=1e-6)
    assert terms["latch_budget_mv"] == pytest.approx(2.5)
    assert terms["r_term_mv"] == pytest.approx(50.0 * terms["dr_over_r_pct"] / 100, rel=1e-6)
    left = math.sqrt(3.5 ** 2 - terms["dvt_mv"] ** 2 - terms["r_term_mv"] ** 2)
    assert terms["latch_left_mv"] == pytest.approx(left, rel=1e-6)
    assert terms["latch_sigma_left_mv"] == pytest.approx(4.0 * left, rel=1e-6)


def test_budget_leaves_nothing_below_pair_term():
    terms = datasheet.budget(KIT, vov_mv=100.0, aeff=4.0, measured_mv=2.0)
    assert math.isnan(terms["latch_left_mv"])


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


def test_offset_samples_need_a_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no offset samples"):
        datasheet.offset_samples(tmp_path)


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


def test_rows_table_needs_every_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ndelay,tt,0.4,ns,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no value of row"):
        datasheet.rows_table(values, "a test run")
