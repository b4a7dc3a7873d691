"""The flip-flop family: a master-slave D flip-flop of clocked inverters and transmission gates with asynchronous clear.

CLK drives one local inverter (clk_n), and a second gives clk_p, so the pin
sees one inverter's gates and the clock's energy does not depend on the
stored value. D enters on the gates of an input inverter (d_n), so that no
input pin touches a diffusion. A clocked inverter passes d_n into the master
while CLK is low, and the master holds through a NAND of RESET_B and a
clocked inverter while CLK is high. A transmission gate passes master_n into
the slave while CLK is high, and the slave holds through an inverter and a
clocked NAND of RESET_B while CLK is low. RESET_B low forces master_n and
slave_n to 1 at either clock level, so a CLK rise during the clear passes the
value that the slave already holds. The slave's reset pull-up is not clocked.
Q is inverted from slave_n by its own inverter, outside the loop.

The clocked devices put clk_n on one row and clk_p on the other, so they are
split-poly columns of the placer. Nets run on Metal2 lanes below and above
the gap between the rows and reach their terminals by Metal1 columns.
"""

from guvora import Error, sizing
from guvora.cells.base import CellGenerator, check_lanes, pin_gates
from guvora.placer import Break, Contact, Gate, Rows, Shared, Split, gate_net, head_offset
from guvora.rules import GRID, RULES

# shares of the CLK to Q delay: the output inverter's, each clock inverter's,
# and the rest for the transmission gate's stage, which the master's NAND drives
OUTPUT_SHARE = 0.36
CLOCK_SHARE = 0.23
LATCH_SHARE = 1 - OUTPUT_SHARE - 2 * CLOCK_SHARE

# Widths in nm (NMOS, PMOS) of the devices off the CLK to Q path, which load a
# clock phase or a storage node and are held small for the clock's energy: the
# slave's clocked NAND and the slave node's inverter at HOLD, and the input
# inverter and the master's two clocked inverters at INPUT, which the master
# needs to capture D after a CLK low phase of 0.8 ns at the slow corner and to
# hold against a strike as well as slave_n does.
HOLD = (360, 500)
INPUT = (450, 800)

SUPPLY = ("VSS", "VDD")

# groups of columns left to right, with a diffusion break between groups: a
# contact is (NMOS net, PMOS net), a gate (net, sizing group), a split column
# ("split", NMOS gate, PMOS gate, sizing group), and "shared" is diffusion
# between two gates in series that no contact reaches
CLOCK = [("clk_n", "clk_n"), ("CLK", "clock"), SUPPLY, ("clk_n", "clock"), ("clk_p", "clk_p")]
MASTER = [
    ("d_n", "d_n"), ("D", "input"), SUPPLY, ("d_n", "input"), "shared", ("split", "clk_n", "clk_p", "input"), ("master", "master"),
    ("split", "clk_p", "clk_n", "input"), "shared", ("master_n", "input"), SUPPLY, ("RESET_B", "latch"), (None, "master_n"), ("master", "latch"), ("master_n", "VDD"),
]
SLAVE = [
    ("master_n", "master_n"), ("split", "clk_p", "clk_n", "clock"), ("slave_n", "slave_n"), ("split", "clk_n", "clk_p", "hold"), "shared",
    ("slave", "hold"), (None, "VDD"), ("RESET_B", "hold"), ("VSS", "slave_n"),
]
OUTPUT = [("slave", "slave"), ("slave_n", "hold"), SUPPLY, ("slave_n", "out"), ("Q", "Q")]
# with feedback from an input, the slave's holding NAND takes FB and the slave
# node's inverter goes; Q's inverter is then the slave's only output
OUTPUT_FB = [SUPPLY, ("slave_n", "out"), ("Q", "Q")]

GROUPS = ("out", "clock", "latch", "input", "hold")

# Metal2 lane of each net. A terminal that cannot reach the first lane (an
# NMOS contact below a PMOS contact of another net, or a PMOS contact above an
# NMOS one) takes the second, and the gate or crossing contact of the net
# nearest to it joins both.
LANES = {
    "clk_n": (("high", 1), ("low", 1)),
    "clk_p": (("high", 2),),
    "master": (("high", 3),),
    "RESET_B": (("high", 4),),
    "d_n": (("high", 0), ("low", 1)),
    "master_n": (("high", 0), ("low", 0)),
    "slave_n": (("high", 0),),
    "slave": (("low", 1),),
    "FB": (("low", 1),),
}

# input pins drawn as bars over the gate contacts of these gates, found by net and count from the left
PIN_GATES = {"D": ("D", 0), "CLK": ("CLK", 0), "RESET_B": ("RESET_B", 0)}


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
            # the slave's holding NAND takes FB in place of the slave node, so a copy of a
            # triplicated flip-flop holds the filtered vote instead of its own state
            self.pins = {**self.pins, "FB": "INPUT"}
            self.storage = {"master": ("master", "master_n"), "slave": ("Q", "slave_n")}

    def groups_of_columns(self):
        if self.feedback == "keeper":
            return [MASTER, CLOCK, SLAVE, OUTPUT]
        return [MASTER, CLOCK, [(("FB",) + entry[1:] if entry[0] == "slave" else entry) for entry in SLAVE], OUTPUT_FB]

    # sizing
    def gate_load(self, result, *groups):
        """Gate capacitance of one device pair of each group, by the square law's estimate, in F."""
        t = self.template
        n, p = self.session.device("MN33"), self.session.device("MP33")
        widths = {group: (result.total_nm(f"{group} pull-down"), result.total_nm(f"{group} pull-up")) for group in ("out", "clock", "latch")}
        widths["hold"], widths["input"] = HOLD, INPUT
        return sum(n.gate_capacitance(widths[group][0], t.nmos_length) + p.gate_capacitance(widths[group][1], t.pmos_length) for group in groups)

    def clock_load(self, result):
        """clk_n: the second clock inverter, the transmission gate and the clocked gates of the master's input and both feedbacks."""
        return self.gate_load(result, "clock", "clock", "input", "input", "hold")

    def slave_load(self, result):
        """slave_n: the output inverter and the slave node's inverter."""
        return self.gate_load(result, "out", "hold")

    def groups(self):
        t = self.template
        return [
            sizing.Group("out pull-down", "MN33", t.nmos_length, "fall", finger_nm=t.nmos_width, share=OUTPUT_SHARE),
            sizing.Group("out pull-up", "MP33", t.pmos_length, "rise", finger_nm=t.pmos_width, share=OUTPUT_SHARE),
            sizing.Group("clock pull-down", "MN33", t.nmos_length, "rise", finger_nm=t.nmos_width, share=CLOCK_SHARE, load=self.clock_load),
            sizing.Group("clock pull-up", "MP33", t.pmos_length, "fall", finger_nm=t.pmos_width, share=CLOCK_SHARE, load=self.clock_load),
            sizing.Group("latch pull-down", "MN33", t.nmos_length, "rise", series=2, finger_nm=t.nmos_width, share=LATCH_SHARE, load=self.slave_load),
            sizing.Group("latch pull-up", "MP33", t.pmos_length, "fall", series=2, finger_nm=t.pmos_width, share=LATCH_SHARE, load=self.slave_load),
        ]

    def apply(self, sizes):
        """The output, clock and latch groups at their sizes, and the hold devices at theirs. Returns MOS, resistor and capacitor area in um2."""
        for group, (_, fingers) in sizes.items():
            if fingers > 1:
                raise Error(f"{self.name}: the {group} needs {fingers} fingers, and the flip-flop layout draws one")
        widths = {group: width for group, (width, _) in sizes.items()}
        self.drawn = {group: (width, 1) for group, width in widths.items()}
        self.widths = {group: (widths[f"{group} pull-down"], widths[f"{group} pull-up"]) for group in ("out", "clock", "latch")}
        self.widths["hold"] = HOLD
        self.widths["input"] = INPUT
        self.rows = Rows(self.name, self.template, self.columns())
        self.sites = self.rows.sites
        t = self.template
        mos = sum(column.n_nm * t.nmos_length + column.p_nm * t.pmos_length for column in map(self.rows.columns.__getitem__, self.rows.gates())) / 1e6
        return {"mos_um2": mos, "resistor_um2": 0.0, "capacitor_um2": 0.0}

    def columns(self):
        found = []
        for number, group in enumerate(self.groups_of_columns()):
            if number:
                found.append(Break())
            for entry in group:
                found.append(self.column(entry))
        return found

    def column(self, entry):
        if entry == "shared":
            return Shared()
        if entry[0] == "split":
            return Split(entry[1], entry[2], *self.widths[entry[3]])
        if entry[1] in GROUPS:
            return Gate(entry[0], *self.widths[entry[1]])
        return Contact(*entry)

    # schematic
    def devices(self):
        """(name, drain, gate, source, bulk, model, w, l) of every device, read off the columns."""
        t, columns = self.template, self.rows.columns
        nmos, pmos = self.model("MN33"), self.model("MP33")
        inner, found = {}, []

        def net(index, row):
            column = columns[index]
            value = getattr(column, row, None)
            if value is None:
                value = inner.setdefault((index, row), f"{row}{len([key for key in inner if key[1] == row]) + 1}")
            return value

        for index in self.rows.gates():
            gate = columns[index]
            for row, model, width, length, rail in (("n", nmos, gate.n_nm, t.nmos_length, "VSS"), ("p", pmos, gate.p_nm, t.pmos_length, "VDD")):
                prefix = "XMN" if row == "n" else "XMP"
                found.append((f"{prefix}{index}", net(index - 1, row), gate_net(gate, row), net(index + 1, row), rail, model, width, length))
        return found

    def generate_netlist(self, path):
        ports = " ".join(self.pins)
        lines = [f"* {self.name}, written by guvora from {self.spec_path.name}", f".subckt {self.name} {ports}"]
        for name, drain, gate, source, bulk, model, width, length in self.devices():
            lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width / 1000:g}u l={length / 1000:g}u ng=1 m=1")
        lines.append(f".ends {self.name}")
        path.write_text("\n".join(lines) + "\n")

    # layout
    def lane_y(self, lane):
        """Centre of a Metal2 lane, in nm: low lanes from the top of the NMOS row down, high lanes from the bottom of the PMOS row up."""
        t, r = self.template, RULES
        side, number = lane
        pitch = r["M2.a"] + r["M2.b"]
        if side == "low":
            return t.nmos_top - 330 - number * pitch
        return t.pmos_bottom + 100 + number * pitch

    def terminals(self, bars):
        """Every place a net meets the wiring: (net, column, kind, x) with kind gate, n, p, both, or n_gate and p_gate for the heads of a split column.

        A contact column of one net on both rows crosses the gap as kind both,
        unless a pin's bar lies over it, when its rows are kinds n and p.
        """
        found, x = [], self.rows.x
        offset = head_offset()
        for index, column in enumerate(self.rows.columns):
            if isinstance(column, Gate):
                found.append((column.net, index, "gate", x[index]))
            elif isinstance(column, Split):
                found.append((column.n_net, index, "n_gate", x[index] - offset))
                found.append((column.p_net, index, "p_gate", x[index] + offset))
            elif isinstance(column, Contact):
                covered = any(left < x[index] < right for left, right in bars.values())
                if column.n == column.p and not covered:
                    found.append((column.n, index, "both", x[index]))
                    continue
                for row in ("n", "p"):
                    net = getattr(column, row)
                    if net is not None and net not in SUPPLY:
                        found.append((net, index, row, x[index]))
        return found

    def assign(self, terminals):
        """{(net, column, kind): [lanes]}: each terminal's lanes, the second lane of a net joined by its nearest terminal that reaches both."""
        reaches = {"n": ("low",), "p": ("high",)}
        chosen = {}
        for net, index, kind, x in terminals:
            if net not in LANES and [name for name, *_ in terminals].count(net) == 1:
                chosen[(net, index, kind)] = []
                continue
            if net not in LANES:
                raise Error(f"{self.name}: net {net} has no Metal2 lane")
            sides = reaches.get(kind, ("low", "high"))
            lanes = [lane for lane in LANES[net] if lane[0] in sides]
            if not lanes:
                raise Error(f"{self.name}: the {kind} terminal of {net} in column {index} reaches none of its lanes")
            chosen[(net, index, kind)] = [lanes[0]]
        for net, lanes in LANES.items():
            for second in lanes[1:]:
                alone = [(index, x) for (name, index, kind, x) in terminals if name == net and chosen[(name, index, kind)] == [second]]
                if not alone:
                    continue
                joiners = [(abs(x - alone[0][1]), name, index, kind) for name, index, kind, x in terminals if name == net and kind not in ("n", "p")]
                if not joiners:
                    raise Error(f"{self.name}: nothing joins the lanes of {net}")
                _, name, index, kind = min(joiners)
                chosen[(name, index, kind)] = [lane for lane in lanes if lane in (chosen[(name, index, kind)][0], second)]
        return chosen

    def pin_bars(self, wide):
        """{pin: (left, right)} of each input's Metal1 bar in the gap: over its gate and the columns either side, to the next Metal1 in the gap or the cell's edge."""
        rows, x, r = self.rows, self.rows.x, RULES
        bars = {}
        for pin, (net, *counts) in PIN_GATES.items():
            index = pin_gates(self.name, rows, net, counts)[0]

            def edge(step):
                found = index + 2 * step
                while 0 <= found < len(rows.columns) and isinstance(rows.columns[found], (Break, Shared)):
                    found += step
                if not 0 <= found < len(rows.columns):
                    return r["M1.b"] // 2 if step < 0 else self.width - r["M1.b"] // 2
                return x[found] - step * (wide // 2 + r["M1.b"])

            bars[pin] = (edge(-1), edge(1))
        return bars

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

        # gate contacts, the two gates of slave_n on one poly strip and one contact
        joined = [index for index in rows.gates() if isinstance(rows.columns[index], Gate) and rows.columns[index].net == "slave_n"]
        for index in rows.gates():
            if isinstance(rows.columns[index], Gate) and index not in joined[1:]:
                rows.gate_contact(canvas, index, gate_bottom)
        if len(joined) > 1:
            rows.join(canvas, joined, gate_bottom)

        # every terminal reaches its lanes by a Metal1 column and a Via1 on each
        bars = self.pin_bars(wide)
        terminals = self.terminals(bars)
        lanes = self.assign(terminals)
        places = {}
        for net, index, kind, at in terminals:
            if kind == "gate":
                low, high = gate_bottom - via_cap, gate_top + via_cap
            elif kind == "both":
                low, high = metal[(index, "n")][1], metal[(index, "p")][3]
            else:
                low, high = metal[(index, kind)][1], metal[(index, kind)][3]
            # the second gate of slave_n is reached through the poly strip
            if index in joined[1:]:
                continue
            for lane in lanes[(net, index, kind)]:
                y = self.lane_y(lane)
                low, high = min(low, y - half_via - via_cap), max(high, y + half_via + via_cap)
                canvas.box("Via1", at - half_via, y - half_via, at + half_via, y + half_via)
                places.setdefault((net, lane), []).append(at)
            # a short column is stretched away from the gap to the least Metal1 area
            need = -(-r["M1.d"] // (wide * GRID)) * GRID
            if high - low < need:
                low, high = (high - need, high) if kind == "n" else (low, low + need)
            canvas.box("Metal1", at - half_wide, low, at + half_wide, high)

        # lanes
        half_lane = max(r["V1.a"] + 2 * r["M2.c"], r["M2.a"]) // 2
        segments = []
        for (net, lane), found in sorted(places.items()):
            y = self.lane_y(lane)
            left, right = min(found) - half_via - r["M2.c1"], max(found) + half_via + r["M2.c1"]
            # a net of one terminal (FB of the core) gets a pad of the least Metal2 area for the cell that wires it
            short = -(-r["M2.d"] // (2 * half_lane)) - (right - left)
            if short > 0:
                short += short % 10
                left, right = left - short // 2, right + short // 2
            segments.append((net, y, left, right))
        check_lanes(self.name, segments)
        for net, y, left, right in segments:
            canvas.box("Metal2", left, y - half_lane, right, y + half_lane)

        # input pins over their gate contacts, output bar over the n-row
        bar_low, bar_high = t.well_edge - wide // 2, t.well_edge - wide // 2 + wide
        for pin, (left, right) in bars.items():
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
