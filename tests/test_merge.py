"""Tests of the finger merge of extracted netlists"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"
SCRIPT = ROOT / "layout" / "merge.py"

sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402


def instances(text):
    """Map each MOS instance name to its nets, model and numeric parameters."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if merge.is_mos(fields):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], fields[5],
                                {key: merge.value(value) for key, value in params.items()})
    return found


@pytest.fixture(scope="module")
def merged():
    print(f"merging {CASE.name}")
    return instances(merge.merge(CASE.read_text()))


def test_fingers_merge_with_their_count(merged):
    print("X0, X1 and X2 share nets and sizes, X1 with drain and source swapped")
    nets, model, params = merged["X0"]
    assert model == "sg13_lv_nmos"
    assert sorted((nets[0], nets[2])) == ["a", "tail"] and nets[1] == "g" and nets[3] == "vss"
    assert params["m"] == 3
    assert params["w"] == pytest.approx(2e-6) and params["l"] == pytest.approx(0.13e-6)
    assert "X1" not in merged and "X2" not in merged


def test_swapped_finger_keeps_areas_on_their_nets(merged):
    print("X1's drain area lands on tail and its missing source area on a")
    nets, _, params = merged["X0"]
    assert (nets[0], nets[2]) == ("a", "tail")
    assert params["ad"] == pytest.approx((0.38 + 0 + 0.38) * 1e-12 / 3)
    assert params["pd"] == pytest.approx((2.38 + 2.0 + 2.38) * 1e-6 / 3)
    assert params["as"] == pytest.approx((0.68 + 0.38 + 0.38) * 1e-12 / 3)
    assert params["ps"] == pytest.approx((4.68 + 2.38 + 2.38) * 1e-6 / 3)


def test_sti_edge_is_kept(merged):
    print("the model's STI edge, each finger's perimeter less w clipped at zero, adds up as before")
    _, _, params = merged["X0"]
    width = params["w"]
    fingers_a = [2.38e-6, 0.0, 2.38e-6]
    fingers_tail = [4.68e-6, 2.38e-6, 2.38e-6]
    assert params["m"] * (params["pd"] - width) == pytest.approx(
        sum(max(perimeter - width, 0) for perimeter in fingers_a))
    assert params["m"] * (params["ps"] - width) == pytest.approx(
        sum(max(perimeter - width, 0) for perimeter in fingers_tail))


def test_total_area_is_kept(merged):
    print("the merged areas add up to the fingers' areas")
    _, _, params = merged["X0"]
    total = (params["ad"] + params["as"]) * params["m"]
    assert total == pytest.approx((0.38 + 0.68 + 0.38 + 0.38 + 0.38 + 0.38) * 1e-12)


def test_finger_on_other_nets_stays_apart(merged):
    print("X3 drives b, and X4 is wider: neither joins X0")
    assert merged["X3"][0][0] == "b" or merged["X3"][0][2] == "b"
    assert merged["X3"][2]["m"] == 1
    assert merged["X4"][2]["w"] == pytest.approx(4e-6)
    assert merged["X4"][2]["m"] == 1


def test_no_zero_area_is_left(merged):
    print("X5 and X6 carry no source area between them, which must not reach the kit as zero")
    nets, model, params = merged["X5"]
    assert model == "sg13_lv_pmos" and params["m"] == 2
    for key in ("ad", "as"):
        assert params[key] > 1e-50
    assert params["as" if nets[2] == "vdd" else "ad"] == pytest.approx(merge.LEAST_AREA)


def test_other_lines_pass_unchanged():
    print("MIM, resistor, wiring capacitance and the float ties are copied as they are")
    text = merge.merge(CASE.read_text())
    for line in ("X7 a b cap_cmim l=8u w=8u", "X8 g vss vss rppd l=9.5u w=0.5u b=0",
                 "Cw0 a b 1.5e-15", "Cw1 a vss 2.25e-15", "Rfloat0 g 0 1e15", ".ends pair"):
        assert line in text.splitlines()


def test_explicit_keeps_every_finger():
    print("the explicit form keeps the fingers and raises only zero areas")
    found = instances(merge.explicit(CASE.read_text()))
    assert len(found) == 7
    assert found["X1"][2]["as"] == pytest.approx(merge.LEAST_AREA)
    assert found["X0"][2]["as"] == pytest.approx(0.68e-12)


@pytest.mark.parametrize("line, reason", [
    ("X9 a g tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p w=2u", "no l"),
    ("X9 a g tail vss sg13_lv_nmos ad=0.38p as=x w=2u l=0.13u", "not a number"),
    ("X9 a g tail vss sg13_lv_nmos ad 0.38p w=2u l=0.13u", "not a parameter"),
    ("X9 a g tail vss sg13_lv_nmos w=2u l=0.13u ng=4", "not one finger"),
    ("+ w=2u", "continuation"),
])
def test_garbled_netlist_fails(line, reason):
    print(f"a netlist with '{line}' must fail ({reason})")
    text = CASE.read_text().replace(".ends pair", f"{line}\n.ends pair")
    with pytest.raises(merge.MergeError):
        merge.merge(text)


def test_netlist_without_subckt_fails():
    print("a cut netlist with no .ends must fail")
    text = CASE.read_text().replace(".ends pair", "")
    with pytest.raises(merge.MergeError):
        merge.merge(text)


def test_command_writes_and_fails(tmp_path):
    print("the command writes the merged netlist, and exits 1 on a missing file")
    target = tmp_path / "pair.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(target)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "7 MOS fingers as 4 instances" in result.stdout
    assert target.read_text().startswith("* written by layout/merge.py")

    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(target)], capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "FAILED" in result.stderr
