"""The Python interface: a PDK, a corner and the look-up tables behind them."""

from pathlib import Path

from guvora import ROOT, Error, corners, lut
from guvora import pdk as layer


class Session:
    """Session('sg13g2', corner='typ'); lookup('MN33', 'vth', w, l) with W and L in metres."""

    def __init__(self, pdk="sg13g2", corner="typ", build=None):
        self.pdk = layer.load(pdk)
        self.corner = self.find(corner)
        self.folder = Path(build or ROOT / "build") / "lut"
        self.tables = {}

    def find(self, corner):
        if not isinstance(corner, str):
            raise Error(f"a corner is named by a string, not {corner!r}")
        return corners.select([corner])[0]

    def device(self, name):
        return self.pdk.device(name)

    def table(self, name, corner=None):
        """The table of a generic name at a corner, built on first use or when its record is stale."""
        corner = self.find(corner) if corner else self.corner
        key = (name, corner.name)
        if key in self.tables:
            return self.tables[key]
        device = lut.mos(self.pdk, name)
        path = self.folder / lut.file_name(self.pdk.name, name, corner)
        table = None
        if path.is_file():
            table = lut.Table.load(path)
            wanted = lut.record_of(self.pdk, name, device, corner)
            if any(table.record.get(field) != value for field, value in wanted.items()):
                table = None
        if table is None:
            table = lut.build(self.pdk, name, corner, self.folder)
        self.tables[key] = table
        return table

    def lookup(self, name, parameter, w, l, corner=None):
        if parameter not in lut.PARAMETERS:
            raise Error(f"unknown parameter {parameter!r}; the tables hold {' and '.join(lut.PARAMETERS)}")
        return self.table(name, corner).lookup(parameter, w, l)
