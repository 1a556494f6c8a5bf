import sys
from pathlib import Path

import pytest

try:
    import klayout.db as db
except ImportError:
    pytest.fail(f"{sys.executable} cannot import klayout.db: run the tests with $PYTHON_EXE", pytrace=False)

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import rules  # noqa: E402

LAYERS = rules.kit_layers()
NUMBERS = {name.split(".drawing")[0]: number for name, number in LAYERS.items()}


def build(boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, *corners in boxes:
        cell.shapes(layout.layer(*NUMBERS[name])).insert(db.DBox(*corners))
    return layout, cell


def shapes(boxes):
    layout, cell = build(boxes)
    return rules.regions(layout, cell, LAYERS)


def tie(x0, y0, x1, y1, contact=True):
    boxes = [("Activ", x0, y0, x1, y1), ("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]
    if contact:
        boxes += [("Cont", x0 + 0.3, y0 + 0.3, x0 + 0.46, y0 + 0.46), ("Metal1", x0, y0, x1, y1)]
    return boxes


def n_plus(x0, x1):
    return [("Activ", x0, 0, x1, 1)]


# LU.b
@pytest.mark.parametrize("far, worst, violations", [(26, 25.0, 1), (16, 15.0, 0)])
def test_far_end_of_an_area(far, worst, violations):
    # six um long, so only a part of the far area is out of reach
    result = rules.latchup(shapes(tie(0, 0, 1, 1) + n_plus(far - 6, far)), 0.001)
    assert result["worst"] == pytest.approx(worst, abs=0.002)
    assert result["violations"] == violations


@pytest.mark.parametrize("right, left", [(15, 25), (25, 15)])
def test_worst_of_two_areas(right, left):
    boxes = tie(0, 0, 1, 1) + n_plus(right - 1, right + 1) + n_plus(-left, 2 - left)
    result = rules.latchup(shapes(boxes), 0.001)
    assert result["worst"] == pytest.approx(25.0, abs=0.002) and result["violations"] == 1


def test_well_and_bare_tap():
    in_well = rules.latchup(shapes(tie(0, 0, 1, 1) + n_plus(20, 26) + [("NWell", 19, -1, 27, 2)]), 0.001)
    assert in_well["areas"] == 0 and in_well["worst"] == 0
    bare = rules.latchup(shapes(tie(0, 0, 1, 1, contact=False) + tie(40, 0, 41, 1) + n_plus(14, 16)), 0.001)
    assert bare["worst"] == pytest.approx(26.0, abs=0.002)


# WIDE-LINE SPACE
@pytest.mark.parametrize("layer, width, space, run, caught, smallest", [
    ("Metal2", 0.5, 0.2, 2, True, 0.2),
    ("Metal2", 0.5, 0.3, 2, False, 0.3),
    ("Metal2", 0.3, 0.2, 2, False, None),
    ("Metal2", 0.5, 0.2, 1, False, None),
    ("Metal1", 0.4, 0.21, 2, True, 0.21),
    ("Metal1", 0.4, 0.22, 2, False, 0.22),
    ("Metal3", 12, 0.5, 20, True, 0.5),
    ("TopMetal2", 6, 4.9, 60, True, 4.9),
    ("TopMetal2", 6, 4.9, 40, False, None),
])
def test_wide_line_space(layer, width, space, run, caught, smallest):
    neighbour = 2 if layer == "TopMetal2" else 0.3
    boxes = [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + neighbour)]
    found = rules.wide_space(shapes(boxes), 0.001)[layer]
    assert found["violations"] == (1 if caught else 0)
    assert found["smallest"] == pytest.approx(smallest or float("inf"), abs=0.001)


def test_two_wide_lines():
    found = rules.wide_space(shapes([("Metal2", 0, 0, 2, 0.5), ("Metal2", 0, 0.73, 2, 1.23)]), 0.001)
    assert found["Metal2"]["violations"] == 1


# REPORT
def write(tmp_path, boxes):
    layout, _ = build(boxes)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return str(path)


@pytest.mark.parametrize("order", [("Metal2", "Metal3"), ("Metal3", "Metal2")])
def test_report_names_the_worst_layer(tmp_path, capsys, order):
    boxes = tie(0, 0, 1, 1) + n_plus(5, 6)
    for layer, space in zip(order, (0.3, 0.5)):
        boxes += [(layer, 0, 5, 2, 5.5), (layer, 0, 5.5 + space, 2, 5.7 + space)]
    assert rules.main([write(tmp_path, boxes)]) == 0
    output = capsys.readouterr().out
    assert "lu_b_worst_um = 5.000" in output and "wide_space_worst_um = 0.300" in output
    assert f"wide_space_layer: {order[0]}" in output


def test_bad_inputs_fail(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    assert rules.main([str(garbled)]) != 0
    assert rules.main([write(tmp_path, [("Metal2", 0, 0, 2, 0.3)])]) != 0
    assert rules.main([write(tmp_path, n_plus(0, 1))]) != 0
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    good = write(tmp_path, tie(0, 0, 1, 1) + n_plus(5, 6))
    assert rules.main([good]) == 0 and rules.main([good, "--netlist", str(netlist)]) != 0
    table = tmp_path / "table.lyp"
    table.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
                     "</properties></layer-properties>")
    with pytest.raises(rules.RuleError):
        rules.kit_layers(str(table))
