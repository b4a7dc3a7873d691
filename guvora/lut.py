"""Look-up tables of vth and uCox over W and L, one file per device and corner."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from guvora import Error, kit, tools
from guvora.files import replacing

WIDTHS = 8
LENGTHS = 6
GRID_NM = 5
STEP_V = 0.005
VDS_LINEAR = 0.1
PARAMETERS = {"vth": "vth_v", "ucox": "ucox_a_per_v2"}
LINEAR, SATURATION = "linear.data", "saturation.data"

# points on each side of the gm peak in the line fit of condition A.a2
FIT_HALF = 2


def axis(low_nm, high_nm, count):
    """count sizes from low to high, spaced logarithmically and snapped to the grid, in nm."""
    ratio = high_nm / low_nm
    sizes = [snap(low_nm * ratio ** (index / (count - 1))) for index in range(count)]
    if any(b <= a for a, b in zip(sizes, sizes[1:])):
        raise Error(f"a table from {low_nm} to {high_nm} nm has repeated sizes on the {GRID_NM} nm grid")
    return sizes


def snap(value_nm):
    return int(round(value_nm / GRID_NM)) * GRID_NM


def drive(device, corner):
    """Full gate drive: the corner's VDD, or the device's class voltage where that is lower."""
    return min(corner.vdd, device.class_v)


def file_name(pdk_name, generic, corner):
    return f"{pdk_name}_{generic}_{corner.short}.npz"


def record_of(pdk, generic, device, corner):
    """What a table was made from; a file whose record differs is rebuilt."""
    return {
        "pdk": pdk.name,
        "generic": generic,
        "device": device.model,
        "library": device.library,
        "section": device.section(corner),
        "corner": corner.name,
        "temp_c": corner.temp,
        "vds_linear_v": VDS_LINEAR,
        "drive_v": drive(device, corner),
        "step_v": STEP_V,
        "w_um": [size / 1000 for size in axis(*device.w_nm, WIDTHS)],
        "l_um": [size / 1000 for size in axis(*device.l_nm, LENGTHS)],
    }


def deck(device, corner, widths, lengths):
    """One ngspice deck: every W and L in parallel on a common gate, swept once."""
    sign = 1 if device.polarity == "n" else -1
    full = drive(device, corner)
    models = kit.root() / "libs.tech" / "ngspice" / "models" / device.library
    lines = [
        f"* vth and uCox of {device.model}, {corner.name}",
        f".lib {models} {device.section(corner)}",
        f".temp {corner.temp:g}",
        "vgate g 0 0",
        f"vdrain d 0 {sign * VDS_LINEAR:g}",
    ]
    probes = []
    for i, width in enumerate(widths):
        for j, length in enumerate(lengths):
            tag = f"{i}_{j}"
            probes.append(f"i(vm{tag})")
            lines.append(f"vm{tag} d d{tag} 0")
            lines.append(f"xm{tag} d{tag} g 0 0 {device.model} w={width / 1000:g}u l={length / 1000:g}u ng=1 m=1")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgate 0 {sign * full:g} {sign * STEP_V:g}",
        f"wrdata {LINEAR} {' '.join(probes)}",
        f"alter vdrain dc={sign * full:g}",
        f"alter vgate dc={sign * full:g}",
        "op",
        f"wrdata {SATURATION} {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


def read(path, probes, rows):
    """The columns of a wrdata file, checked against the probes and the row count."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise Error(f"cannot read {path}") from None
    if not lines or lines[0].split()[1:] != probes:
        raise Error(f"{path.name} does not hold the columns of the deck")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise Error(f"{path.name} has a line that is not numbers") from None
    if data.shape != (rows, len(probes) + 1) or not np.all(np.isfinite(data)):
        raise Error(f"{path.name} has {data.shape[0] if data.ndim == 2 else 0} complete rows, not {rows}")
    return data


def threshold(vgs, ids, vds=VDS_LINEAR):
    """Condition A.a2: the line through the steepest part of Id(Vgs) meets zero at Vo; vth = Vo - Vds/2."""
    gm = np.gradient(ids, vgs)
    peak = int(np.argmax(gm))
    if peak < FIT_HALF or peak > len(vgs) - 1 - FIT_HALF:
        raise Error(f"the steepest point of Id(Vgs) lies at the end of the sweep ({vgs[peak]:.3f} V)")
    window = slice(peak - FIT_HALF, peak + FIT_HALF + 1)
    slope, intercept = np.polyfit(vgs[window], ids[window], 1)
    if slope <= 0:
        raise Error("Id(Vgs) does not rise at its steepest point")
    return -intercept / slope - vds / 2


def ucox(current, width_nm, length_nm, vth, full):
    """uCox = 2 Id L / (W (VDD - vth)^2), condition A.b2."""
    if not 0 < vth < full:
        raise Error(f"vth {vth:.3f} V lies outside 0 to {full:g} V")
    if current <= 0:
        raise Error("no saturation current")
    return 2 * current * length_nm / (width_nm * (full - vth) ** 2)


def measure(folder, probes, widths, lengths, full):
    """vth and uCox arrays from the two data files of a run, as magnitudes."""
    rows = int(round(full / STEP_V)) + 1
    linear = read(folder / LINEAR, probes, rows)
    saturation = read(folder / SATURATION, probes, 1)
    vgs = np.abs(linear[:, 0])
    vth = np.zeros((len(widths), len(lengths)))
    mobility = np.zeros_like(vth)
    for index, probe in enumerate(probes):
        i, j = divmod(index, len(lengths))
        try:
            vth[i, j] = threshold(vgs, np.abs(linear[:, index + 1]))
            mobility[i, j] = ucox(abs(saturation[0, index + 1]), widths[i], lengths[j], vth[i, j], full)
        except Error as error:
            raise Error(f"W {widths[i] / 1000:g} um, L {lengths[j] / 1000:g} um: {error}") from None
    return vth, mobility


def mos(pdk, generic):
    """The kit device of a generic name that can have a table."""
    device = pdk.device(generic)
    if device.kind != "mos":
        raise Error(f"{generic} is a {device.kind}; tables are built for MOS devices only")
    return device


def build(pdk, generic, corner, folder):
    """Run the deck of one device and corner and write its table; returns the table."""
    device = mos(pdk, generic)
    folder = Path(folder)
    path = folder / file_name(pdk.name, generic, corner)
    widths, lengths = axis(*device.w_nm, WIDTHS), axis(*device.l_nm, LENGTHS)
    text, probes = deck(device, corner, widths, lengths)
    print(f"lut: {generic} ({device.model}) at {corner.name}, {len(probes)} sizes in one ngspice run", file=sys.stderr)
    run = folder / "run" / f"{pdk.name}_{generic}_{corner.short}"
    log = tools.ngspice(text, run, outputs=(LINEAR, SATURATION))
    vth, mobility = measure(run, probes, widths, lengths, drive(device, corner))
    record = record_of(pdk, generic, device, corner)
    version = re.search(r"ngspice-(\S+)", log)
    record["ngspice"] = version.group(1) if version else "unknown"
    table = Table(np.array(widths) / 1000, np.array(lengths) / 1000, {"vth": vth, "ucox": mobility}, record)
    with replacing(path) as (new,):
        table.save(new)
    print(f"lut: wrote {path}", file=sys.stderr)
    return table


class Table:
    """vth and uCox of one device at one corner, on a W by L grid in um."""

    def __init__(self, w_um, l_um, values, record):
        self.w_um, self.l_um = np.asarray(w_um, dtype=float), np.asarray(l_um, dtype=float)
        self.values = {name: np.asarray(array, dtype=float) for name, array in values.items()}
        self.record = dict(record)
        self.w_nm = [int(round(size * 1000)) for size in self.w_um]
        self.l_nm = [int(round(size * 1000)) for size in self.l_um]
        shape = (len(self.w_um), len(self.l_um))
        if min(shape) < 2 or any(b <= a for a, b in zip(self.w_nm, self.w_nm[1:])) or any(b <= a for a, b in zip(self.l_nm, self.l_nm[1:])):
            raise Error("a table needs at least two rising sizes on each axis")
        if set(self.values) != set(PARAMETERS):
            raise Error(f"a table holds {' and '.join(PARAMETERS)}")
        for name, array in self.values.items():
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise Error(f"the {name} table is not a finite {shape[0]} by {shape[1]} array")

    @classmethod
    def load(cls, path):
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {key: data[key] for key in data.files}
        except (OSError, ValueError) as error:
            raise Error(f"cannot read the table {path}: {error}") from None
        needed = ["w_um", "l_um", "record"] + list(PARAMETERS.values())
        missing = [key for key in needed if key not in arrays]
        if missing:
            raise Error(f"table {Path(path).name} has no {missing[0]}")
        try:
            record = json.loads(str(arrays["record"]))
        except ValueError:
            raise Error(f"table {Path(path).name} has a garbled record") from None
        values = {name: arrays[key] for name, key in PARAMETERS.items()}
        return cls(arrays["w_um"], arrays["l_um"], values, record)

    def save(self, path):
        with open(path, "wb") as handle:
            np.savez(handle, w_um=self.w_um, l_um=self.l_um, record=np.array(json.dumps(self.record, sort_keys=True)), **{PARAMETERS[name]: array for name, array in self.values.items()})

    def lookup(self, parameter, w, l):
        """The value at W and L in metres, bilinear in log W and log L."""
        if parameter not in PARAMETERS:
            raise Error(f"unknown parameter {parameter!r}; the tables hold {' and '.join(PARAMETERS)}")
        name = self.record.get("generic", "the")
        i, u = self.place(w, self.w_nm, "W", name)
        j, v = self.place(l, self.l_nm, "L", name)
        z = self.values[parameter]
        return float((1 - u) * (1 - v) * z[i, j] + u * (1 - v) * z[i + 1, j] + (1 - u) * v * z[i, j + 1] + u * v * z[i + 1, j + 1])

    @staticmethod
    def place(size, edges, label, name):
        """Index of the lower neighbour and the log-scale share of the way to the upper one."""
        if isinstance(size, bool) or not isinstance(size, (int, float)) or not size > 0:
            raise Error(f"{label} = {size!r} is not a size in metres")
        on_grid = snap(size * 1e9)
        if not edges[0] <= on_grid <= edges[-1]:
            raise Error(f"{label} = {size * 1e6:g} um is outside the {name} table ({edges[0] / 1000:g} to {edges[-1] / 1000:g} um)")
        index = min(int(np.searchsorted(edges, on_grid, side="right")) - 1, len(edges) - 2)
        share = (math.log(on_grid) - math.log(edges[index])) / (math.log(edges[index + 1]) - math.log(edges[index]))
        return index, share
