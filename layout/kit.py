"""SG13G2 drawing helpers"""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_PYTHON = PDK / "libs.tech" / "klayout" / "python"
if not KLAYOUT_PYTHON.is_dir():
    sys.exit(f"error: no IHP SG13G2 KLayout library under {PDK}: set PDK_ROOT")
sys.path += [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api" / "source" / "python")]

# Give the PCell library a temporary folder of its own, because it writes and deletes fixed file
# names in the temporary folder and two drawings at once would remove each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="inistep-pycell-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# Drawing layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "ThickGateOx": (44, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Vmim": (129, 0),
}
UM = 1000

# Finger geometry of the kit's nmosHV and pmosHV PCells, from the origin of the active area
STRIP_PITCH = {"nmosHV": 0.83, "pmosHV": 0.78}
STRIP_CENTRE = 0.15
GATE_OFFSET = 0.34
POLY_OVERHANG = 0.18


class Drawing:
    """One top cell on the kit's grid, in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 1 / UM
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def device(self, pcell, params, x=0.0, y=0.0, rotation=0, mirror=False):
        """Place one kit PCell; parameters are strings such as '2u'. Returns the placed cell's box in um."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"the kit has no PCell {pcell}")
        transform = pya.DCplxTrans(1, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox().transformed(transform)

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A via stack centred on (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        cell = self.layout.create_cell("via_stack", "SG13_dev", params)
        centre = cell.dbbox().center()
        transform = pya.DCplxTrans(1, 0, False, x - centre.x, y - centre.y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox().transformed(transform)

    def label(self, layer, text, x, y):
        """A port name on the metal's drawing layer, which LVS and extraction read."""
        self.top.shapes(self.layer(layer)).insert(pya.DText(text, x, y))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        box = self.top.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")
