"""Tests of the layout rule script on small drawn cases"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import make_rule_cases

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech"

sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    print(f"\nwriting the rule cases into {folder}")
    return make_rule_cases.write_cases(folder)


def run_rules(*paths):
    print(f"running layout/rules.py {' '.join(Path(path).name for path in paths)}")
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def farthest(line):
    return float(re.search(r"farthest N\+ ([\d.]+) um from a tie", line).group(1))


def lines_of(output):
    """Rule name -> its line of the report, with the places that follow it."""
    found = {}
    current = None
    for line in output.splitlines():
        match = re.match(r"  (\S+)\s", line)
        if match:
            current = match.group(1)
            found[current] = line
        elif line.startswith("          ") and current:
            found[current] += "\n" + line
    return found


# Clean layout
def test_clean_layout_passes(gds):
    result = run_rules(gds["clean"])
    assert result.returncode == 0
    assert result.stdout.rstrip().endswith("rules: PASS, 1 file")
    found = lines_of(result.stdout)
    assert "1 N+ area outside NWell, 1 tie," in found["LU.b"]
    assert farthest(found["LU.b"]) == pytest.approx(15.0, abs=0.02)
    assert "least space 0.250 um: pass" in found["M1.e"]
    assert "least space 0.260 um: pass" in found["M3.e"]
    assert "least space 0.700 um: pass" in found["M2.f"]
    assert "least space 5.500 um: pass" in found["TM2.bR"]
    assert "no shapes: pass" in found["M5.e"]
    assert set(found) == {"LU.b"} | {rule.name for rule in rules.SPACING_RULES}


# Broken rules
LATCHUP = [
    ("lu_far", 26.0, "N+ beyond reach at (26.500, 0.500), 1.000 um2"),
    ("lu_outside", 20.2, "N+ beyond reach at (21.100, 0.500), 0.200 um2"),
    ("lu_slant_outside", (18 ** 2 + 10 ** 2) ** 0.5, "N+ beyond reach at (18.659, 10.500)"),
    ("lu_ring", 49.0, "N+ beyond reach at (50.000, 50.000), 1.000 um2"),
    ("lu_well_tie", 26.0, "N+ beyond reach at (26.500, 0.500), 1.000 um2"),
]


@pytest.mark.parametrize("case, distance, place", LATCHUP, ids=[row[0] for row in LATCHUP])
def test_far_nplus_fails(gds, case, distance, place):
    result = run_rules(gds[case])
    assert result.returncode == 1
    found = lines_of(result.stdout)
    assert farthest(found["LU.b"]) == pytest.approx(distance, abs=0.02)
    assert "FAIL, 1 violation" in found["LU.b"]
    assert place in found["LU.b"]
    assert [name for name, line in found.items() if "FAIL" in line] == ["LU.b"]


BROKEN = [
    ("lu_no_tie", "LU.b", "0 ties", "N+ at (0.500, 0.500) has no tie"),
    ("m1_wide", "M1.e", "least space 0.200 um", "0.200 um over 2.000 um at (1.100,"),
    ("m1_both_wide", "M1.e", "least space 0.200 um", "0.200 um over 2.000 um at (1.100,"),
    ("m1_run_long", "M1.e", "least space 0.200 um", "0.200 um over 1.100 um"),
    ("m3_wide", "M3.e", "least space 0.220 um", "0.220 um over 2.000 um"),
    ("m2_width_over", "M2.e", "least space 0.220 um", "0.220 um over 2.000 um"),
    ("m1_very_wide", "M1.f", "least space 0.500 um", "0.500 um over 12.000 um at (11.250, 6.000)"),
    ("m4_very_wide", "M4.f", "least space 0.500 um", "0.500 um over 12.000 um at (11.250, 6.000)"),
    ("tm2_wide", "TM2.bR", "least space 4.000 um", "4.000 um over 60.000 um at (8.000, 30.000)"),
    ("nested", "M1.e", "least space 0.200 um", "0.200 um over 2.000 um at (101.100,"),
]


@pytest.mark.parametrize("case, rule, measured, place", BROKEN, ids=[row[0] for row in BROKEN])
def test_broken_rule_fails(gds, case, rule, measured, place):
    result = run_rules(gds[case])
    assert result.returncode == 1
    found = lines_of(result.stdout)
    assert "FAIL, 1 violation" in found[rule]
    assert measured in found[rule]
    assert place in found[rule]
    failing = [name for name, line in found.items() if "FAIL" in line]
    assert failing == [rule]
    assert "rules: FAIL, 1 violation in 1 file" in result.stdout


# Cases at the edges of each rule
def test_near_nplus_passes(gds):
    result = run_rules(gds["lu_inside"], gds["lu_slant_inside"])
    assert result.returncode == 0
    distances = [farthest(line) for line in result.stdout.splitlines() if "LU.b" in line]
    assert distances == pytest.approx([19.8, (16 ** 2 + 10 ** 2) ** 0.5], abs=0.02)


PASSING = [
    ("m1_narrow", "M1.e", "0 wide, nothing to check"),
    ("m1_width_limit", "M1.e", "0 wide, nothing to check"),
    ("m1_run_short", "M1.e", "1 wide, none within 0.44 um"),
    ("m1_run_one", "M1.e", "1 wide, none within 0.44 um"),
    ("m2_width_limit", "M2.e", "0 wide, nothing to check"),
    ("tm2_run_short", "TM2.bR", "1 wide, none within 10 um"),
    ("tm2_inductor", "TM2.bR", "0 wide, nothing to check"),
]


@pytest.mark.parametrize("case, rule, measured", PASSING, ids=[row[0] for row in PASSING])
def test_edge_case_passes(gds, case, rule, measured):
    result = run_rules(gds[case])
    assert result.returncode == 0
    found = lines_of(result.stdout)
    assert measured in found[rule]
    assert found[rule].endswith(": pass")


# Input that cannot be checked
UNREAD = [
    ("garbled", "cannot read"),
    ("truncated", "cannot read"),
    ("empty", "cannot read"),
    ("missing", "cannot read"),
    ("no_cell", "has no top cell"),
    ("two_tops", "has 2 top cells"),
    ("unchecked", "has no shape on any checked layer"),
]


@pytest.mark.parametrize("case, message", UNREAD, ids=[row[0] for row in UNREAD])
def test_unreadable_input_fails(gds, case, message):
    result = run_rules(gds[case])
    assert result.returncode == 2
    assert message in result.stdout
    assert "rules: FAIL, 1 of 1 file could not be checked" in result.stdout


def test_one_bad_file_fails_the_set(gds):
    result = run_rules(gds["clean"], gds["missing"], gds["m1_wide"])
    assert result.returncode == 2
    assert "rules: FAIL, 1 of 3 files could not be checked, 1 violation" in result.stdout


def test_clean_files_pass_together(gds):
    result = run_rules(gds["clean"], gds["lu_inside"], gds["m1_narrow"])
    assert result.returncode == 0
    assert "rules: PASS, 3 files" in result.stdout


def test_no_file_is_a_usage_error():
    result = run_rules()
    assert result.returncode == 2
    assert "usage" in result.stderr


# Agreement with the kit
def test_layers_match_the_kit_layer_map():
    print(f"reading the layer map in {KLAYOUT_TECH}")
    text = (KLAYOUT_TECH / "sg13g2.lyp").read_text()
    names = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            names[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    for layer, numbers in rules.LAYERS.items():
        kit_name = layer if "." in layer else f"{layer}.drawing"
        assert names[kit_name] == numbers, layer


def test_rules_match_the_kit_values():
    path = KLAYOUT_TECH / "drc/rule_decks/sg13g2_tech_default.json"
    print(f"reading the rule values in {path}")
    values = json.loads(path.read_text())["drc_rules"]
    assert values["LU_b"] == rules.TIE_REACH
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule in rules.SPACING_RULES:
        key = keys.get(rule.name, "Mn_" + rule.name[-1])
        assert (values[key], values[key + "_w"], values[key + "_cr"]) == \
            (rule.space, rule.width, rule.run), rule.name
