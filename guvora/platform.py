"""The ORFS platform of the library, written to build/platform from the kit's own platform and the template."""

import os
import re
import shutil
from pathlib import Path

from guvora import Error, cells, corners, kit, template

KIT_PLATFORM = "ihp-sg13g2"

# files of the kit's platform that carry over unchanged
COPIED = ["lef/sg13g2_tech.lef", "sg13g2.lyp", "setRC.tcl", "fastroute.tcl", "rcx_patterns.rules"]

# flow settings while the library has no buffer; they go when BUF_X2 is drawn
NO_BUFFER = [
    ("SYNTH_INSBUF", "0", "no buffer to put on pass-through wires"),
    ("SKIP_REPAIR_TIE_FANOUT", "1", "no tie cell is drawn, so there is no tie fan-out to repair"),
    ("REMOVE_ABC_BUFFERS", "1", "remove_buffers instead of the resizer's repair_timing in the floorplan"),
    ("DONT_BUFFER_PORTS", "1", "no buffer to put on the ports"),
    ("GPL_TIMING_DRIVEN", "0", "timing-driven placement calls the resizer"),
    ("SKIP_CTS_REPAIR_TIMING", "1", "no buffer for repair_timing after the clock tree"),
    ("SKIP_INCREMENTAL_REPAIR", "1", "no buffer for repair_design and repair_timing after global route"),
]

UNBUFFERED = """\
# written by guvora platform
# the library has no buffer yet, so the {step} step places and sizes nothing
proc repair_design_helper {{args}} {{ puts "guvora: repair_design skipped, the library has no buffer" }}
proc repair_timing_helper {{args}} {{ puts "guvora: repair_timing skipped, the library has no buffer" }}
{extra}"""

# The placer does not see the PDN's via stacks, and a cell's own Via1 on a rail
# (MAJ3_X1's supply straps) beside a stack breaks M2.b and V1.b, so no cell
# other than FILL goes within a site of the Metal2 of a stack.
STACK_BLOCKAGES = """\
# written by guvora platform
# keep every logic cell a site clear of the PDN's Metal1 to Metal2 vias
set block [ord::get_db_block]
set margin [expr {{round({site_width} * [$block getDbUnitsPerMicron])}}]
set count 0
foreach net [$block getNets] {{
  if {{![$net isSpecial]}} continue
  foreach swire [$net getSWires] {{
    foreach sbox [$swire getWires] {{
      if {{![$sbox isVia]}} continue
      set via [$sbox getBlockVia]
      if {{$via == "NULL"}} {{ set via [$sbox getTechVia] }}
      if {{[[$via getBottomLayer] getName] != "Metal1"}} continue
      odb::dbBlockage_create $block [expr {{[$sbox xMin] - $margin}}] [$sbox yMin] [expr {{[$sbox xMax] + $margin}}] [$sbox yMax]
      incr count
    }}
  }}
}}
puts "guvora: $count placement blockages over the PDN's Metal1 vias"
"""

# FILL has no Metal2, so it may sit under a stack and keeps the rows whole
LIFT_BLOCKAGES = """\
# written by guvora platform
# FILL holds no Metal2, so it fills the sites that the PDN's vias kept free
set block [ord::get_db_block]
set count 0
foreach blockage [$block getBlockages] {
  odb::dbBlockage_destroy $blockage
  incr count
}
puts "guvora: $count placement blockages lifted for FILL"
"""

NO_CLOCK_TREE = """\
proc repair_clock_inverters {args} { puts "guvora: repair_clock_inverters skipped, the library has no buffer" }
proc clock_tree_synthesis {args} { puts "guvora: clock_tree_synthesis skipped, the library has no buffer" }
"""


def um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def kit_platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise Error("FLOW_HOME is not set, so the kit's ORFS platform cannot be found")
    folder = Path(home) / "platforms" / KIT_PLATFORM
    if not folder.is_dir():
        raise Error(f"no ORFS platform {KIT_PLATFORM} under FLOW_HOME ({home})")
    return folder


def substitute(text, pattern, line, what):
    """Replace the one line that pattern matches; refuse a script that holds none or several."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise Error(f"platform: the kit's {what} has {len(found)} lines matching {pattern!r}, not one")
    return re.sub(pattern, line, text, flags=re.M)


def pdn(text, layout_template):
    rail = um(layout_template.rail_width)
    pitch = um(2 * layout_template.height)
    line = f"add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{rail}}} -pitch {{{pitch}}} -offset {{0}} -followpins \\\\"
    return substitute(text, r"^add_pdn_stripe -grid \{grid\} -layer \{Metal1\} .*-followpins \\$", line, "pdn.tcl")


def tracks(text, layout_template):
    t = layout_template
    # Metal1 runs along the rows and Metal2 across them; both axes take the template's grid
    lines = {
        "Metal1": f"make_tracks Metal1 -x_offset {um(t.metal2_offset)} -x_pitch {um(t.metal2_pitch)} -y_offset {um(t.metal1_offset)} -y_pitch {um(t.metal1_pitch)}",
        "Metal2": f"make_tracks Metal2 -x_offset {um(t.metal2_offset)} -x_pitch {um(t.metal2_pitch)} -y_offset {um(t.metal1_offset)} -y_pitch {um(t.metal1_pitch)}",
    }
    for layer, line in lines.items():
        text = substitute(text, rf"^make_tracks {layer} .*$", line, "make_tracks.tcl")
    return text


def klayout_technology(text):
    """The kit's .lyt with its GDS map named by an absolute path, because the flow looks for it only under FLOW_HOME."""
    path = kit.root() / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    if not path.is_file():
        raise Error(f"the kit has no GDS map file {path}")
    return substitute(text, r"<map-file>[^<]*</map-file>", f"<map-file>{path}</map-file>", "sg13g2.lyt")


def site_of(lef_text, layout_template):
    """Hold the LEF's SITE to the template's name and size."""
    t = layout_template
    found = re.search(rf"^SITE {re.escape(t.site_name)}\n(.*?)^END {re.escape(t.site_name)}", lef_text, flags=re.M | re.S)
    if not found:
        raise Error(f"platform: the library LEF has no SITE {t.site_name}")
    size = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", found.group(1))
    if not size or (round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)) != (t.site_width, t.height):
        raise Error(f"platform: SITE {t.site_name} of the library LEF is not {um(t.site_width)} by {um(t.height)} um; run make lib")


def input_capacitance(lib_text, cell, pin):
    """A pin's capacitance in pF from a Liberty file."""
    body = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", lib_text, flags=re.S)
    found = body and re.search(rf"pin \({pin}\) \{{[^}}]*?capacitance : ([0-9.eE+-]+);", body.group(1), flags=re.S)
    if not found:
        raise Error(f"platform: the typical Liberty has no capacitance of {cell} {pin}")
    return float(found.group(1))


def config(layout_template, cell_names, typical, slow, abc_load_ff):
    gds = " \\\n    ".join(f"$(PLATFORM_DIR)/gds/{name}.gds" for name in cell_names)
    lines = [
        "# written by guvora platform from the ORFS platform ihp-sg13g2 and pdk/template.yaml",
        "export PROCESS = ihp-sg13g2",
        "",
        "# views",
        "export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef",
        "export SC_LEF = $(PLATFORM_DIR)/lef/guvora.lef",
        f"export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/guvora_{typical}.lib",
        f"export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/guvora_{slow}.lib",
        "export LIB_FILES = $(TYP_LIB_FILES)",
        f"export GDS_FILES = {gds}",
        "",
        "# cells",
        f"export PLACE_SITE = {layout_template.site_name}",
        "export FILL_CELLS = FILL",
        "export DONT_USE_CELLS =",
        "# TIEHI and TIELO are not drawn yet, so a constant in the RTL stops synthesis",
        "export TIEHI_CELL_AND_PORT = TIEHI HI",
        "export TIELO_CELL_AND_PORT = TIELO LO",
        "# synthesis constraints only; abc maps no gate of an instantiated design",
        "export ABC_DRIVER_CELL = INV_X1",
        f"export ABC_LOAD_IN_FF = {abc_load_ff:.1f}",
        "",
        "# no buffer in the library",
    ]
    for name, value, reason in NO_BUFFER:
        lines += [f"# {reason}", f"export {name} = {value}"]
    lines += [
        "export PRE_RESIZE_TCL = $(PLATFORM_DIR)/no_buffer_resize.tcl",
        "export PRE_CTS_TCL = $(PLATFORM_DIR)/no_buffer_cts.tcl",
        "",
        "# cells keep clear of the PDN's via stacks",
        "export POST_PDN_TCL = $(PLATFORM_DIR)/stack_blockages.tcl",
        "export PRE_FILLCELL_TCL = $(PLATFORM_DIR)/lift_blockages.tcl",
        "",
        "# floorplan and routing",
        "export IO_PLACER_V ?= Metal2",
        "export IO_PLACER_H ?= Metal3",
        "export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl",
        "export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl",
        "export PLACE_DENSITY ?= 0.65",
        "export MIN_ROUTING_LAYER ?= Metal2",
        "export MAX_ROUTING_LAYER ?= Metal5",
        "export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl",
        "export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt",
        "export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules",
        "",
        "# supplies",
        "export PWR_NETS_VOLTAGES ?= VDD 3.3",
        "export GND_NETS_VOLTAGES ?= VSS 0.0",
        "export IR_DROP_LAYER ?= Metal1",
        "",
    ]
    return "\n".join(lines)


def write(build, layout_template=None):
    """Write BUILD/platform; an earlier platform stays if anything fails."""
    source = kit_platform()
    layout_template = layout_template or template.load()
    build = Path(build)
    views = build / "views"
    chosen = corners.select(None)
    typical = next((corner.name for corner in chosen if corner.typical), None)
    slow = next((corner.name for corner in chosen if not corner.typical), None)
    if not typical or not slow:
        raise Error("platform: the specification needs a typical and a slow corner")
    names = cells.built()
    needed = [views / "guvora.lef", views / f"guvora_{typical}.lib", views / f"guvora_{slow}.lib"]
    needed += [build / "gds" / f"{name}.gds" for name in names]
    for path in needed:
        if not path.is_file():
            raise Error(f"platform: no {path}; run make lib first")
    for name in COPIED + ["pdn.tcl", "make_tracks.tcl", "sg13g2.lyt"]:
        if not (source / name).is_file():
            raise Error(f"platform: the kit's platform has no {name}")

    lef_text = (views / "guvora.lef").read_text()
    site_of(lef_text, layout_template)
    load = 4 * input_capacitance((views / f"guvora_{typical}.lib").read_text(), "INV_X1", "A") * 1000
    written = {
        "config.mk": config(layout_template, names, typical, slow, load),
        "pdn.tcl": pdn((source / "pdn.tcl").read_text(), layout_template),
        "make_tracks.tcl": tracks((source / "make_tracks.tcl").read_text(), layout_template),
        "sg13g2.lyt": klayout_technology((source / "sg13g2.lyt").read_text()),
        "tapcell.tcl": "# written by guvora platform\n# every cell has its own ties, so rows need no tap cell\ncut_rows\n",
        "no_buffer_resize.tcl": UNBUFFERED.format(step="resize", extra=""),
        "no_buffer_cts.tcl": UNBUFFERED.format(step="clock tree", extra=NO_CLOCK_TREE),
        "stack_blockages.tcl": STACK_BLOCKAGES.format(site_width=um(layout_template.site_width)),
        "lift_blockages.tcl": LIFT_BLOCKAGES,
    }

    target = build / "platform"
    build.mkdir(parents=True, exist_ok=True)
    staging = build / ".platform.new"
    if staging.exists():
        shutil.rmtree(staging)
    try:
        for name in COPIED:
            (staging / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source / name, staging / name)
        for name, text in written.items():
            (staging / name).write_text(text)
        (staging / "lib").mkdir()
        (staging / "gds").mkdir()
        shutil.copyfile(views / "guvora.lef", staging / "lef" / "guvora.lef")
        for corner in (typical, slow):
            shutil.copyfile(views / f"guvora_{corner}.lib", staging / "lib" / f"guvora_{corner}.lib")
        for name in names:
            shutil.copyfile(build / "gds" / f"{name}.gds", staging / "gds" / f"{name}.gds")
    except OSError as error:
        shutil.rmtree(staging, ignore_errors=True)
        raise Error(f"platform: cannot write {staging}: {error.strerror}") from None

    old = build / ".platform.old"
    if old.exists():
        shutil.rmtree(old)
    if target.exists():
        target.rename(old)
    staging.rename(target)
    shutil.rmtree(old, ignore_errors=True)
    return target
