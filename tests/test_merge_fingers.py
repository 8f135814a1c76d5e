import subprocess
import sys

import pytest

CASES = pytest.root / "tests" / "cases" / "merge"


def merged(tmp_path, source=CASES / "fingers.spice", schematic=CASES / "pair.sp"):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(pytest.root / "layout" / "merge_fingers.py"), str(source),
                             str(target), "--schematic", str(schematic)], capture_output=True, text=True)
    lines = target.read_text().splitlines() if result.returncode == 0 else []
    return result.returncode, lines


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            found[tuple(fields[1:5])] = dict(field.split("=") for field in fields[6:])
    return found


def test_fingers_merge_with_totals_kept(tmp_path):
    code, lines = merged(tmp_path)
    assert code == 0
    found = devices(lines)
    assert len(found) == 3
    # the second finger of a was extracted with drain and source the other way round
    a = found[("a", "g1", "tail", "vss")]
    assert a["m"] == a["mult"] == "2"
    assert float(a["ad"]) == pytest.approx((0.6 + 0.2) / 2)
    assert float(a["as"]) == pytest.approx((0.3 + 0.4) / 2)
    assert float(a["pd"]) == pytest.approx((5 + 2) / 2)
    b = found[("b", "g2", "tail", "vss")]
    assert b["m"] == "2" and b["w"] == "2" and b["l"] == "0.5"
    assert float(found[("vss", "vss", "vss", "vss")]["ad"]) == pytest.approx(9)


def test_capacitors_and_ports(tmp_path):
    code, lines = merged(tmp_path)
    assert code == 0
    assert "C0 a vss 1.5f" in lines and "C1 b vss 2.5f" in lines
    assert ".subckt pair a b g1 g2 tail vss" in lines


def test_other_ports_fail(tmp_path):
    schematic = tmp_path / "other.sp"
    schematic.write_text(".subckt pair a b g1 g2 tail vss vdd\n.ends pair\n")
    code, _ = merged(tmp_path, schematic=schematic)
    assert code != 0


def test_garbled_device_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    text = (CASES / "fingers.spice").read_text().replace("w=2 l=0.5\nX2", "w=2 l=0.5 junk\nX2")
    source.write_text(text)
    code, _ = merged(tmp_path, source=source)
    assert code != 0


def test_missing_file_fails(tmp_path):
    code, _ = merged(tmp_path, source=tmp_path / "none.spice")
    assert code != 0
