import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "kit_rules.py")
CASES = os.path.join(ROOT, "tests", "cases", "kit_rules.txt")


def read_cases():
    cases = {}
    name = None
    for line in open(CASES):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "case":
            name = words[1]
            cases[name] = {"rects": [], "expect": {}}
        elif words[0] == "expect":
            cases[name]["expect"][words[1]] = int(words[2])
        else:
            layer, datatype = int(words[0]), int(words[1])
            cases[name]["rects"].append((layer, datatype, [float(word) for word in words[2:]]))
    return cases


def write_gds(path, rects):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, datatype, (x1, y1, x2, y2) in rects:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    counts = {}
    for line in result.stdout.splitlines():
        rule, _, rest = line.partition(": ")
        if rule != "kit_rules" and rest:
            counts[rule] = int(rest.split()[0])
    return result.returncode, counts


@pytest.mark.parametrize("name", sorted(read_cases()))
def test_known_answer(name, tmp_path):
    case = read_cases()[name]
    path = str(tmp_path / f"{name}.gds")
    write_gds(path, case["rects"])
    code, counts = run(path)
    for rule, expected in case["expect"].items():
        assert counts[rule] == expected, (rule, counts)
    assert code == (1 if sum(counts.values()) else 0)


def test_missing_file_fails(tmp_path):
    code, counts = run(str(tmp_path / "absent.gds"))
    assert code != 0
    assert not counts


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    code, _ = run(str(path))
    assert code != 0
