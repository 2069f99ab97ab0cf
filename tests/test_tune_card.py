"""Tests of the fine tune's two-card bench"""
import pytest

from bakline import measure, tune_card

NETLIST = """* cells
.subckt other a b
R1 a b 1k
.ends other
.subckt bakline_tune vdd vss xp xn vtune en
XCP0 xp chan_p0 cap_cmim w=14.2u l=14.2u
XVP0 chan_p0 vtune chan_p0 vss sg13_lv_nmos w=30u l=0.3u ng=6
XVN0 chan_n0 vtune chan_n0 vss sg13_lv_nmos w=30u l=0.3u ng=6
XAP0 chan_p0 gate0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
.ends bakline_tune
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


# Copy the tune onto the RF card

def test_rf_copy_marks_only_the_varactors(tmp_path):
    copy = tune_card.rf_copy(write(tmp_path, NETLIST))
    print(copy)
    assert ".subckt bakline_tune_rf vdd vss xp xn vtune en" in copy
    assert ".ends bakline_tune_rf" in copy
    assert copy.count("rfmode=1") == 2
    assert "XAP0 chan_p0 gate0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1\n" in copy
    assert "other" not in copy


def test_rf_copy_without_the_cell_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no subcircuit"):
        tune_card.rf_copy(write(tmp_path, NETLIST.replace("bakline_tune", "bakline_bank")))


def test_rf_copy_without_varactors_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no varactor"):
        tune_card.rf_copy(write(tmp_path, NETLIST.replace("XVP0", "XQP0").replace("XVN0", "XQN0")))


# Read the operating points from the log

def test_converged_levels_are_read_in_order(tmp_path):
    log = tmp_path / "tune_card.log"
    log.write_text("level 0 done\nWarning: source stepping failed\nlevel 1 done\nlevel 2 done\n")
    found = tune_card.converged(str(log), 3)
    print(f"levels without an operating point: {found}")
    assert found == [1]


def test_a_short_log_fails(tmp_path):
    log = tmp_path / "tune_card.log"
    log.write_text("level 0 done\n")
    with pytest.raises(measure.MeasureError, match="1 of 3 levels"):
        tune_card.converged(str(log), 3)
