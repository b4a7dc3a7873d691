"""Drawing on the kit's layers with klayout.db, in nm."""

import klayout.db as db

from guvora import Error
from guvora.rules import RULES

# SG13G2 Layout Rules, section 2
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "DigiBnd": (16, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 0),
}


class Canvas:
    """One top cell on a fresh layout, with a database unit of 1 nm."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise Error(f"{self.cell.name}: empty {layer} box ({x1}, {y1}; {x2}, {y2}) nm")
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def contacts(self, x1, y1, x2, y2):
        """As many contacts as fit in the box, at the least pitch, centred; returns their outline."""
        size, pitch = RULES["Cnt.a"], RULES["Cnt.a"] + RULES["Cnt.b"]
        columns = (x2 - x1 - size) // pitch + 1
        rows = (y2 - y1 - size) // pitch + 1
        if columns < 1 or rows < 1:
            raise Error(f"{self.cell.name}: no contact fits in ({x1}, {y1}; {x2}, {y2}) nm")
        left = snap((x1 + x2 - (columns - 1) * pitch - size) // 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) // 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box("Cont", x, y, x + size, y + size)
        return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size

    def pin(self, name, x1, y1, x2, y2, at=None, label=True):
        """Metal1 that is a port: drawing, pin purpose and a label."""
        self.box("Metal1", x1, y1, x2, y2)
        self.box("Metal1.pin", x1, y1, x2, y2)
        if label:
            x, y = at if at else ((x1 + x2) // 2, (y1 + y2) // 2)
            self.cell.shapes(self.index["Metal1.text"]).insert(db.Text(name, db.Trans(x, y)))

    def write(self, path):
        # no time stamps, so that one drawing always gives the same bytes
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def snap(value, grid=5):
    return (value // grid) * grid
