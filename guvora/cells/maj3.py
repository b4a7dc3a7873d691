"""The majority family: an inverting majority stage and an output inverter.

The stage pulls its output XN down through A.B in parallel with C.(A+B). The
pull-up is the mirror of that network in PMOS: majority is self-dual, so the
mirror conducts exactly when the pull-down does not, with two devices in
series on every path, where the series-parallel dual would have three on
one. Both networks then share one gate order, so one Euler path serves both
rows: C, A, B in series to VSS, B and A in parallel to VSS, and the output
inverter beside the last VSS column.

The output inverter takes any number of fingers, which alternate X and
supply columns to the right. Its gates are joined by a poly strip at the
lower gate height, and its drains by a bar in the gap at the upper one. The
stage is drawn with one finger.
"""

from guvora import Error, sizing
from guvora.cells.base import CellGenerator
from guvora.placer import Contact, Gate, Rows, Shared, fingers, share
from guvora.rules import GRID, RULES

# the share of the worst arc's delay that the output inverter takes; the
# majority stage, which drives only the inverter, takes the rest
OUTPUT_SHARE = 0.7

# Least finger widths in nm at which the placer finds room for a contact: n2 at
# the left end of the NMOS row, and VDD beside the output inverter under the
# output bar, whose diffusion is the narrower of the stage's and the
# inverter's PMOS.
LEAST_STAGE_NMOS = 360
LEAST_PMOS = 1080

# columns of the Euler path, left to right: (NMOS net, PMOS net) for a
# contact, the gate's net and its group for a gate, None where two gates in
# series share diffusion that no contact reaches
PATH = [
    ("n2", "p2"), ("C", "maj"), ("xn", "xn"), ("A", "maj"), None, ("B", "maj"), ("VSS", "VDD"),
    ("B", "maj"), ("n2", "p2"), ("A", "maj"), ("VSS", "VDD"),
]

# the output inverter's fingers start from the stage's last supply column
SUPPLY = Contact("VSS", "VDD")
OUTPUT = Contact("X", "X")
INVERTER = len(PATH) - 1


# drain, gate and source of the stage's devices in one row
NETWORK = [("xn", "A", "inner1"), ("inner1", "B", "rail"), ("xn", "C", "inner2"), ("inner2", "A", "rail"), ("inner2", "B", "rail")]


class Majority(CellGenerator):
    pins = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    functions = {"X": "(A&B)|(B&C)|(C&A)"}
    spec_name = "maj3.yaml"

    def inverter_load(self, result):
        """The inverter's gates, which the majority stage drives, by the square law's estimate, in F."""
        t = self.template
        n, p = self.session.device("MN33"), self.session.device("MP33")
        return n.gate_capacitance(result.total_nm("out pull-down"), t.nmos_length) + p.gate_capacitance(result.total_nm("out pull-up"), t.pmos_length)

    def groups(self):
        t = self.template
        rest = 1 - OUTPUT_SHARE
        return [
            sizing.Group("out pull-down", "MN33", t.nmos_length, "fall", finger_nm=t.nmos_width, share=OUTPUT_SHARE),
            sizing.Group("out pull-up", "MP33", t.pmos_length, "rise", finger_nm=t.pmos_width, share=OUTPUT_SHARE, least_nm=LEAST_PMOS),
            sizing.Group("maj pull-down", "MN33", t.nmos_length, "rise", series=2, finger_nm=t.nmos_width, share=rest, load=self.inverter_load, most_fingers=1, least_nm=LEAST_STAGE_NMOS),
            sizing.Group("maj pull-up", "MP33", t.pmos_length, "fall", series=2, finger_nm=t.pmos_width, share=rest, load=self.inverter_load, most_fingers=1, least_nm=LEAST_PMOS),
        ]

    def apply(self, sizes):
        """The four groups at their sizes. Returns MOS, resistor and capacitor area in um2."""
        t = self.template
        for group in ("maj pull-down", "maj pull-up"):
            if sizes[group][1] > 1:
                raise Error(f"{self.name}: the {group} needs {sizes[group][1]} fingers, and the majority stage is drawn with one")
        least = (self.session.device("MN33").w_nm[0], self.session.device("MP33").w_nm[0])
        self.fingers, out_n, out_p = share(sizes["out pull-down"], sizes["out pull-up"], least)
        self.widths = {
            "maj": (sizes["maj pull-down"][0], sizes["maj pull-up"][0]),
            "out": (out_n, out_p),
        }
        self.drawn = {
            "out pull-down": (out_n, self.fingers),
            "out pull-up": (out_p, self.fingers),
            "maj pull-down": (sizes["maj pull-down"][0], 1),
            "maj pull-up": (sizes["maj pull-up"][0], 1),
        }
        self.rows = Rows(self.name, t, self.columns())
        self.sites = self.rows.sites
        gates = [self.rows.columns[index] for index in self.rows.gates()]
        mos = sum(gate.n_nm * t.nmos_length + gate.p_nm * t.pmos_length for gate in gates) / 1e6
        return {"mos_um2": mos, "resistor_um2": 0.0, "capacitor_um2": 0.0}

    def columns(self):
        found = []
        for entry in PATH:
            if entry is None:
                found.append(Shared())
            elif entry[1] in self.widths:
                found.append(Gate(entry[0], *self.widths[entry[1]]))
            else:
                found.append(Contact(*entry))
        return found + fingers(Gate("xn", *self.widths["out"]), self.fingers, SUPPLY, OUTPUT)[1:]

    def generate_netlist(self, path):
        t = self.template
        nmos, pmos = self.model("MN33"), self.model("MP33")
        ln, lp = t.nmos_length / 1000, t.pmos_length / 1000
        (mn, mp), (on, op) = ((w / 1000 for w in pair) for pair in (self.widths["maj"], self.widths["out"]))
        devices = []
        # pull-down A.B in parallel with C.(A+B), and its mirror as the pull-up
        for prefix, inner, rail, model, w, l in (("XMN", "n", "VSS", nmos, mn, ln), ("XMP", "p", "VDD", pmos, mp, lp)):
            names = {"inner1": f"{inner}1", "inner2": f"{inner}2", "rail": rail}
            for index, terminals in enumerate(NETWORK):
                nodes = " ".join(names.get(net, net) for net in (*terminals, rail))
                devices.append((f"{prefix}{index}", nodes, model, w, l))
        for finger in range(self.fingers):
            devices.append((f"XMN{5 + finger}", "X xn VSS VSS", nmos, on, ln))
            devices.append((f"XMP{5 + finger}", "X xn VDD VDD", pmos, op, lp))
        lines = [f"* {self.name}, written by guvora from {self.spec_path.name}", f".subckt {self.name} A B C X VDD VSS"]
        lines += [f"{name} {nodes} {model} w={w:g}u l={l:g}u ng=1 m=1" for name, nodes, model, w, l in devices]
        lines.append(f".ends {self.name}")
        path.write_text("\n".join(lines) + "\n")

    def levels(self):
        """y of the horizontal Metal1 lines, in nm, each as (bottom, top).

        Gate contacts sit in the N to P gap at two heights, as near to either
        row as Cnt.e allows: the lower one (gate) carries A and C, the upper
        (upper) carries B and joins the inverter's further drains. Lines that
        take a via are a Via1 with its V1.c enclosure high. Over the bottom of
        the PMOS row run XN to the inverter (p_bottom) and then the output bar
        of a one-finger inverter (output). n2 runs under the NMOS row
        (n_channel) and p2 over the PMOS row (p_channel), M1.e away from the
        rails.
        """
        t, r = self.template, RULES
        pad, space, line = r["V1.a"] + 2 * r["V1.c"], r["M1.b"], r["M1.a"]
        lower = t.nmos_top + r["Cnt.e"] + r["Cnt.a"]
        upper = t.pmos_bottom - r["Cnt.e"] - r["Cnt.a"]
        levels = {
            "gate": (lower - pad, lower),
            "upper": (upper, upper + pad),
        }
        if levels["upper"][0] - levels["gate"][1] < space:
            raise Error(f"{self.name}: the N to P gap holds no two lines of gate contacts")
        levels["p_bottom"] = (levels["upper"][1] + space, levels["upper"][1] + space + line)
        levels["output"] = (levels["p_bottom"][1] + space, levels["p_bottom"][1] + space + pad)
        rail = t.rail_width // 2 + r["M1.e"]
        levels["n_channel"] = (rail, rail + line)
        levels["p_channel"] = (t.height - rail - line, t.height - rail)
        return levels

    def generate_layout(self, path):
        t, r, rows = self.template, RULES, self.rows
        canvas = self.frame()
        level = self.levels()
        space, cap, half = r["M1.b"], r["M1.c1"], r["Cnt.a"] // 2
        big = 10**6
        gate = INVERTER + 1
        outputs = [index for index, column in enumerate(rows.columns) if column == OUTPUT]
        supplies = [index for index, column in enumerate(rows.columns) if column == SUPPLY and index > INVERTER]

        # where each contact column's contacts may lie, by what passes above or below it
        over_n_channel = level["n_channel"][1] + space + cap
        over_p_bottom = level["p_bottom"][1] + space + cap
        over_output = level["output"][1] + space + cap
        under_p_channel = level["p_channel"][0] - space - cap
        under_gate = level["gate"][0] - space - cap
        over_upper = level["upper"][1] + space + cap
        bands = {
            (0, "n"): (0, under_gate), (0, "p"): (over_upper, big),
            (2, "n"): (over_n_channel, big), (2, "p"): (0, under_p_channel),
            (6, "n"): (over_n_channel, under_gate), (6, "p"): (over_p_bottom, under_p_channel),
            (8, "n"): (0, under_gate), (8, "p"): (over_p_bottom, big),
            (INVERTER, "n"): (0, big), (INVERTER, "p"): (over_output if self.fingers == 1 else over_p_bottom, big),
        }
        for index in outputs:
            bands[(index, "n")], bands[(index, "p")] = (0, big), (0, big)
        for index in supplies:
            bands[(index, "n")], bands[(index, "p")] = (0, big), (over_upper, big)
        metal = rows.draw(canvas, bands)
        x = rows.x

        def wire(x1, x2, band):
            canvas.box("Metal1", x1, band[0], x2, band[1])

        def column(index, row, y1, y2):
            """The Metal1 over a contact column, stretched to reach y1 and y2."""
            box = metal[(index, row)]
            canvas.box("Metal1", box[0], min(box[1], y1), box[2], max(box[3], y2))

        # n2 under the NMOS row, p2 over the PMOS row
        for index in (0, 8):
            column(index, "n", level["n_channel"][0], level["n_channel"][1])
            column(index, "p", level["p_channel"][0], level["p_channel"][1])
        wire(x[0] - half, x[8] + half, level["n_channel"])
        wire(x[0] - half, x[8] + half, level["p_channel"])

        # XN across the gap, then over the bottom of the PMOS row to the inverter's gate, contacted at both gate heights
        canvas.box("Metal1", x[2] - half, metal[(2, "n")][1], x[2] + half, metal[(2, "p")][3])
        wire(x[2] - half, x[gate] + half, level["p_bottom"])
        canvas.box("Metal1", x[gate] - half, level["gate"][0], x[gate] + half, level["p_bottom"][1])
        for bottom in (level["gate"][1] - r["Cnt.a"], level["upper"][0]):
            rows.gate_contact(canvas, gate, bottom)
        if self.fingers > 1:
            rows.join(canvas, [index for index in rows.gates() if index >= gate], level["gate"][1] - r["Cnt.a"])

        # supplies: the outer columns by Metal1 to the rails, the middle ones by Metal2 over the channels
        for index in [INVERTER] + supplies:
            column(index, "n", 0, 0)
            column(index, "p", t.height, t.height)
        self.metal2_strap(canvas, metal[(6, "n")], 0)
        self.metal2_strap(canvas, metal[(6, "p")], t.height)

        # inputs: A on the lower gate line, B on the upper, C on its own pad left of XN
        edge = r["M1.b"] // 2
        a_left, a_right = x[3] - half - cap, x[9] + half + cap
        for index in (3, 9):
            rows.gate_contact(canvas, index, level["gate"][1] - r["Cnt.a"])
        for index in (5, 7):
            rows.gate_contact(canvas, index, level["upper"][0])
        rows.gate_contact(canvas, 1, level["gate"][1] - r["Cnt.a"])
        bars = {"A": (a_left, a_right, "gate"), "B": (a_left, a_right, "upper"), "C": (edge, x[2] - half - space, "gate")}

        # output: drains joined across the gap, and one bar that two tracks reach, over the PMOS row or in the gap to the drains further right
        for index in outputs:
            column(index, "n", metal[(index, "p")][1], metal[(index, "p")][3])
        if self.fingers == 1:
            bars["X"] = (metal[(8, "p")][2] + space, self.width - edge, "output")
        else:
            bars["X"] = (x[outputs[0]] - half, self.width - edge, "upper")
        for pin, (left, right, name) in bars.items():
            self.check_tracks(pin, left, right)
            canvas.pin(pin, left, level[name][0], right, level[name][1])
        canvas.write(path)

    def metal2_strap(self, canvas, pad, rail_y):
        """A contact column joined to the rail at rail_y by Metal2 on the nearest track, so Metal1 lines pass beneath.

        The strap is a minimum Metal2 line on the track, so that straps of
        cells in neighbouring rows on adjacent tracks keep M2.b.
        """
        t, r = self.template, RULES
        via, side, end = r["V1.a"], r["V1.c"], r["V1.c1"]
        tracks = t.metal2_tracks(self.width)
        centre = (pad[0] + pad[2]) // 2
        track = min(tracks, key=lambda value: (abs(value - centre), value))
        # via on the contact column, at its end nearer the rail, under Metal1 widened for the endcap
        if rail_y == 0:
            v1, v2 = pad[1] + side, pad[1] + side + via
        else:
            v1, v2 = pad[3] - side - via, pad[3] - side
        width = max(via + 2 * end, -(-r["M1.d"] // (pad[3] - pad[1])))
        width += -width % (2 * GRID)
        left = min(pad[0], track - width // 2)
        canvas.box("Metal1", left, pad[1], max(pad[2], left + width, track + width // 2), pad[3])
        canvas.box("Via1", track - via // 2, v1, track + via // 2, v2)
        # via centred on the rail, where a flipped neighbour's strap on the same track meets it
        r1, r2 = rail_y - via // 2, rail_y + via // 2
        canvas.box("Via1", track - via // 2, r1, track + via // 2, r2)
        # Metal2 as narrow as the via allows across the track, with the endcap along it
        low, high = min(v1, r1) - r["M2.c1"], max(v2, r2) + r["M2.c1"]
        half = max(via + 2 * r["M2.c"], r["M2.a"]) // 2
        canvas.box("Metal2", track - half, low, track + half, high)
