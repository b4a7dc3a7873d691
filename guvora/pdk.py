"""The PDK layer: kit devices, generic names and the mapping strategies."""

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from guvora import ROOT, Error, corners, kit
from guvora.files import read_yaml

FOLDER = ROOT / "pdk"
STRATEGIES = ("strict", "next-higher")
EPSILON_0 = 8.8541878e-12

# generic families: the device kind and polarity that each one stands for
FAMILIES = {
    "MN": ("mos", "n"),
    "MP": ("mos", "p"),
    "NPN": ("bipolar", "npn"),
    "RS": ("resistor", None),
    "RP": ("resistor", None),
    "RH": ("resistor", None),
}
NAME = re.compile(r"^(MN|MP|NPN|RS|RP|RH)(\d\d)?$")

KEYS = {
    "mos": {"kind", "polarity", "tech", "w_um", "l_um", "class_v", "max_v", "rated_l_um", "tox_nm", "overlap_ff_um", "library", "sections"},
    "bipolar": {"kind", "polarity", "tech", "w_um", "l_um", "library", "sections"},
    "resistor": {"kind", "tech", "w_um", "l_um", "sheet_ohm", "library", "sections"},
}

# the keys of sg13g2_tech.json that hold W and L limits, after the device's prefix
TECH_KEYS = {
    "mos": {"w": ("minW", "maxW"), "l": ("minL", "maxL")},
    "resistor": {"w": ("minW", "maxW"), "l": ("minL", "maxL")},
    "bipolar": {"w": ("minWE", "maxWE"), "l": ("minLE", "maxLE")},
}


@dataclass(frozen=True)
class Device:
    model: str
    kind: str
    polarity: str
    w_nm: tuple
    l_nm: tuple
    library: str
    sections: dict
    class_v: float = None
    max_v: float = None
    rated_l_nm: int = None
    tox_nm: float = None
    overlap_f_per_m: float = None
    sheet_ohm: float = None

    @property
    def cox_f_per_m2(self):
        """Oxide capacitance per area, 3.9 eps0 / tox, as the Process Specification's condition A.x defines tox."""
        return 3.9 * EPSILON_0 / (self.tox_nm * 1e-9)

    def gate_capacitance(self, w_nm, l_nm):
        """The square law's gate load of one device in F: channel W L Cox and the overlap at both ends."""
        w, l = w_nm * 1e-9, l_nm * 1e-9
        return w * l * self.cox_f_per_m2 + 2 * w * self.overlap_f_per_m

    def section(self, corner):
        return self.sections[corner.short]

    def describe(self):
        """Lines of facts, as guvora map prints them."""
        kind = {"mos": f"MOS, {self.polarity}-channel", "bipolar": "bipolar, npn", "resistor": "resistor"}[self.kind]
        lines = [f"  kind      {kind}"]
        if self.class_v is not None:
            lines.append(f"  class     {self.class_v:g} V nominal, {self.max_v:g} V maximum")
        prefix = "emitter " if self.kind == "bipolar" else ""
        lines.append(f"  {prefix + 'W':9} {um(self.w_nm[0])} to {um(self.w_nm[1])} um")
        rated = f", rated at {self.max_v:g} V from {um(self.rated_l_nm)} um" if self.rated_l_nm is not None else ""
        lines.append(f"  {prefix + 'L':9} {um(self.l_nm[0])} to {um(self.l_nm[1])} um{rated}")
        if self.tox_nm is not None:
            lines.append(f"  gate      tox {self.tox_nm:g} nm ({self.cox_f_per_m2 * 1e3:.2f} fF/um2), overlap {self.overlap_f_per_m * 1e9:g} fF/um")
        if self.sheet_ohm is not None:
            lines.append(f"  sheet     {self.sheet_ohm:g} ohm/sq")
        sections = ", ".join(f"{section} at {corner}" for corner, section in self.sections.items())
        lines.append(f"  models    {self.library}: {sections}")
        return lines


@dataclass(frozen=True)
class Mapping:
    name: str
    generic: str
    device: Device
    outcome: str
    note: str = ""


class Refused(Error):
    """A mapping that the strategy does not allow; the command line exits with 3."""


@dataclass
class Pdk:
    name: str
    path: Path
    devices: dict
    names: dict = field(default_factory=dict)

    def device(self, generic):
        """The kit device of a generic name of the map."""
        if generic not in self.names:
            raise Error(f"{generic} is not in the map of {self.path.name}")
        return self.devices[self.names[generic]]

    def libraries(self, corner):
        """(library, section) of every device at a corner, each pair once, in table order."""
        pairs = []
        for device in self.devices.values():
            pair = (device.library, device.section(corner))
            if pair not in pairs:
                pairs.append(pair)
        return pairs

    def map(self, generic, strategy="strict"):
        if strategy not in STRATEGIES:
            raise Error(f"unknown strategy {strategy}; choose {' or '.join(STRATEGIES)}")
        family, wanted = parse(generic)
        if generic in self.names:
            return Mapping(generic, generic, self.device(generic), "exact")
        if wanted is None:
            raise Error(f"{generic} is not in the map of {self.path.name}")
        entries = [entry for entry in self.names if parse(entry)[0] == family]
        devices = [(entry, self.device(entry)) for entry in entries]
        for entry, device in devices:
            if device.class_v is not None and device.class_v <= wanted <= device.max_v:
                return Mapping(generic, entry, device, "exact")
        higher = sorted((device.class_v, entry, device) for entry, device in devices if device.class_v is not None and device.class_v > wanted)
        if not higher:
            top = max((device.max_v for _, device in devices if device.max_v is not None), default=None)
            reach = f"the highest is {top:.1f} V" if top is not None else "the map has none"
            raise Refused(f"{generic} is refused under every strategy: no {family} device of {wanted:.1f} V or more exists ({reach})")
        class_v, entry, device = higher[0]
        note = f"promoted from the {wanted:.1f} V class to the {class_v:.1f} V class of {entry}, because no {wanted:.1f} V device exists"
        if strategy == "strict":
            raise Refused(f"{generic} is refused by strategy strict: no {family} device of the {wanted:.1f} V class exists, and next-higher would take {entry} ({device.model}, {class_v:.1f} V)")
        return Mapping(generic, entry, device, "promoted", note)


def um(value_nm):
    return f"{value_nm / 1000:g}"


def parse(generic):
    """MN18 as ('MN', 1.8); a name without a class suffix as (family, None)."""
    match = NAME.match(generic or "")
    if not match:
        raise Error(f"unknown generic name {generic!r}; names are {', '.join(FAMILIES)} with an optional class such as 33")
    family, suffix = match.groups()
    if suffix and FAMILIES[family][0] != "mos":
        raise Error(f"{generic}: a {FAMILIES[family][0]} has no voltage class")
    return family, int(suffix) / 10 if suffix else None


def path_of(name):
    if not re.fullmatch(r"[a-z0-9_]+", name or ""):
        raise Error(f"{name!r} is not a PDK name")
    path = FOLDER / f"{name}.yaml"
    if not path.is_file():
        raise Error(f"no PDK {name}: pdk/{name}.yaml does not exist")
    return path


def load(name="sg13g2", path=None):
    path = Path(path) if path else path_of(name)
    data = read_yaml(path, "PDK")
    unknown = set(data) - {"devices", "map"}
    if unknown:
        raise Error(f"{path.name}: unknown key {sorted(unknown)[0]}")
    if not isinstance(data.get("devices"), dict) or not data["devices"]:
        raise Error(f"{path.name} has no devices table")
    if not isinstance(data.get("map"), dict) or not data["map"]:
        raise Error(f"{path.name} has no map table")
    tech = tech_params()
    devices = {model: device(model, entry, path, tech) for model, entry in data["devices"].items()}
    pdk = Pdk(name, path, devices)
    pdk.names = check_map(data["map"], devices, path)
    return pdk


def tech_params():
    path = kit.root() / kit.TECH_JSON
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError):
        raise Error(f"cannot read the device limits from {path}") from None


def device(model, entry, path, tech):
    where = f"{path.name}: device {model}"
    if not isinstance(entry, dict):
        raise Error(f"{where} is not a table")
    kind = entry.get("kind")
    if kind not in KEYS:
        raise Error(f"{where} has kind {kind!r}, not one of {', '.join(KEYS)}")
    missing = KEYS[kind] - set(entry)
    extra = set(entry) - KEYS[kind]
    if missing:
        raise Error(f"{where} has no {sorted(missing)[0]}")
    if extra:
        raise Error(f"{where} has the unknown key {sorted(extra)[0]}")

    # limits, held against the kit
    limits = {}
    for axis in ("w", "l"):
        pair = entry[f"{axis}_um"]
        if not isinstance(pair, list) or len(pair) != 2:
            raise Error(f"{where}: {axis}_um must be [min, max]")
        low, high = (length(value, f"{where} {axis}_um") for value in pair)
        if low > high:
            raise Error(f"{where}: {axis}_um runs from {pair[0]} down to {pair[1]}")
        for value, key in zip((low, high), TECH_KEYS[kind][axis]):
            name = f"{entry['tech']}_{key}"
            if name not in tech:
                raise Error(f"{where}: the kit's {kit.TECH_JSON.rsplit('/', 1)[-1]} has no {name}")
            if kit.nm(tech[name], name) != value:
                raise Error(f"{where}: {axis}_um gives {um(value)} um where the kit's {name} is {tech[name]}")
        limits[axis] = (low, high)

    # model library and its sections
    library = entry["library"]
    models = kit.root() / "libs.tech" / "ngspice" / "models" / str(library)
    if not models.is_file():
        raise Error(f"{where}: the kit has no model library {library}")
    sections = entry["sections"]
    if not isinstance(sections, dict) or not all(isinstance(value, str) and value for value in sections.values()):
        raise Error(f"{where}: sections must map each corner to a section name")
    for corner in corners.load():
        if corner.short not in sections:
            raise Error(f"{where} has no model section for {corner.short}")

    facts = {}
    if kind == "mos":
        if entry["polarity"] not in ("n", "p"):
            raise Error(f"{where} has polarity {entry['polarity']!r}, not n or p")
        class_v, max_v = (volts(entry[key], f"{where} {key}") for key in ("class_v", "max_v"))
        if max_v < class_v:
            raise Error(f"{where}: max_v {max_v:g} is below class_v {class_v:g}")
        rated = length(entry["rated_l_um"], f"{where} rated_l_um")
        if not limits["l"][0] <= rated <= limits["l"][1]:
            raise Error(f"{where}: rated_l_um {entry['rated_l_um']} lies outside its L limits")
        tox = volts(entry["tox_nm"], f"{where} tox_nm")
        overlap = volts(entry["overlap_ff_um"], f"{where} overlap_ff_um")
        facts = {"class_v": class_v, "max_v": max_v, "rated_l_nm": rated, "tox_nm": tox, "overlap_f_per_m": overlap * 1e-9}
    elif kind == "bipolar":
        if entry["polarity"] != "npn":
            raise Error(f"{where} has polarity {entry['polarity']!r}, not npn")
    else:
        facts = {"sheet_ohm": volts(entry["sheet_ohm"], f"{where} sheet_ohm")}
    return Device(model, kind, entry.get("polarity"), limits["w"], limits["l"], str(library), dict(sections), **facts)


def check_map(table, devices, path):
    core = min((device.class_v for device in devices.values() if device.kind == "mos"), default=None)
    names = {}
    for generic, model in table.items():
        family, wanted = parse(generic)
        where = f"{path.name}: map {generic}"
        if model not in devices:
            raise Error(f"{where} names {model}, which is not in the devices table")
        device = devices[model]
        kind, polarity = FAMILIES[family]
        if device.kind != kind or (polarity and device.polarity != polarity):
            raise Error(f"{where} names {model}, a {device.kind} of polarity {device.polarity}, where {family} needs {kind} {polarity or ''}".rstrip())
        if kind == "mos":
            wanted = core if wanted is None else wanted
            if device.max_v < wanted:
                raise Error(f"{where} names {model}, which is rated to {device.max_v:g} V, below the {wanted:.1f} V class of {generic}")
        names[generic] = model
    return names


def length(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise Error(f"{where} is {value!r}, not a length in um")
    nanometres = round(value * 1000)
    if abs(nanometres - value * 1000) > 1e-6 or nanometres % 5:
        raise Error(f"{where} = {value} um is off the 5 nm grid")
    return nanometres


def volts(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise Error(f"{where} is {value!r}, not a positive number")
    return float(value)
