"""Inverters: one gate column for each finger, with supply and output contact columns between them.

The fingers alternate their source and drain columns, so every other contact
column joins Y and the rest go to the rails. A poly strip in the N to P gap
joins the gates to one contact under the A bar, left of the first Y column.
Y columns cross the gap on Metal1 and are joined by a bar above the A bar,
which the p-row supply contacts beneath keep clear of.
"""

from guvora import sizing
from guvora.cells.base import CellGenerator
from guvora.placer import Contact, Gate, Rows, fingers, share
from guvora.rules import RULES

SUPPLY = Contact("VSS", "VDD")
OUTPUT = Contact("Y", "Y")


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
        """Both groups at their sizes, on as many fingers as the larger count. Returns MOS, resistor and capacitor area in um2."""
        t = self.template
        least = (self.session.device("MN33").w_nm[0], self.session.device("MP33").w_nm[0])
        count, self.nmos_width, self.pmos_width = share(sizes["pull-down"], sizes["pull-up"], least)
        self.fingers = count
        self.drawn = {"pull-down": (self.nmos_width, count), "pull-up": (self.pmos_width, count)}
        self.rows = Rows(self.name, t, fingers(Gate("A", self.nmos_width, self.pmos_width), count, SUPPLY, OUTPUT))
        self.sites = self.rows.sites
        mos = count * (self.nmos_width * t.nmos_length + self.pmos_width * t.pmos_length) / 1e6
        return {"mos_um2": mos, "resistor_um2": 0.0, "capacitor_um2": 0.0}

    def generate_netlist(self, path):
        t = self.template
        n, p = self.nmos_width / 1000, self.pmos_width / 1000
        ln, lp = t.nmos_length / 1000, t.pmos_length / 1000
        lines = [f"* {self.name}, written by guvora from {self.spec_path.name}", f".subckt {self.name} A Y VDD VSS"]
        for finger in range(self.fingers):
            lines.append(f"XMN{finger} Y A VSS VSS {self.model('MN33')} w={n:g}u l={ln:g}u ng=1 m=1")
        for finger in range(self.fingers):
            lines.append(f"XMP{finger} Y A VDD VDD {self.model('MP33')} w={p:g}u l={lp:g}u ng=1 m=1")
        lines.append(f".ends {self.name}")
        path.write_text("\n".join(lines) + "\n")

    def levels(self):
        """(bottom, top) of the A bar and the Y bar in the N to P gap, in nm; each takes a Via1 with V1.c."""
        t, r = self.template, RULES
        pad = r["V1.a"] + 2 * r["V1.c"]
        a_bottom = t.nmos_top + r["M1.b"]
        y_bottom = a_bottom + pad + r["M1.b"]
        return (a_bottom, a_bottom + pad), (y_bottom, y_bottom + pad)

    def generate_layout(self, path):
        t, r, rows = self.template, RULES, self.rows
        canvas = self.frame()
        half, space, cap = r["Cnt.a"] // 2, r["M1.b"], r["M1.c1"]
        x, columns = rows.x, rows.columns
        a_level, y_level = self.levels()
        outputs = [index for index, column in enumerate(columns) if column == OUTPUT]
        supplies = [index for index, column in enumerate(columns) if column == SUPPLY]

        # the Y bar first, since p-row supply contacts near it are cut short
        y_left, y_right = self.reach_tracks("Y", x[outputs[0]] - half, x[outputs[-1]] + half)
        clear = y_level[1] + space + cap
        bands = {(index, "p"): (clear, t.height) for index in supplies if x[index] + half + space > y_left and x[index] - half - space < y_right}
        metal = rows.draw(canvas, bands)

        # supplies to the rails
        for index in supplies:
            n_box, p_box = metal[(index, "n")], metal[(index, "p")]
            canvas.box("Metal1", n_box[0], 0, n_box[2], n_box[3])
            canvas.box("Metal1", p_box[0], p_box[1], p_box[2], t.height)

        # gates joined in the gap, contacted left of the first Y column
        gates = rows.gates()
        contact = a_level[0] + (a_level[1] - a_level[0] - r["Cnt.a"]) // 2
        if len(gates) > 1:
            rows.join(canvas, gates, contact)
        rows.gate_contact(canvas, gates[0], contact)
        a_left, a_right = space // 2, x[outputs[0]] - half - space
        self.check_tracks("A", a_left, a_right)
        canvas.pin("A", a_left, a_level[0], a_right, a_level[1])

        # drains across the gap, and the bar that joins them
        for index in outputs:
            canvas.box("Metal1", metal[(index, "n")][0], metal[(index, "n")][1], metal[(index, "p")][2], metal[(index, "p")][3])
        canvas.pin("Y", y_left, y_level[0], y_right, y_level[1])
        canvas.write(path)
