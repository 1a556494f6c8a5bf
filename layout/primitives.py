import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes each of its modules, preprocessed, to the temporary folder under a
# fixed name and deletes it once loaded, so two scripts run at once (the faults' builds in CI) can
# delete each other's copy; each script gets a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# RULES (um)
CONT = 0.16
VIA, VIA_PAD = 0.19, 0.39
TAP = 0.80


class Canvas:
    """The top cell of one drawn leaf, with the few shapes that every leaf's script draws."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via_stack(self, x, y, low, high):
        """Vias from metal `low` up to metal `high` (1..5) at one point, with pads big enough for min area."""
        half = VIA_PAD / 2
        for level in range(low, high + 1):
            self.box(f"Metal{level}", x - half, y - half, x + half, y + half)
            if level < high:
                self.box(f"Via{level}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def contacts(self, x0, y0, x1, y1, pitch=0.36):
        """A row or column of contacts centred in a box."""
        nx = max(1, int((x1 - x0 - CONT) / pitch) + 1)
        ny = max(1, int((y1 - y0 - CONT) / pitch) + 1)
        sx = x0 + (x1 - x0 - CONT - (nx - 1) * pitch) / 2
        sy = y0 + (y1 - y0 - CONT - (ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                self.box("Cont", sx + i * pitch, sy + j * pitch, sx + i * pitch + CONT, sy + j * pitch + CONT)

    def tap(self, kind, x0, y0, x1, y1):
        """A substrate (p) or well (n) tie: Activ, contacts and Metal1 over the box."""
        self.box("Activ", x0, y0, x1, y1)
        if kind == "p":
            self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.box("Metal1", x0, y0, x1, y1)
        self.contacts(x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    def ring(self, kind, x0, x1, strips):
        """A guard ring: columns at x0 and x1 joined by the strips (y0, y1) listed, first and last its sides."""
        for y0, y1 in strips:
            self.tap(kind, x0, y0, x1, y1)
        for (_, low), (high, _) in zip(strips, strips[1:]):
            self.tap(kind, x0, low, x0 + TAP, high)
            self.tap(kind, x1 - TAP, low, x1, high)

    def cmim(self, side, x, y):
        """A square cap_cmim with its lower left at (x, y): the bottom plate out through a Metal5 tab
        to a stack down to Metal3 below it, the top plate through TopMetal1 to a stack down to Metal3
        on its left. Returns the two stacks' points, (bottom, top), for the script's own straps."""
        cell = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        self.box("Metal5", x - 0.6, y - 2.6, x + 2.4, y - 0.6)
        self.via_stack(x + 0.9, y - 1.6, 3, 5)
        sx, sy = x - 2.6, y + 2.0
        self.via_stack(sx, sy, 3, 5)
        self.box("Metal5", sx - 0.31, sy - 0.31, sx + 0.31, sy + 0.31)
        self.box("TopVia1", sx - 0.21, sy - 0.21, sx + 0.21, sy + 0.21)
        self.box("TopMetal1", sx - 0.82, sy - 0.82, x + 3.0, sy + 0.82)
        return (x + 0.9, y - 1.6), (sx, sy)

    def write(self, target):
        os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
        self.layout.write(target)
        print(f"{target}: {self.top.dbbox().width():.1f} x {self.top.dbbox().height():.1f} um")
