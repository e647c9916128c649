# ---------------------------------------------------------------- test_rules.py
# Tests of the LU.b and wide-metal spacing checks
# ----------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb
import pytest

from digramp import rules

ROOT = Path(__file__).resolve().parent.parent
CASES_FILE = ROOT / "tests" / "cases" / "rules_cases.py"

case_spec = importlib.util.spec_from_file_location("rules_cases", CASES_FILE)
cases = importlib.util.module_from_spec(case_spec)
case_spec.loader.exec_module(cases)


# ---------------------------------------------------------------- writing cases

def draw(cell, shapes):
    layout = cell.layout()
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*rules.LAYERS[name])
        cell.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))


def write_gds(path, shapes, child=None, offsets=()):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    draw(top, shapes)
    if child is not None:
        part = layout.create_cell("part")
        draw(part, child)
        for dx, dy in offsets:
            top.insert(kdb.DCellInstArray(part.cell_index(), kdb.DTrans(dx, dy)))
    layout.write(str(path))
    return path


def run_rules(*paths):
    return subprocess.run([sys.executable, "-m", "digramp.rules", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    table = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        table[name] = int(value)
    return table


# ---------------------------------------------------------------- LU.b

@pytest.mark.parametrize("name", sorted(cases.LU_B))
def test_lu_b_case(tmp_path, name):
    shapes, count = cases.LU_B[name]
    layout = rules.read(write_gds(tmp_path / f"{name}.gds", shapes))
    assert rules.lu_b_violations(layout) == count


def test_lu_b_sees_placed_cells(tmp_path):
    case = cases.LU_B_HIERARCHY
    path = write_gds(tmp_path / "hierarchy.gds", case["shapes"], case["child"], case["offsets"])
    assert rules.lu_b_violations(rules.read(path)) == case["count"]


def test_lu_b_needs_activ(tmp_path):
    shapes, _ = cases.METAL["m1_close"]
    layout = rules.read(write_gds(tmp_path / "metal_only.gds", shapes))
    with pytest.raises(rules.RulesError, match="Activ"):
        rules.lu_b_violations(layout)


# ---------------------------------------------------------------- wide-metal spacing

@pytest.mark.parametrize("name", sorted(cases.METAL))
def test_metal_case(tmp_path, name):
    shapes, count = cases.METAL[name]
    layout = rules.read(write_gds(tmp_path / f"{name}.gds", shapes))
    assert rules.metal_spacing_violations(layout) == count


def test_metal_spacing_needs_metal(tmp_path):
    shapes, _ = cases.LU_B["far_tie"]
    layout = rules.read(write_gds(tmp_path / "active_only.gds", shapes))
    with pytest.raises(rules.RulesError, match="Metal1"):
        rules.metal_spacing_violations(layout)


def test_every_layer_has_its_rule():
    layers = {rule.layer for rule in rules.WIDE_RULES}
    assert layers == {f"Metal{number}.drawing" for number in range(1, 6)} | {"TopMetal2.drawing"}


# ---------------------------------------------------------------- layer numbers

def test_layers_match_the_kit():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    kit = {}
    for entry in ElementTree.parse(properties).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            kit[name] = (int(layer), int(datatype))
    for name, numbers in rules.LAYERS.items():
        assert kit.get(name) == numbers, name


# ---------------------------------------------------------------- command line

def test_command_prints_totals(tmp_path):
    far, _ = cases.LU_B["far_tie"]
    close, _ = cases.METAL["m1_close"]
    first = write_gds(tmp_path / "first.gds", far + close)
    second = write_gds(tmp_path / "second.gds", far + cases.METAL["m1_both_sides"][0])
    result = run_rules(first, second)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "first_lu_b_violations":             1,
        "first_metal_spacing_violations":    1,
        "second_lu_b_violations":            1,
        "second_metal_spacing_violations":   2,
        "lu_b_violations":                   2,
        "metal_spacing_violations":          3,
    }


def test_command_on_a_clean_layout(tmp_path):
    near, _ = cases.LU_B["near_tie"]
    apart, _ = cases.METAL["m1_space_at_limit"]
    result = run_rules(write_gds(tmp_path / "clean.gds", near + apart))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lu_b_violations"] == 0
    assert figures(result.stdout)["metal_spacing_violations"] == 0


def bad_layouts(tmp_path):
    good, _ = cases.LU_B["near_tie"]
    good = good + cases.METAL["m1_space_at_limit"][0]

    empty = kdb.Layout()
    empty.create_cell("empty")
    empty.write(str(tmp_path / "empty.gds"))

    twin = kdb.Layout()
    for name in ("left", "right"):
        draw(twin.create_cell(name), good)
    twin.write(str(tmp_path / "two_tops.gds"))

    (tmp_path / "junk.gds").write_text("not a layout\n")
    (tmp_path / "zero.gds").write_bytes(b"")

    return {
        "missing":   tmp_path / "missing.gds",
        "empty":     tmp_path / "empty.gds",
        "two_tops":  tmp_path / "two_tops.gds",
        "junk":      tmp_path / "junk.gds",
        "zero":      tmp_path / "zero.gds",
        "no_metal":  write_gds(tmp_path / "no_metal.gds", cases.LU_B["near_tie"][0]),
        "no_activ":  write_gds(tmp_path / "no_activ.gds", cases.METAL["m1_close"][0]),
    }, write_gds(tmp_path / "good.gds", good)


@pytest.mark.parametrize("kind", ["missing", "empty", "two_tops", "junk", "zero", "no_metal", "no_activ"])
def test_command_fails_without_figures(tmp_path, kind):
    bad, good = bad_layouts(tmp_path)
    result = run_rules(good, bad[kind])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rules:" in result.stderr


@pytest.mark.parametrize("kind", ["missing", "junk", "zero"])
def test_unreadable_file_is_refused(tmp_path, kind):
    bad, _ = bad_layouts(tmp_path)
    with pytest.raises(rules.RulesError):
        rules.read(bad[kind])


def test_command_needs_a_file():
    result = run_rules()
    assert result.returncode != 0
    assert result.stdout == ""
