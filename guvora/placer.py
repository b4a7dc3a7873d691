"""The shared placer: columns of contacts and gates turned into devices on the template.

A generator lists its columns from left to right. Both rows hold every
column at the same x: a contact column joins the NMOS diffusion to one net
and the PMOS diffusion to another, a gate column crosses both rows with one
poly line, and a shared column is diffusion between two gates in series that
no contact reaches. The placer spaces the columns by the kit's rules, draws
diffusion, poly and contacts, and returns where everything lies, so that the
generator draws only its Metal1 wiring.

A split column is a gate column whose rows take different nets, as a
transmission gate or a clocked inverter needs. The poly of each row ends in
the N to P gap in a head that holds its own contact, the NMOS head on the
left of the column and the PMOS head on the right, so that a Metal1 column
from each head runs over its own row to a Via1. The placer keeps a split
column far enough from its neighbours for the heads, their Metal1 and their
vias.

A device of several fingers is a run of gate columns of one net with source
and drain contact columns between them, which fingers() writes out. The
gates of one input are joined by a poly strip in the N to P gap, so that one
gate contact serves them all, and Metal1 of a drain column crosses the gap
over the strip.
"""

from dataclasses import dataclass

from guvora import Error
from guvora.layout import snap
from guvora.rules import GRID, RULES


@dataclass(frozen=True)
class Contact:
    """Contacts on both rows; a row whose net is None is diffusion that no contact reaches."""

    n: str
    p: str


@dataclass(frozen=True)
class Gate:
    net: str
    n_nm: int
    p_nm: int


@dataclass(frozen=True)
class Split:
    n_net: str
    p_net: str
    n_nm: int
    p_nm: int


GATES = (Gate, Split)


def gate_net(column, row):
    """The net on the gate of a gate or split column in a row, n or p."""
    if isinstance(column, Split):
        return column.n_net if row == "n" else column.p_net
    return column.net


@dataclass(frozen=True)
class Shared:
    pass


@dataclass(frozen=True)
class Break:
    """A gap in the diffusion of both rows between two contact columns."""


def fingers(gate, count, source, drain):
    """Columns of one device of count fingers: source, gate, drain, gate, source and so on."""
    if not isinstance(count, int) or count < 1:
        raise Error(f"a device has a whole number of fingers from 1 up, not {count!r}")
    columns = [source]
    for number in range(count):
        columns += [gate, drain if number % 2 == 0 else source]
    return columns


def split(total_nm, count, least=RULES["Act.a"]):
    """Width of each of count equal fingers that together take total_nm, to the nearest grid step, and no less than least."""
    width = GRID * ((2 * total_nm + GRID * count) // (2 * GRID * count))
    return max(width, -(-least // GRID) * GRID)


def share(n, p, least=(RULES["Act.a"], RULES["Act.a"])):
    """Fingers and finger widths of one gate whose rows are sized apart.

    n and p are (finger width in nm, fingers) of the two rows. The gate takes
    the larger count, and each row's whole width is split over it; returns
    (fingers, n finger width, p finger width).
    """
    count = max(n[1], p[1])
    return count, split(n[0] * n[1], count, least[0]), split(p[0] * p[1], count, least[1])


def head_offset():
    """x of a split column's head centres from the column's centre: the two poly heads keep Gat.b apart."""
    return RULES["Cnt.a"] // 2 + RULES["Cnt.d"] + RULES["Gat.b"] // 2


def head_metal():
    """Half width of the Metal1 over a head, which takes a Via1 with its enclosure and covers the contact."""
    return max(RULES["V1.a"] // 2 + RULES["V1.c"], RULES["Cnt.a"] // 2)


def spacing(left, right, length):
    """Centre to centre distance of two neighbouring columns, in nm."""
    contact = RULES["Cnt.a"] // 2 + RULES["Cnt.f"] + length // 2
    end = RULES["Cnt.a"] // 2 + RULES["Cnt.c.digibnd"]
    shared = length // 2 + RULES["Gat.b1"] // 2
    # a head's Metal1 keeps M1.b from a contact column's Metal1, and its poly Gat.b from the
    # poly of a gate beyond a shared column, whose own heads may face it
    heads = head_offset() + 2 * head_metal() + RULES["M1.b"]
    beside_shared = head_offset() + RULES["Cnt.a"] // 2 + RULES["Cnt.d"] + RULES["Gat.b"] // 2
    pairs = {
        (Contact, Gate): contact,
        (Gate, Contact): contact,
        (Gate, Shared): shared,
        (Shared, Gate): shared,
        (Contact, Split): max(contact, heads),
        (Split, Contact): max(contact, heads),
        (Split, Shared): max(shared, beside_shared),
        (Shared, Split): max(shared, beside_shared),
        (Contact, Break): end + RULES["Act.b"] // 2,
        (Break, Contact): end + RULES["Act.b"] - RULES["Act.b"] // 2,
    }
    key = (type(left), type(right))
    if key not in pairs:
        raise Error(f"a {key[0].__name__.lower()} column cannot stand beside a {key[1].__name__.lower()} column")
    return pairs[key]


class Rows:
    """Columns placed on the template: x of each, cell width and the drawn devices."""

    def __init__(self, name, template, columns):
        self.name, self.template, self.columns = name, template, list(columns)
        if len(self.columns) < 3 or not isinstance(self.columns[0], Contact) or not isinstance(self.columns[-1], Contact):
            raise Error(f"{name}: a row starts and ends with a contact column and holds a gate")
        if RULES["Gat.b1"] % (2 * 5):
            raise Error("Gat.b1 cannot be halved on the grid")
        self.length = max(template.nmos_length, template.pmos_length)
        offsets = [0]
        for left, right in zip(self.columns, self.columns[1:]):
            offsets.append(offsets[-1] + spacing(left, right, self.length))
        end = RULES["Cnt.a"] // 2 + RULES["Cnt.c.digibnd"]
        active = offsets[-1] + 2 * end
        self.sites = -(-(active + RULES["Act.b"]) // template.site_width)
        self.width = self.sites * template.site_width
        self.active_left = snap((self.width - active) // 2)
        self.active_right = self.active_left + active
        self.x = [self.active_left + end + offset for offset in offsets]
        for index, column in enumerate(self.columns):
            if isinstance(column, GATES):
                for row, width, limit in (("n", column.n_nm, template.nmos_width), ("p", column.p_nm, template.pmos_width)):
                    if not RULES["Act.a"] <= width <= limit:
                        raise Error(f"{name}: the {row}-row gate {gate_net(column, row)} of column {index} is {width} nm wide, outside {RULES['Act.a']} to {limit} nm")
            if isinstance(column, Shared):
                left, right = self.columns[index - 1], self.columns[index + 1]
                for row in ("n", "p"):
                    if getattr(left, f"{row}_nm") != getattr(right, f"{row}_nm"):
                        # the wider diffusion would end inside the shared column, short of Act.c past its gate
                        raise Error(f"{name}: the {row}-row gates either side of the shared column {index} are {getattr(left, f'{row}_nm')} and {getattr(right, f'{row}_nm')} nm wide, not one width")
        if any(isinstance(column, Split) for column in self.columns):
            self.head_rows()

    def gates(self):
        return [index for index, column in enumerate(self.columns) if isinstance(column, GATES)]

    def widths(self, index, row):
        """Width of the diffusion under a column in a row: the narrower of its gates."""
        column = self.columns[index]
        if isinstance(column, GATES):
            return getattr(column, f"{row}_nm")
        neighbours = [self.columns[j] for j in (index - 1, index + 1) if 0 <= j < len(self.columns) and isinstance(self.columns[j], GATES)]
        return min(getattr(gate, f"{row}_nm") for gate in neighbours)

    def diffusion(self, index, row):
        """(bottom, top) of the diffusion under a column, in nm."""
        t, width = self.template, self.widths(index, row)
        if row == "n":
            return t.nmos_top - width, t.nmos_top
        return t.pmos_bottom, t.pmos_bottom + width

    def draw(self, canvas, bands=None):
        """Diffusion, poly and the contacts of every contact column.

        bands maps (column, row) to the (low, high) y in nm that its contacts
        must keep within, besides the diffusion. Returns the Metal1 box over
        the contacts of each (column, row) as (x1, y1, x2, y2).
        """
        t, bands = self.template, bands or {}
        reach, half = RULES["Cnt.c.digibnd"], RULES["Cnt.a"] // 2
        if 2 * RULES["Act.c"] <= 2 * RULES["Cnt.f"] + 2 * half or RULES["Act.c"] + RULES["Gat.d"] > 2 * RULES["Cnt.f"] + 2 * half:
            raise Error("Act.c and Gat.d leave no place for a step of diffusion inside a contact column")
        # A device's diffusion reaches Act.c past its gate into a contact column
        # between two gates, so that where two widths meet, the wider one ends
        # inside the column, Act.c past its own gate and beyond Gat.d from the
        # other; at the row ends it runs to the active edge.
        # Beside a split column the contact column stands further off, and the
        # diffusion runs past the contact column's centre by as much as it would
        # beside a plain gate.
        last = len(self.columns) - 1
        end = RULES["Cnt.a"] // 2 + RULES["Cnt.c.digibnd"]
        past = self.length // 2 + RULES["Act.c"] - spacing(Gate(None, 0, 0), Contact(None, None), self.length)
        for index in self.gates():
            left, right = self.x[index - 1], self.x[index + 1]
            if index - 1 == 0 or isinstance(self.columns[index - 2], Break):
                left = self.x[index - 1] - end
            elif isinstance(self.columns[index - 1], Contact):
                left = self.x[index - 1] - past
            if index + 1 == last or isinstance(self.columns[index + 2], Break):
                right = self.x[index + 1] + end
            elif isinstance(self.columns[index + 1], Contact):
                right = self.x[index + 1] + past
            n_bottom, n_top = self.diffusion(index, "n")
            p_bottom, p_top = self.diffusion(index, "p")
            canvas.box("Activ", left, n_bottom, right, n_top)
            canvas.box("Activ", left, p_bottom, right, p_top)
            x, ln, lp, ext = self.x[index], t.nmos_length, t.pmos_length, RULES["Gat.c"]
            if isinstance(self.columns[index], Split):
                canvas.box("GatPoly", x - ln // 2, n_bottom - ext, x + ln // 2, t.nmos_top + ext)
                canvas.box("GatPoly", x - lp // 2, t.pmos_bottom - ext, x + lp // 2, p_top + ext)
                continue
            canvas.box("GatPoly", x - ln // 2, n_bottom - ext, x + ln // 2, t.well_edge)
            canvas.box("GatPoly", x - lp // 2, t.well_edge, x + lp // 2, p_top + ext)

        metal = {}
        for index, column in enumerate(self.columns):
            if not isinstance(column, Contact):
                continue
            for row in ("n", "p"):
                if getattr(column, row) is None:
                    continue
                bottom, top = self.diffusion(index, row)
                low, high = bands.get((index, row), (bottom, top))
                low, high = max(low, bottom + reach), min(high, top - reach)
                if high - low < RULES["Cnt.a"]:
                    net = getattr(column, row)
                    raise Error(f"{self.name}: no contact fits on {net} in the {row} row of column {index} between {low} and {high} nm")
                x = self.x[index]
                x1, y1, x2, y2 = canvas.contacts(x - half, low, x + half, high)
                cap = RULES["M1.c1"]
                metal[(index, row)] = (x1, y1 - cap, x2, y2 + cap)

        # heads of the split columns, each with its contact, under metal keys (column, "n_gate") and (column, "p_gate")
        size, enclosure, offset, half = RULES["Cnt.a"], RULES["Cnt.d"], head_offset(), head_metal()
        for index in self.gates():
            if not isinstance(self.columns[index], Split):
                continue
            for row, (bottom, top), side in zip(("n", "p"), self.head_rows(), (-1, 1)):
                x = self.x[index] + side * offset
                canvas.box("GatPoly", x - size // 2 - enclosure, bottom - enclosure, x + size // 2 + enclosure, top + enclosure)
                canvas.box("Cont", x - size // 2, bottom, x + size // 2, top)
                cap = max(RULES["M1.c1"], RULES["V1.c"])
                metal[(index, f"{row}_gate")] = (x - half, bottom - cap, x + half, top + cap)
        return metal

    def head_rows(self):
        """(bottom, top) of the NMOS and of the PMOS head contact of a split column, in nm.

        The NMOS head keeps Gat.b below the PMOS poly's end and the PMOS head Gat.b
        above the NMOS poly's end; each contact keeps Cnt.e from the diffusion.
        """
        t, size, enclosure, ext, space = self.template, RULES["Cnt.a"], RULES["Cnt.d"], RULES["Gat.c"], RULES["Gat.b"]
        n_top = t.pmos_bottom - ext - space - enclosure
        p_bottom = t.nmos_top + ext + space + enclosure
        clear = max(RULES["Cnt.e"], enclosure + RULES["Gat.d"])
        if n_top - size < t.nmos_top + clear or p_bottom + size > t.pmos_bottom - clear:
            raise Error(f"{self.name}: the N to P gap of {t.np_gap} nm holds no head of a split column")
        return (n_top - size, n_top), (p_bottom, p_bottom + size)

    def join(self, canvas, indices, bottom):
        """A GatPoly strip across the N to P gap that joins the gate columns, around a gate contact whose lower edge is at bottom.

        The strip encloses the contact by Cnt.d and keeps Gat.d from both
        rows. It must not cross a gate of another net.
        """
        t, size, enclosure = self.template, RULES["Cnt.a"], RULES["Cnt.d"]
        indices = sorted(indices)
        nets = {self.columns[index].net for index in indices if isinstance(self.columns[index], Gate)}
        if len(nets) != 1 or any(not isinstance(self.columns[index], Gate) for index in indices):
            raise Error(f"{self.name}: columns {indices} are not gates of one net")
        crossed = [index for index in self.gates() if indices[0] < index < indices[-1] and index not in indices]
        if crossed:
            raise Error(f"{self.name}: a poly strip over columns {indices} would cross the gate of column {crossed[0]}")
        clear = max(RULES["Cnt.e"], enclosure + RULES["Gat.d"])
        if bottom < t.nmos_top + clear or bottom + size > t.pmos_bottom - clear:
            raise Error(f"{self.name}: a poly strip around a contact at {bottom} nm is nearer than Gat.d or Cnt.e to a diffusion")
        half = self.length // 2
        canvas.box("GatPoly", self.x[indices[0]] - half, bottom - enclosure, self.x[indices[-1]] + half, bottom + size + enclosure)

    def gate_contact(self, canvas, index, bottom):
        """One contact on the poly of a gate column, its lower edge at bottom, in the N to P gap."""
        t, size = self.template, RULES["Cnt.a"]
        if not isinstance(self.columns[index], Gate):
            raise Error(f"{self.name}: column {index} is not a gate")
        if bottom < t.nmos_top + RULES["Cnt.e"] or bottom + size > t.pmos_bottom - RULES["Cnt.e"]:
            raise Error(f"{self.name}: a gate contact at {bottom} nm is nearer than Cnt.e to a diffusion")
        x = self.x[index]
        canvas.box("Cont", x - size // 2, bottom, x + size // 2, bottom + size)
