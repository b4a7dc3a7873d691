"""What every cell generator shares: the spec file, the frame of the template."""

from pathlib import Path

from guvora import ROOT, Error, corners, sizing, template
from guvora.layout import Canvas
from guvora.rules import RULES
from guvora.session import Session

BUILD = Path("build")


class CellGenerator:
    """One cell family. Subclasses draw the devices; the frame is common."""

    pins = {}
    functions = {}
    sequential = None
    lef_class = "CORE"
    spec_name = None
    # sized from cells/NAME.sizes.yaml, the record that guvora loop writes; a
    # generator without a record is sized by the square law from its spec
    recorded = True

    def __init__(self, name, spec=None, layout_template=None, build=BUILD, session=None):
        self.name = name
        self.template = layout_template or template.load()
        self.spec_given = spec is not None
        self.spec_path = Path(spec) if spec else ROOT / "specs" / (self.spec_name or f"{name.lower()}.yaml")
        self.record_path = sizing.record_path(ROOT, name)
        self.build = Path(build)
        self.sites = None
        self.sizing = None
        self._session = session

    @property
    def session(self):
        """The PDK layer and tables, opened at the corner of the spec's delay target."""
        if self._session is None:
            self._session = Session("sg13g2", corner=sizing.CORNER, build=self.build)
        return self._session

    def model(self, generic):
        """The kit's model name of a generic device, through the map."""
        return self.session.device(generic).model

    # outputs
    def gds_path(self, build=BUILD):
        return Path(build) / "gds" / f"{self.name}.gds"

    def netlist_path(self, build=BUILD):
        return Path(build) / "spice" / f"{self.name}.spice"

    def size_circuit(self, spec=None, log=None, sizes=None):
        """Size the cell and place its columns. Returns MOS, resistor and capacitor area in um2.

        sizes maps each group to (finger width in nm, fingers). Without it, a
        spec given here or to the constructor, or a generator without a
        record, is sized by the square law; otherwise the record gives them.
        """
        if sizes is None:
            if spec is not None or self.spec_given or not self.recorded:
                sizes = self.square_law(spec, log)
            else:
                sizes = sizing.read_record(self.record_path, self.name, [group.name for group in self.groups()])
        self.sizes = dict(sizes)
        return self.apply(self.sizes)

    def square_law(self, spec=None, log=None):
        """The sizing loop of the square law on the generator's groups: {group: (finger width in nm, fingers)}."""
        targets = sizing.read_targets(spec or self.spec_path, self.name)
        corner = corners.select([sizing.CORNER])[0]
        self.sizing = sizing.size(self.session, corner, self.groups(), targets, log)
        return {name: (self.sizing.widths[name], self.sizing.fingers[name]) for name in self.sizing.widths}

    def groups(self):
        return []

    def apply(self, sizes):
        """Take the sizes and place the columns; returns the areas of size_circuit."""
        raise NotImplementedError

    def generate_netlist(self, path=None):
        raise NotImplementedError

    def generate_layout(self, path=None):
        raise NotImplementedError

    @property
    def width(self):
        return self.sites * self.template.site_width

    @property
    def area_um2(self):
        return self.width * self.template.height / 1e6

    def check_tracks(self, pin, left, right):
        """A pin's Metal1 from left to right must take a Via1, with its endcap, on the template's number of tracks."""
        reach = RULES["V1.a"] // 2 + RULES["V1.c1"]
        tracks = [x for x in self.template.metal2_tracks(self.width) if left + reach <= x <= right - reach]
        if len(tracks) < self.template.pin_tracks:
            raise Error(f"{self.name}: pin {pin} reaches {len(tracks)} Metal2 tracks, fewer than {self.template.pin_tracks}")

    def reach_tracks(self, pin, left, right):
        """A bar from left to right stretched, nearest track first, until it reaches the template's number of tracks.

        The bar keeps half of M1.b from the cell's sides. Returns (left, right).
        """
        reach, edge = RULES["V1.a"] // 2 + RULES["V1.c1"], RULES["M1.b"] // 2
        tracks = [x for x in self.template.metal2_tracks(self.width) if edge <= x - reach and x + reach <= self.width - edge]
        while True:
            inside = [x for x in tracks if left + reach <= x <= right - reach]
            outside = [x for x in tracks if x not in inside]
            if len(inside) >= self.template.pin_tracks or not outside:
                break
            nearest = min(outside, key=lambda x: (max(left - (x - reach), x + reach - right), x))
            left, right = min(left, nearest - reach), max(right, nearest + reach)
        self.check_tracks(pin, left, right)
        return left, right

    def frame(self):
        """A canvas holding rails, ties, wells, implants, oxide, marker and boundary."""
        t, width, height = self.template, self.width, self.template.height
        canvas = Canvas(self.name)
        canvas.box("prBoundary", 0, 0, width, height)
        half_rail, half_tie = t.rail_width // 2, t.tie_height // 2

        # rails
        canvas.pin("VSS", 0, -half_rail, width, half_rail, at=(width // 2, 0))
        canvas.pin("VDD", 0, height - half_rail, width, height + half_rail, at=(width // 2, height))

        # substrate tie under VSS, NWell tie under VDD
        for y in (0, height):
            canvas.box("Activ", 0, y - half_tie, width, y + half_tie)
            size = RULES["Cnt.a"]
            for x in range(t.tie_contact_offset, width, t.tie_contact_pitch):
                canvas.box("Cont", x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        spill = RULES["pSD.c1"]
        canvas.box("pSD", -t.psd_side, -half_tie - spill, width + t.psd_side, half_tie + spill)

        # PMOS region
        canvas.box("NWell", -t.nwell_side, t.well_edge, width + t.nwell_side, height + t.nwell_top)
        canvas.box("pSD", -t.psd_side, t.well_edge, width + t.psd_side, height - half_tie - RULES["pSD.d1"])

        # oxide and marker
        canvas.box("ThickGateOx", -t.oxide_side, -t.oxide_bottom, width + t.oxide_side, height + t.oxide_top)
        canvas.box("DigiBnd", -t.marker_side, -t.marker_bottom, width + t.marker_side, height + t.marker_top)
        return canvas


def check_lanes(cell, segments):
    """Refuse two nets whose Metal2 boxes on one horizontal lane overlap or lie nearer than M2.b.

    segments are (net, lane y, left, right) of the drawn boxes, in nm. Boxes
    of one net may touch or overlap.
    """
    space, lanes = RULES["M2.b"], {}
    for net, y, left, right in segments:
        if not left < right:
            raise Error(f"{cell}: the Metal2 box of {net} on the lane at y {y} nm runs from {left} to {right} nm")
        lanes.setdefault(y, []).append((left, right, net))

    for y, boxes in sorted(lanes.items()):
        boxes.sort()
        for number, (left, right, net) in enumerate(boxes):
            for other_left, _, other in boxes[number + 1:]:
                gap = other_left - right
                if gap >= space:
                    break
                if other == net:
                    continue
                if gap < 0:
                    how = "overlap"
                elif gap == 0:
                    how = "touch"
                else:
                    how = f"lie {gap} nm apart, under M2.b ({space} nm),"
                raise Error(f"{cell}: nets {net} and {other} {how} on the Metal2 lane at y {y} nm")


def pin_gates(cell, rows, net, counts):
    """Indices of the gate columns of net that a pin takes, each by its count from the left, from 0.

    A column is a gate of net when its net, or for split poly its n_net or
    p_net, is net.
    """
    found = [index for index, column in enumerate(rows.columns) if any(hasattr(column, name) and getattr(column, name) == net for name in ("net", "n_net", "p_net"))]
    if not counts:
        raise Error(f"{cell}: the pin of {net} takes no gate")
    chosen = []
    for count in counts:
        if not isinstance(count, int) or count < 0:
            raise Error(f"{cell}: the pin of {net} takes gate {count!r}, which is no count from 0")
        if count >= len(found):
            have = f"{len(found)} gate" + ("" if len(found) == 1 else "s")
            raise Error(f"{cell}: the pin of {net} takes gate {count} of {net} from the left, counted from 0, and the cell has {have} of {net}")
        chosen.append(found[count])
    return chosen
