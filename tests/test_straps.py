import subprocess
import sys
from pathlib import Path

import pytest

try:
    import klayout.db as db
except ImportError:
    pytest.fail(f"{sys.executable} cannot import klayout.db", pytrace=False)

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import straps  # noqa: E402

LAYERS = straps.kit_layers()
SHEET, VIA = straps.kit_resistances()


def write(path, boxes, label=("VOUT", "Metal1", 0.5, 0.5)):
    """A GDS of boxes (layer name, x0, y0, x1, y1) and one pin label with its pin box."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, *corners in boxes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*corners))
    if label:
        net, metal, x, y = label
        cell.shapes(layout.layer(*LAYERS[f"{metal}.text"])).insert(db.DText(net, db.DTrans(x, y)))
        cell.shapes(layout.layer(*LAYERS[f"{metal}.pin"])).insert(db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
    layout.write(str(path))
    return str(path)


def stripe(x0, x1, y0=0.0, y1=1.0):
    """p+ Activ under the strap's far end: the stripe that draws the current."""
    return [("Activ.drawing", x0, y0, x1, y1), ("pSD.drawing", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]


def run(path, nets="VOUT"):
    return subprocess.run([sys.executable, str(ROOT / "layout/straps.py"), path, "--nets", nets],
                          capture_output=True, text=True, cwd=ROOT)


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}


# A Metal1 strap 11 um long and 1 um wide: the pin holds x 0 to 1, the stripe draws its current evenly
# over x 10 to 11, so the power sees 9 squares and a third.
def test_metal1_strap_of_known_squares(tmp_path):
    gds = write(tmp_path / "m1.gds", [("Metal1.drawing", 0, 0, 11, 1)] + stripe(10, 11))
    result = run(gds)
    assert result.returncode == 0, result.stderr
    value = figures(result)
    expected = SHEET["Metal1"] * (9 + 1 / 3)
    assert value["vout_res_ohm"] == pytest.approx(expected, rel=0.03)
    assert value["vout_drop_mv"] == pytest.approx(expected * 5, rel=0.03)
    assert value["vout_density_ma_um"] == pytest.approx(20.0, rel=0.03)         # 20 mA over 1 um


# The same on Metal2, reached from the stripe's Metal1 through one Via1: its RPV adds in series.
def test_metal2_strap_and_one_via(tmp_path):
    boxes = [("Metal2.drawing", 0, 0, 11, 1), ("Metal1.drawing", 10.5, 0, 11, 1), ("Via1.drawing", 10.7, 0.4, 10.89, 0.59)]
    gds = write(tmp_path / "m2.gds", boxes + stripe(10.5, 11), label=("VOUT", "Metal2", 0.5, 0.5))
    value = figures(run(gds))
    expected = SHEET["Metal2"] * 10 + VIA["Via1"]
    assert value["vout_res_ohm"] == pytest.approx(expected, rel=0.03)


# A thinner strap is worth more squares; a strap that is missing leaves the stripe unjoined.
def test_thinner_and_missing_strap(tmp_path):
    wide = figures(run(write(tmp_path / "wide.gds", [("Metal1.drawing", 0, 0, 11, 1)] + stripe(10, 11))))
    thin = figures(run(write(tmp_path / "thin.gds", [("Metal1.drawing", 0, 0, 11, 0.5)] + stripe(10, 11, 0, 0.5))))
    assert thin["vout_res_ohm"] == pytest.approx(2 * wide["vout_res_ohm"], rel=0.05)
    missing = run(write(tmp_path / "gap.gds", [("Metal1.drawing", 0, 0, 5, 1), ("Metal1.drawing", 6, 0, 11, 1)]
                        + stripe(10, 11)))
    assert missing.returncode != 0 and " = " not in missing.stdout


def test_missing_garbled_or_unlabelled_gds_fails(tmp_path):
    absent = run(str(tmp_path / "absent.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\x00\x01")
    unlabelled = write(tmp_path / "nolabel.gds", [("Metal1.drawing", 0, 0, 11, 1)] + stripe(10, 11), label=None)
    for result in (absent, run(str(garbled)), run(unlabelled)):
        assert result.returncode != 0
        assert " = " not in result.stdout
        assert result.stderr.startswith("straps:")
