"""The cell template: pdk/template.yaml, read and held against the kit's rules."""

from dataclasses import dataclass
from pathlib import Path

from guvora import ROOT, Error
from guvora.files import read_yaml
from guvora.rules import GRID, RULES

PATH = ROOT / "pdk" / "template.yaml"

KEYS = {
    "site": ["name", "width", "height"],
    "tracks": ["metal1", "metal2"],
    "rails": ["layer", "width"],
    "ties": ["height", "contact_pitch", "contact_offset"],
    "rated_length": ["nmos", "pmos"],
    "rows": ["nmos_margin", "pmos_margin", "np_gap", "nmos_width"],
    "nwell": ["top", "side"],
    "psd": ["side"],
    "oxide": ["side", "top", "bottom"],
    "digital_marker": ["side", "top", "bottom"],
    "boundary": None,
    "pins": ["layer", "metal2_tracks"],
    "tap": ["sites"],
}
TRACK_KEYS = ["direction", "pitch", "offset"]

# the generic names whose rated lengths the template's gates must meet
RATED = {"nmos": "MN33", "pmos": "MP33"}


def nm(value, where):
    """A length in um from the file, as whole nm on the kit's grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise Error(f"template: {where} is {value!r}, not a length in um")
    length = round(value * 1000)
    if abs(length - value * 1000) > 1e-6 or length % GRID:
        raise Error(f"template: {where} = {value} um is off the {GRID} nm grid")
    return length


@dataclass(frozen=True)
class Template:
    """Every template length in nm, and the heights that follow from them."""

    site_name: str
    site_width: int
    height: int
    metal1_pitch: int
    metal1_offset: int
    metal1_count: int
    metal2_pitch: int
    metal2_offset: int
    rail_width: int
    tie_height: int
    tie_contact_pitch: int
    tie_contact_offset: int
    nmos_length: int
    pmos_length: int
    nmos_margin: int
    pmos_margin: int
    np_gap: int
    nmos_width: int
    nwell_top: int
    nwell_side: int
    psd_side: int
    oxide_side: int
    oxide_top: int
    oxide_bottom: int
    marker_side: int
    marker_top: int
    marker_bottom: int
    pin_tracks: int
    tap_sites: int

    @property
    def nmos_bottom(self):
        return self.nmos_margin

    @property
    def nmos_top(self):
        return self.nmos_margin + self.nmos_width

    @property
    def well_edge(self):
        """NWell and pSD start here, halfway across the N to P gap."""
        return self.nmos_top + self.np_gap // 2

    @property
    def pmos_bottom(self):
        return self.nmos_top + self.np_gap

    @property
    def pmos_top(self):
        return self.height - self.pmos_margin

    @property
    def pmos_width(self):
        return self.pmos_top - self.pmos_bottom

    def metal2_tracks(self, width):
        """x of every Metal2 track over a cell of this width."""
        return list(range(self.metal2_offset, width, self.metal2_pitch))


def load(path=PATH):
    path = Path(path)
    data = read_yaml(path, "template")
    for key, inner in KEYS.items():
        if key not in data:
            raise Error(f"template: {path.name} has no {key}")
        if inner is None:
            continue
        if not isinstance(data[key], dict):
            raise Error(f"template: {key} in {path.name} is not a table")
        for name in inner:
            if name not in data[key]:
                raise Error(f"template: {path.name} has no {key}.{name}")
    for key in sorted(set(data) - set(KEYS)):
        raise Error(f"template: {path.name} has an unknown key {key}")
    for layer in ("metal1", "metal2"):
        for name in TRACK_KEYS:
            if not isinstance(data["tracks"][layer], dict) or name not in data["tracks"][layer]:
                raise Error(f"template: {path.name} has no tracks.{layer}.{name}")

    for layer, direction in (("metal1", "horizontal"), ("metal2", "vertical")):
        if data["tracks"][layer]["direction"] != direction:
            raise Error(f"template: tracks.{layer}.direction is {data['tracks'][layer]['direction']!r}; the rails need {direction} {layer} tracks")

    def get(key, name):
        return nm(data[key][name], f"{key}.{name}")

    tracks = data["tracks"]
    count = tracks["metal1"].get("count")
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise Error(f"template: tracks.metal1.count is {count!r}, not a whole number of tracks")
    sites = data["tap"]["sites"]
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise Error(f"template: tap.sites is {sites!r}, not a whole number of sites")
    pin_tracks = data["pins"]["metal2_tracks"]
    if not isinstance(pin_tracks, int) or isinstance(pin_tracks, bool) or pin_tracks < 1:
        raise Error(f"template: pins.metal2_tracks is {pin_tracks!r}, not a whole number of tracks")
    if data["rails"]["layer"] != "Metal1" or data["pins"]["layer"] != "Metal1":
        raise Error("template: rails and pins are drawn on Metal1")
    if data["boundary"] != "prBoundary":
        raise Error(f"template: boundary is {data['boundary']!r}, not prBoundary")
    name = data["site"]["name"]
    if not isinstance(name, str) or not name.isidentifier():
        raise Error(f"template: site.name {name!r} is not a LEF name")

    template = Template(
        site_name=name,
        site_width=get("site", "width"),
        height=get("site", "height"),
        metal1_pitch=nm(tracks["metal1"]["pitch"], "tracks.metal1.pitch"),
        metal1_offset=nm(tracks["metal1"]["offset"], "tracks.metal1.offset"),
        metal1_count=count,
        metal2_pitch=nm(tracks["metal2"]["pitch"], "tracks.metal2.pitch"),
        metal2_offset=nm(tracks["metal2"]["offset"], "tracks.metal2.offset"),
        rail_width=get("rails", "width"),
        tie_height=get("ties", "height"),
        tie_contact_pitch=get("ties", "contact_pitch"),
        tie_contact_offset=get("ties", "contact_offset"),
        nmos_length=get("rated_length", "nmos"),
        pmos_length=get("rated_length", "pmos"),
        nmos_margin=get("rows", "nmos_margin"),
        pmos_margin=get("rows", "pmos_margin"),
        np_gap=get("rows", "np_gap"),
        nmos_width=get("rows", "nmos_width"),
        nwell_top=get("nwell", "top"),
        nwell_side=get("nwell", "side"),
        psd_side=get("psd", "side"),
        oxide_side=get("oxide", "side"),
        oxide_top=get("oxide", "top"),
        oxide_bottom=get("oxide", "bottom"),
        marker_side=get("digital_marker", "side"),
        marker_top=get("digital_marker", "top"),
        marker_bottom=get("digital_marker", "bottom"),
        pin_tracks=pin_tracks,
        tap_sites=sites,
    )
    check(template)
    return template


def check(t):
    """Raise, naming every template value that breaks the rule it is meant to meet."""
    from guvora import pdk

    r = RULES
    layer = pdk.load()
    rated = {side: layer.device(name).rated_l_nm for side, name in RATED.items()}
    half_tie = t.tie_height // 2
    via_reach = r["V1.a"] // 2 + r["V1.c1"] + r["M1.b"] // 2
    # name, value, least value, reason
    limits = [
        ("rails.width", t.rail_width, max(r["M1.a"], r["Cnt.a"]), "M1.a and cover of the tie contacts"),
        ("ties.height", t.tie_height, r["Cnt.a"] + 2 * r["Cnt.c"], "Cnt.a with Cnt.c on both sides"),
        ("ties.contact_pitch", t.tie_contact_pitch, r["Cnt.a"] + r["Cnt.b"], "Cnt.a plus Cnt.b"),
        ("ties.contact_offset", t.tie_contact_offset, (r["Cnt.a"] + r["Cnt.b"]) // 2, "Cnt.b to the contact in the next cell"),
        ("rated_length.nmos", t.nmos_length, rated["nmos"], "the 3.3 V rating of MN33, SG13G2 Process Specification, section 2.4"),
        ("rated_length.pmos", t.pmos_length, rated["pmos"], "the 3.3 V rating of MP33, SG13G2 Process Specification, section 2.5"),
        ("rows.nmos_margin", t.nmos_margin, half_tie + r["pSD.c1"] + r["pSD.j1"], "tie, pSD.c1 and pSD.j1"),
        ("rows.pmos_margin", t.pmos_margin, half_tie + r["pSD.d1"] + r["pSD.i1"], "tie, pSD.d1 and pSD.i1"),
        ("rows.np_gap", t.np_gap, r["pSD.j1"] + r["pSD.i1"], "pSD.j1 plus pSD.i1"),
        ("rows.nmos_width", t.nmos_width, r["Act.a"], "Act.a"),
        ("PMOS row width", t.pmos_width, r["Act.a"], "Act.a"),
        ("nwell.top", t.nwell_top, half_tie + r["NW.e1"], "tie and NW.e1 inside DigiBnd"),
        ("nwell.side", t.nwell_side, r["NW.e1"], "NW.e1 inside DigiBnd"),
        ("psd.side", t.psd_side, 0, "pSD must reach the cell edge"),
        ("oxide.side", t.oxide_side, r["TGO.a"], "TGO.a over the ties, which run to the cell edge"),
        ("oxide.top", t.oxide_top, half_tie + r["TGO.a"], "tie and TGO.a"),
        ("oxide.bottom", t.oxide_bottom, half_tie + r["TGO.a"], "tie and TGO.a"),
        ("digital_marker.side", t.marker_side, t.oxide_side, "the oxide it covers"),
        ("digital_marker.top", t.marker_top, t.oxide_top, "the oxide it covers"),
        ("digital_marker.bottom", t.marker_bottom, t.oxide_bottom, "the oxide it covers"),
        ("pins.metal2_tracks", t.pin_tracks, 2, "two Metal2 tracks to every pin"),
        ("Metal2 track to the nearer cell edge", min(t.metal2_offset, t.site_width - t.metal2_offset), via_reach, "Via1 with V1.c1 and half of M1.b"),
    ]
    faults = [f"{name} {value / 1000:.3f} um is below {least / 1000:.3f} um ({reason})" for name, value, least, reason in limits if value < least]
    if t.site_width != t.metal2_pitch:
        faults.append(f"site.width {t.site_width / 1000:.3f} um is not the Metal2 pitch of {t.metal2_pitch / 1000:.3f} um")
    if t.height != t.metal1_pitch * t.metal1_count:
        faults.append(f"site.height {t.height / 1000:.3f} um is not {t.metal1_count} Metal1 tracks of {t.metal1_pitch / 1000:.3f} um")
    for name, offset, pitch in (("metal1", t.metal1_offset, t.metal1_pitch), ("metal2", t.metal2_offset, t.metal2_pitch)):
        if offset >= pitch:
            faults.append(f"tracks.{name}.offset {offset / 1000:.3f} um is not less than its pitch")
    # NWell and pSD start halfway across the gap, and gates are drawn about their centre
    for name, value in (("rows.np_gap", t.np_gap), ("rated_length.nmos", t.nmos_length), ("rated_length.pmos", t.pmos_length)):
        if value % (2 * GRID):
            faults.append(f"{name} {value / 1000:.3f} um cannot be halved on the {GRID} nm grid")
    if faults:
        raise Error("template: " + "; ".join(faults))
