"""Inverters: one NMOS and one PMOS column sharing a gate."""

from guvora import Error, sizing
from guvora.cells.base import CellGenerator
from guvora.layout import snap
from guvora.rules import RULES


class Inverter(CellGenerator):
    pins = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    functions = {"Y": "!A"}

    def groups(self):
        t = self.template
        return [
            sizing.Group("pull-down", "MN33", t.nmos_length, "fall", finger_nm=t.nmos_width),
            sizing.Group("pull-up", "MP33", t.pmos_length, "rise", finger_nm=t.pmos_width),
        ]

    def apply(self, sizes):
        """Both devices at their sizes. Returns MOS, resistor and capacitor area in um2."""
        t = self.template
        for group, (_, fingers) in sizes.items():
            if fingers > 1:
                raise Error(f"{self.name}: the {group} needs {fingers} fingers, and the inverter layout draws one")
        self.nmos_width, self.pmos_width = sizes["pull-down"][0], sizes["pull-up"][0]
        self.drawn = {"pull-down": (self.nmos_width, 1), "pull-up": (self.pmos_width, 1)}
        self.nmos_length, self.pmos_length = t.nmos_length, t.pmos_length
        self.place()
        mos = (self.nmos_width * self.nmos_length + self.pmos_width * self.pmos_length) / 1e6
        return {"mos_um2": mos, "resistor_um2": 0.0, "capacitor_um2": 0.0}

    def place(self):
        """Contact columns, gate and cell width, in nm."""
        t, contact = self.template, RULES["Cnt.a"]
        self.pitch = max(self.nmos_length, self.pmos_length) + 2 * RULES["Cnt.f"] + contact
        active = self.pitch + contact + 2 * RULES["Cnt.c"]
        self.sites = -(-(active + RULES["Act.b"]) // t.site_width)
        self.active_left = snap((self.width - active) // 2)
        self.active_right = self.active_left + active
        self.source_x = self.active_left + RULES["Cnt.c"] + contact // 2
        self.drain_x = self.source_x + self.pitch
        self.gate_x = (self.source_x + self.drain_x) // 2

    def generate_netlist(self, path):
        n, p = self.nmos_width / 1000, self.pmos_width / 1000
        ln, lp = self.nmos_length / 1000, self.pmos_length / 1000
        path.write_text(
            f"* {self.name}, written by guvora from {self.spec_path.name}\n"
            f".subckt {self.name} A Y VDD VSS\n"
            f"XMN0 Y A VSS VSS {self.model('MN33')} w={n:g}u l={ln:g}u ng=1 m=1\n"
            f"XMP0 Y A VDD VDD {self.model('MP33')} w={p:g}u l={lp:g}u ng=1 m=1\n"
            f".ends {self.name}\n"
        )

    def generate_layout(self, path):
        t, canvas = self.template, self.frame()
        contact, reach, endcap = RULES["Cnt.a"], RULES["Cnt.c"], RULES["M1.c1"]
        half = contact // 2
        n_bottom, n_top = t.nmos_top - self.nmos_width, t.nmos_top
        p_bottom, p_top = t.pmos_bottom, t.pmos_bottom + self.pmos_width

        # diffusions and gates
        canvas.box("Activ", self.active_left, n_bottom, self.active_right, n_top)
        canvas.box("Activ", self.active_left, p_bottom, self.active_right, p_top)
        mid = t.well_edge
        ext = RULES["Gat.c"]
        canvas.box("GatPoly", self.gate_x - self.nmos_length // 2, n_bottom - ext, self.gate_x + self.nmos_length // 2, mid)
        canvas.box("GatPoly", self.gate_x - self.pmos_length // 2, mid, self.gate_x + self.pmos_length // 2, p_top + ext)

        # source and drain contacts
        for x in (self.source_x, self.drain_x):
            canvas.contacts(x - half, n_bottom + reach, x + half, n_top - reach)
            canvas.contacts(x - half, p_bottom + reach, x + half, p_top - reach)

        # sources to the rails
        half_rail = t.rail_width // 2
        canvas.box("Metal1", self.source_x - half, -half_rail, self.source_x + half, n_top - reach + endcap)
        canvas.box("Metal1", self.source_x - half, p_bottom + reach - endcap, self.source_x + half, t.height + half_rail)

        # gate contact in the N to P gap, under the input pad
        canvas.contacts(self.gate_x - half, mid - half, self.gate_x + half, mid + half)
        pad = half + endcap
        tracks = t.metal2_tracks(self.width)
        via = RULES["V1.a"] // 2 + RULES["V1.c1"]
        left = min(tracks[0] - via, self.source_x - half)
        canvas.pin("A", left, mid - pad, self.gate_x + pad, mid + pad)

        # output: drains joined, with a bar that two Metal2 tracks reach
        y_low, y_high = n_bottom + reach - endcap, p_top - reach + endcap
        canvas.pin("Y", self.drain_x - half, y_low, self.drain_x + half, y_high)
        right_tracks = [x for x in tracks if x > self.gate_x]
        if len(right_tracks) < t.pin_tracks:
            raise Error(f"{self.name}: fewer than {t.pin_tracks} Metal2 tracks reach Y")
        bar = snap((p_bottom + p_top) // 2)
        canvas.pin("Y", right_tracks[0] - via, bar - pad, right_tracks[-1] + via, bar + pad, label=False)
        canvas.write(path)
