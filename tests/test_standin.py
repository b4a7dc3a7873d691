import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from guvora import Error, corners
from guvora.scripts import standin

# small netlists in the extracted form: device lines, wiring capacitors and the substrate
NETLISTS = {
    "DFFR_X1": """* DFFR_X1, extracted by Magic
.subckt DFFR_X1 D CLK RESET_B Q VDD VSS
X0 VDD D m VDD sg13_hv_pmos w=0.62u l=0.5u pre_layout=0
X1 m D VSS VSS sg13_hv_nmos w=0.835u l=0.6u pre_layout=0
X2 Q m VDD VDD sg13_hv_pmos w=0.62u l=0.5u pre_layout=0
X3 Q m VSS VSS sg13_hv_nmos w=0.835u l=0.6u pre_layout=0
X4 m CLK n1 VSS sg13_hv_nmos w=0.835u l=0.6u pre_layout=0
Cw0 CLK RESET_B 9.1e-16
Rsubstrate untied_substrate 0 1m
.ends DFFR_X1
""",
    "MAJ3_X1": """* MAJ3_X1, extracted by Magic
.subckt MAJ3_X1 A B C X VDD VSS
X0 X A VDD VDD sg13_hv_pmos w=1.67u l=0.5u pre_layout=0
X1 X B VSS VSS sg13_hv_nmos w=0.735u l=0.6u pre_layout=0
X2 X C VSS VSS sg13_hv_nmos w=0.735u l=0.6u pre_layout=0
Cw0 A B 7.5e-16
.ends MAJ3_X1
""",
    "INV_X1": """* INV_X1, extracted by Magic
.subckt INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=2.055u l=0.5u pre_layout=0
X1 Y A VSS VSS sg13_hv_nmos w=0.895u l=0.6u pre_layout=0
Cw0 A VDD 2.7e-16
.ends INV_X1
""",
}


def extracted(build, cells=tuple(NETLISTS)):
    folder = build / "extracted"
    folder.mkdir(parents=True)
    for cell in cells:
        (folder / f"{cell}.spice").write_text(NETLISTS[cell])
    return build


def count_in_deck(deck):
    """MOS lines of each included .subckt times its instances in the deck."""
    mos, instances = {}, {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0] == ".include":
            cell = None
            for included in Path(words[1]).read_text().splitlines():
                parts = included.split()
                if parts[:1] == [".subckt"]:
                    cell = parts[1]
                elif parts and parts[0].startswith("X") and any(part.startswith(("sg13_hv_nmos", "sg13_hv_pmos")) for part in parts):
                    mos[cell] = mos.get(cell, 0) + 1
        elif words and words[0].startswith("x"):
            instances[words[-1]] = instances.get(words[-1], 0) + 1
    return sum(mos[cell] * count for cell, count in instances.items())


# deck writer
@pytest.mark.parametrize("size", standin.SIZES, ids=lambda size: size.name)
def test_device_count_is_that_of_the_deck(tmp_path, size):
    netlists = standin.netlists_in(extracted(tmp_path))
    corner = corners.select(["typ"])[0]
    reported = standin.devices(netlists, size)
    for deck in (standin.transient_deck(netlists, size, corner, standin.REFERENCE), standin.strike_deck(netlists, size, corner, standin.REFERENCE)):
        assert count_in_deck(deck) == reported
    assert reported == 5 * size.copies + 5 * size.voters


def test_missing_netlist_is_refused_with_one_line(tmp_path):
    build = extracted(tmp_path / "build", ("DFFR_X1", "MAJ3_X1"))
    command = [sys.executable, "-m", "guvora.scripts.standin", "--build", str(build)]
    done = subprocess.run(command, cwd=ROOT, env={"PATH": "", "PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and "INV_X1.spice" in done.stderr, done.stderr
    assert not (build / "study").exists()


def test_garbled_device_line_is_refused(tmp_path):
    build = extracted(tmp_path)
    path = build / "extracted" / "MAJ3_X1.spice"
    path.write_text(path.read_text().replace("X2 X C VSS VSS sg13_hv_nmos", "X2 X C VSS"))
    with pytest.raises(Error, match="cannot read the device line"):
        standin.devices(standin.netlists_in(build), standin.SIZES[0])


# figures of a run
def delays_log(size, skip=None, text=None):
    lines = []
    for name in standin.delay_names(size):
        if name != skip:
            lines.append(f"figure {name} {text if text is not None and name == standin.delay_names(size)[0] else '6.1e-10'}")
    return "\n".join(lines) + "\n"


def test_delays_read_in_order():
    size = standin.SIZES[1]
    assert standin.read_delays(delays_log(size), size) == [6.1e-10] * len(standin.delay_names(size))


@pytest.mark.parametrize("skip, text, message", [("a1", None, "no figure a1"), (None, "", "not a number"), (None, "nan", "figure a0"), (None, "3e-9", "outside half a period")])
def test_missing_or_garbled_delay_fails(skip, text, message):
    size = standin.SIZES[0]
    with pytest.raises(Error, match=message):
        standin.read_delays(delays_log(size, skip, text), size)


def test_strike_figures_need_a_high_node():
    assert standin.read_strike("figure level 3.3\nfigure node 1.3e-11\nfigure q 3.3e-10\n", 3.3) == [1.3e-11, 3.3e-10]
    with pytest.raises(Error, match="not high"):
        standin.read_strike("figure level 2.9\nfigure node 1.3e-11\nfigure q 3.3e-10\n", 3.3)


# comparison with the 1 ps run
@pytest.mark.parametrize("reference, values", [([100e-12, 500e-12], [101.5e-12, 504e-12]), ([500e-12, 100e-12], [504e-12, 101.5e-12])])
def test_change_takes_the_largest_either_way(reference, values):
    mean, largest, mean_share, largest_share = standin.change(reference, values)
    assert largest == pytest.approx(4e-12) and mean == pytest.approx(2.75e-12)
    assert largest_share == pytest.approx(0.015) and mean_share == pytest.approx(0.0115)


@pytest.mark.parametrize(
    "reference, value, expected",
    [(100e-12, 101.99e-12, True), (100e-12, 102.01e-12, False), (500e-12, 504.99e-12, True), (500e-12, 505.01e-12, False), (500e-12, 494.99e-12, False)],
)
def test_holds_within_one_percent_or_two_ps(reference, value, expected):
    assert standin.holds([reference], [value]) is expected


def test_change_needs_matching_figures():
    with pytest.raises(Error, match="figures to compare"):
        standin.change([1e-10, 2e-10], [1e-10])


def test_repeats_must_agree():
    size, corner = standin.SIZES[0], corners.select(["typ"])[0]
    first, second = (standin.Job(size, corner, "strike", standin.REFERENCE, repeat, Path("unused"), "", 1.0, [1.3e-11, 3.3e-10]) for repeat in (1, 2))
    assert standin.gather([first, second])[first.key] == ([1.0, 1.0], [1.3e-11, 3.3e-10])
    second.figures = [1.3e-11, 3.4e-10]
    with pytest.raises(Error, match="repeat 2 gives other figures"):
        standin.gather([first, second])
