"""The flip-flop family: a static master-slave D flip-flop of NAND gates with asynchronous clear.

Each latch is a gated SR latch of four NAND gates. The master is open while
CLK is low and the slave while CLK is high, so each needs one clock phase
and the inverted clock reaches only the master. RESET_B enters the master's
set gate and both latches' holding gates, which forces master, slave and Q
to 0 at either clock level, and a CLK rise while RESET_B is low finds the
master already cleared. Every device column has one gate net in both rows,
so the shared placer draws the core without split poly.

The gates are drawn in pairs that share their supply column, each gate's
output at the outer end of its pair, with a diffusion break between pairs.
Nets run on Metal2 lanes above and below the gap between the rows and reach
their terminals by Metal1 columns.
"""

from guvora import Error, sizing
from guvora.cells.base import CellGenerator
from guvora.placer import Break, Contact, Gate, Rows
from guvora.rules import RULES

# the share of the CLK to Q delay given to the output inverter; the three
# NAND stages before it share the rest
OUTPUT_SHARE = 0.4
LATCH_STAGES = 3

# gates as (output, inputs from the output column inwards, sizing group), in pairs
PAIRS = [
    (("master_n", ("master", "rm", "RESET_B"), "latch"), ("master", ("sm", "master_n"), "latch")),
    (("rm", ("sm", "clk_n"), "latch"), ("sm", ("clk_n", "D", "RESET_B"), "latch")),
    (("clk_n", ("CLK",), "latch"), ("ss", ("master", "CLK"), "latch")),
    (("rs", ("CLK", "ss"), "latch"), ("slave", ("slave_n", "ss"), "latch")),
    (("slave_n", ("slave", "rs", "RESET_B"), "latch"), ("Q", ("slave_n",), "out")),
]

# Metal2 lane of each net, by its offset from the row it is drawn against: low
# lanes lie below the gap and take the nets that an n-row contact reaches,
# high lanes lie over the p-row
LANES = {
    "master": ("low", 0), "rs": ("low", 0),
    "rm": ("low", 1), "ss": ("low", 1),
    "slave": ("low", 2), "FB": ("low", 2),
    "RESET_B": ("high", 0),
    "master_n": ("high", 1), "sm": ("high", 1), "CLK": ("high", 1), "slave_n": ("high", 1),
    "clk_n": ("high", 2),
}

# input pins drawn as bars over the gate contacts of these gates, found by net and count from the left
PIN_GATES = {"D": ("D", 0), "CLK": ("CLK", 0, 1), "RESET_B": ("RESET_B", 2)}


def gate_columns(output, inputs, group, mirrored):
    """Columns of one NAND (or inverter) with its output at the left end, or the right when mirrored.

    The NMOS stack runs from the output through the inputs to VSS. The PMOS
    devices are in parallel, so their contacts alternate between the output
    and VDD, ending on VDD at the supply end.
    """
    count = len(inputs)
    columns = []
    for index in range(count + 1):
        n = output if index == 0 else "VSS" if index == count else None
        p = "VDD" if (count - index) % 2 == 0 else output
        columns.append(Contact(n, p))
        if index < count:
            columns.append((inputs[index], group))
    return columns[::-1] if mirrored else columns


class FlipFlop(CellGenerator):
    pins = {"D": "INPUT", "CLK": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    functions = {}
    sequential = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "output": "Q", "clock": "CLK", "data": "D", "reset": "RESET_B"}
    storage = {"master": ("master", "master_n"), "slave": ("slave", "slave_n")}
    spec_name = "dffr_x1.yaml"
    # sized by the square law from its spec: the loop measures combinational arcs only
    recorded = False

    def __init__(self, name, spec=None, layout_template=None, build=None, session=None, feedback="keeper"):
        kwargs = {} if build is None else {"build": build}
        super().__init__(name, spec=spec, layout_template=layout_template, session=session, **kwargs)
        if feedback not in ("keeper", "input"):
            raise Error(f"{name}: feedback is 'keeper' or 'input', not {feedback!r}")
        self.feedback = feedback
        if feedback == "input":
            # the slave's holding gate takes FB in place of the slave node, so a copy of a
            # triplicated flip-flop holds the filtered vote instead of its own state
            self.pins = {**self.pins, "FB": "INPUT"}

    def pairs(self):
        if self.feedback == "keeper":
            return PAIRS
        first, (output, inputs, group) = PAIRS[-1]
        return PAIRS[:-1] + [((first[0], ("FB",) + first[1][1:], first[2]), (output, inputs, group))]

    # sizing
    def latch_load(self, result):
        """A latch gate drives one latch gate and, at the slave, the output inverter, by the square law's estimate, in F."""
        t = self.template
        n, p = self.session.device("MN33"), self.session.device("MP33")
        gate = lambda group: n.gate_capacitance(result.total_nm(f"{group} pull-down"), t.nmos_length) + p.gate_capacitance(result.total_nm(f"{group} pull-up"), t.pmos_length)
        return gate("latch") + gate("out")

    def groups(self):
        t = self.template
        share = (1 - OUTPUT_SHARE) / LATCH_STAGES
        return [
            sizing.Group("out pull-down", "MN33", t.nmos_length, "fall", finger_nm=t.nmos_width, share=OUTPUT_SHARE),
            sizing.Group("out pull-up", "MP33", t.pmos_length, "rise", finger_nm=t.pmos_width, share=OUTPUT_SHARE),
            sizing.Group("latch pull-down", "MN33", t.nmos_length, "rise", series=3, finger_nm=t.nmos_width, share=share, load=self.latch_load),
            sizing.Group("latch pull-up", "MP33", t.pmos_length, "fall", finger_nm=t.pmos_width, share=share, load=self.latch_load),
        ]

    def apply(self, sizes):
        """The latch and output groups at their sizes. Returns MOS, resistor and capacitor area in um2."""
        for group, (_, fingers) in sizes.items():
            if fingers > 1:
                raise Error(f"{self.name}: the {group} needs {fingers} fingers, and the flip-flop layout draws one")
        widths = {group: width for group, (width, _) in sizes.items()}
        self.drawn = {group: (width, 1) for group, width in widths.items()}
        self.widths = {group: (widths[f"{group} pull-down"], widths[f"{group} pull-up"]) for group in ("latch", "out")}
        self.rows = Rows(self.name, self.template, self.columns())
        self.sites = self.rows.sites
        t = self.template
        mos = sum(gate.n_nm * t.nmos_length + gate.p_nm * t.pmos_length for gate in map(self.rows.columns.__getitem__, self.rows.gates())) / 1e6
        return {"mos_um2": mos, "resistor_um2": 0.0, "capacitor_um2": 0.0}

    def columns(self):
        found = []
        for number, (left, right) in enumerate(self.pairs()):
            if number:
                found.append(Break())
            first = gate_columns(*left, mirrored=False)
            second = gate_columns(*right, mirrored=True)
            found += first + second[1:]
        return [Gate(entry[0], *self.widths[entry[1]]) if isinstance(entry, tuple) else entry for entry in found]

    # schematic
    def devices(self):
        """(name, drain, gate, source, bulk, model, w, l) of every device, read off the columns."""
        t, columns = self.template, self.rows.columns
        nmos, pmos = self.model("MN33"), self.model("MP33")
        inner, found = {}, []

        def net(index, row):
            column = columns[index]
            value = getattr(column, row)
            if value is None:
                value = inner.setdefault((index, row), f"{row}{len([key for key in inner if key[1] == row]) + 1}")
            return value

        for index in self.rows.gates():
            gate = columns[index]
            for row, model, width, length, rail in (("n", nmos, gate.n_nm, t.nmos_length, "VSS"), ("p", pmos, gate.p_nm, t.pmos_length, "VDD")):
                prefix = "XMN" if row == "n" else "XMP"
                found.append((f"{prefix}{index}", net(index - 1, row), gate.net, net(index + 1, row), rail, model, width, length))
        return found

    def generate_netlist(self, path):
        ports = " ".join(self.pins)
        lines = [f"* {self.name}, written by guvora from {self.spec_path.name}", f".subckt {self.name} {ports}"]
        for name, drain, gate, source, bulk, model, width, length in self.devices():
            lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width / 1000:g}u l={length / 1000:g}u ng=1 m=1")
        lines.append(f".ends {self.name}")
        path.write_text("\n".join(lines) + "\n")

    # layout
    def lane_y(self, net):
        """Centre of a net's Metal2 lane, in nm."""
        t, r = self.template, RULES
        side, number = LANES[net]
        pitch = r["M2.a"] + r["M2.b"]
        if side == "low":
            return t.nmos_top + 80 - (2 - number) * pitch
        return t.pmos_bottom + 100 + number * pitch

    def terminals(self):
        """Every place a net meets the wiring: (net, column, kind) with kind gate, n, p or both."""
        found = []
        for index, column in enumerate(self.rows.columns):
            if isinstance(column, Gate):
                found.append((column.net, index, "gate"))
            elif isinstance(column, Contact):
                if column.n == column.p:
                    found.append((column.n, index, "both"))
                    continue
                for row in ("n", "p"):
                    net = getattr(column, row)
                    if net is not None and net not in ("VDD", "VSS"):
                        found.append((net, index, row))
        return found

    def generate_layout(self, path):
        t, r, rows = self.template, RULES, self.rows
        canvas = self.frame()
        metal = rows.draw(canvas)
        x = rows.x
        half_via, via_cap = r["V1.a"] // 2, r["V1.c1"]
        wide = r["V1.a"] + 2 * r["V1.c"]
        wide += wide % 10
        half_wide = wide // 2
        contact = r["Cnt.a"]
        gate_bottom = t.well_edge - contact // 2
        gate_top = gate_bottom + contact

        # supplies
        for index, column in enumerate(rows.columns):
            if isinstance(column, Contact):
                if column.n == "VSS":
                    box = metal[(index, "n")]
                    canvas.box("Metal1", box[0], 0, box[2], box[3])
                if column.p == "VDD":
                    box = metal[(index, "p")]
                    canvas.box("Metal1", box[0], box[1], box[2], t.height)

        # gate contacts
        for index in rows.gates():
            rows.gate_contact(canvas, index, gate_bottom)

        # every terminal reaches its lane by a Metal1 column and a Via1
        lanes = {}
        for net, index, kind in self.terminals():
            if net not in LANES:
                if kind == "gate":
                    canvas.box("Metal1", x[index] - half_wide, gate_bottom - via_cap, x[index] + half_wide, gate_top + via_cap)
                elif kind == "both":
                    n_box, p_box = metal[(index, "n")], metal[(index, "p")]
                    canvas.box("Metal1", n_box[0], n_box[1], n_box[2], p_box[3])
                continue
            y = self.lane_y(net)
            v1, v2 = y - half_via, y + half_via
            if kind == "gate":
                low, high = gate_bottom - via_cap, gate_top + via_cap
            elif kind == "both":
                low, high = metal[(index, "n")][1], metal[(index, "p")][3]
            else:
                low, high = metal[(index, kind)][1], metal[(index, kind)][3]
            low, high = min(low, v1 - via_cap), max(high, v2 + via_cap)
            canvas.box("Metal1", x[index] - half_wide, low, x[index] + half_wide, high)
            canvas.box("Via1", x[index] - half_via, v1, x[index] + half_via, v2)
            lanes.setdefault(net, []).append(x[index])

        # lanes
        half_lane = max(r["V1.a"] + 2 * r["M2.c"], r["M2.a"]) // 2
        for net, places in lanes.items():
            y = self.lane_y(net)
            left, right = min(places) - half_via - r["M2.c1"], max(places) + half_via + r["M2.c1"]
            # a net of one terminal (FB of the core) gets a pad of the least Metal2 area for the cell that wires it
            short = -(-r["M2.d"] // (2 * half_lane)) - (right - left)
            if short > 0:
                short += short % 10
                left, right = left - short // 2, right + short // 2
            canvas.box("Metal2", left, y - half_lane, right, y + half_lane)

        # input pins over their gate contacts, output bar over the n-row
        bar_low, bar_high = t.well_edge - wide // 2, t.well_edge - wide // 2 + wide
        for pin, (net, *counts) in PIN_GATES.items():
            if pin not in self.pins:
                continue
            gates = [index for index in rows.gates() if rows.columns[index].net == net]
            chosen = [gates[count] for count in counts]
            left, right = x[min(chosen)] - half_wide, x[max(chosen)] + half_wide
            if len(chosen) == 1:
                index = chosen[0]
                left = x[index - 2] + half_wide + r["M1.b"]
                right = x[index + 2] - half_wide - r["M1.b"]
            self.check_tracks(pin, left, right)
            canvas.pin(pin, left, bar_low, right, bar_high)

        last = len(rows.columns) - 1
        supply = metal[(last - 2, "n")]
        left, right = supply[2] + r["M1.b"], self.width - r["M1.b"] // 2
        self.check_tracks("Q", left, right)
        q_box = metal[(last, "n")]
        y = (q_box[1] + q_box[3]) // 2
        canvas.pin("Q", left, y - half_wide, right, y - half_wide + wide)
        canvas.write(path)
