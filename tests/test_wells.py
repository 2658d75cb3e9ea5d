import tomllib

import klayout.db as db
import pytest

from layout.wells import (INSTANCE_NAME, WellError, config_for, device_bulks, measure, signal_wells, table,
                          with_junctions)

SCRIPT = """set unused 1

# ROWS
set P sg13_hv_pmos
set N sg13_hv_nmos
set pair {13 0.62 2 fold bias tail tail}
set rows(0) [list [list mos xsink $N 4 1 1 tail bias vss vss]]
set rows(1) {}
for {set i 1} {$i <= 2} {incr i} {
    lappend rows(1) [concat mos xpair_$i $P $pair]
}
lappend rows(1) [list mos xload $P 8 0.5 2 fold bias vdd vdd]

# PLACEMENT
this is not Tcl and is never read
"""

EXTRACTED = """* extracted
.subckt core fold vdd vss
X0 fold xin_bias xin_tail xin_tail sg13_hv_pmos w=6.5u l=0.62u
X1 xin_tail xin_bias fold xin_tail sg13_hv_pmos w=6.5u l=0.62u
X2 fold xin_bias xin_tail xin_tail sg13_hv_pmos w=6.5u l=0.62u
X3 xin_tail xin_bias fold xin_tail sg13_hv_pmos w=6.5u l=0.62u
X4 fold xin_bias vdd vdd sg13_hv_pmos w=4u l=0.5u
X5 fold xin_bias vdd vdd sg13_hv_pmos w=4u l=0.5u
X6 xin_tail xin_bias vss vss sg13_hv_nmos w=4u l=1u
C0 xin_tail vss 1f
.ends core
"""

CONFIG = """include = "signoff/port.limits.toml"

[library]
cells = ["core", "bias"]
schematic = "analog/{cell}.sp"

[[cell]]
name = "core"
schematic = ["analog/core.sp", "analog/stage.sp"]
layout = "build/layout/core.gds"

[[bench]]
name = "slot"
deck = "benches/slot.sp"
"""


def box(x1, y1, x2, y2):
    return db.Box(int(x1 * 1000), int(y1 * 1000), int(x2 * 1000), int(y2 * 1000))


def write_gds(path, wells, placed):
    """Top cell with n-well boxes, and a device cell of one diffusion square placed under each name."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = layout.create_cell("device")
    device.shapes(layout.layer(1, 0)).insert(box(0, 0, 1, 1))
    nwell = layout.layer(31, 0)
    for well in wells:
        top.shapes(nwell).insert(box(*well))
    for name, (x, y) in placed.items():
        instance = top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(int(x * 1000), int(y * 1000)))))
        instance.set_property(INSTANCE_NAME, name)
    layout.write(str(path))
    return path


@pytest.fixture
def script(tmp_path):
    path = tmp_path / "core.tcl"
    path.write_text(SCRIPT)
    return path


@pytest.fixture
def gds(tmp_path):
    # two wells on tail, 10 x 4 um and 5 x 6 um, and one of 3 x 3 um on vdd
    wells = [(0, 0, 10, 4), (20, 0, 25, 6), (40, 0, 43, 3)]
    placed = {"xpair_1": (2, 1), "xpair_2": (21, 2), "xload": (41, 1), "xsink": (60, 1)}
    return write_gds(tmp_path / "core.gds", wells, placed)


# LAYOUT SCRIPT

def test_the_rows_give_each_device_its_bulk(script):
    devices = device_bulks(script)
    assert sorted(devices) == ["xload", "xpair_1", "xpair_2", "xsink"]
    assert devices["xpair_2"].bulk == "tail"
    assert devices["xpair_2"].fingers == 2
    assert devices["xload"].bulk == "vdd"
    assert devices["xsink"].kind == "sg13_hv_nmos"


def test_a_script_without_rows_fails(tmp_path):
    path = tmp_path / "empty.tcl"
    path.write_text("set x 1\n")
    with pytest.raises(WellError, match="ROWS"):
        device_bulks(path)


def test_an_error_in_the_rows_fails(tmp_path):
    path = tmp_path / "broken.tcl"
    path.write_text(SCRIPT.replace("set P sg13_hv_pmos\n", ""))
    with pytest.raises(WellError, match="can't read"):
        device_bulks(path)


def test_a_missing_script_fails(tmp_path):
    with pytest.raises(WellError, match="no such layout script"):
        device_bulks(tmp_path / "absent.tcl")


# WELLS

def test_two_wells_of_known_size(gds, script):
    wells = signal_wells(measure(gds, device_bulks(script)))
    assert [well.net for well in wells] == ["tail", "tail"]
    assert [well.area_um2 for well in wells] == pytest.approx([40.0, 30.0])
    assert [well.perimeter_um for well in wells] == pytest.approx([28.0, 22.0])
    assert [well.devices for well in wells] == [["xpair_1"], ["xpair_2"]]
    assert "| tail, 2 wells | | 70.00 | 50.00 | |" in table(wells)


def test_the_supply_well_is_measured_and_left_out(gds, script):
    wells = measure(gds, device_bulks(script))
    assert [(well.net, well.area_um2) for well in wells if well.net == "vdd"] == [("vdd", pytest.approx(9.0))]


def test_touching_wells_are_one(tmp_path, script):
    path = write_gds(tmp_path / "joined.gds", [(0, 0, 10, 4), (10, 0, 15, 4), (40, 0, 43, 3)],
                     {"xpair_1": (2, 1), "xpair_2": (11, 1), "xload": (41, 1), "xsink": (60, 1)})
    wells = signal_wells(measure(path, device_bulks(script)))
    assert len(wells) == 1
    assert wells[0].area_um2 == pytest.approx(60.0)
    assert wells[0].perimeter_um == pytest.approx(38.0)


def test_a_missing_gds_fails(tmp_path, script):
    with pytest.raises(WellError, match="no such GDS"):
        measure(tmp_path / "absent.gds", device_bulks(script))


def test_a_well_without_a_device_fails(tmp_path, script):
    path = write_gds(tmp_path / "bare.gds", [(0, 0, 10, 4), (20, 0, 25, 6), (40, 0, 43, 3), (50, 0, 52, 2)],
                     {"xpair_1": (2, 1), "xpair_2": (21, 2), "xload": (41, 1), "xsink": (60, 1)})
    with pytest.raises(WellError, match="holds no PMOS"):
        measure(path, device_bulks(script))


def test_a_well_shared_by_two_nets_fails(tmp_path, script):
    path = write_gds(tmp_path / "shared.gds", [(0, 0, 10, 4), (20, 0, 25, 6)],
                     {"xpair_1": (2, 1), "xpair_2": (21, 2), "xload": (5, 1), "xsink": (60, 1)})
    with pytest.raises(WellError, match="bulks of tail, vdd"):
        measure(path, device_bulks(script))


def test_a_device_missing_from_the_gds_fails(tmp_path, script):
    path = write_gds(tmp_path / "short.gds", [(0, 0, 10, 4)], {"xpair_1": (2, 1), "xsink": (60, 1)})
    with pytest.raises(WellError, match="no instance named xload, xpair_2"):
        measure(path, device_bulks(script))


# NETLIST

def test_each_well_gets_the_junction_on_its_extracted_net(gds, script):
    devices = device_bulks(script)
    wells = signal_wells(measure(gds, devices))
    text = with_junctions(EXTRACTED, wells, devices, ".subckt ddnwpsub NWell bn\n.ends ddnwpsub", cell="core")
    lines = text.splitlines()
    assert "xwell_tail_1 xin_tail vss ddnwpsub ab=40.0000p pb=28.0000u" in lines
    assert "xwell_tail_2 xin_tail vss ddnwpsub ab=30.0000p pb=22.0000u" in lines
    assert lines.index(".subckt ddnwpsub NWell bn") < lines.index(".subckt core fold vdd vss")
    assert lines.index("xwell_tail_2 xin_tail vss ddnwpsub ab=30.0000p pb=22.0000u") < lines.index(".ends core")
    assert "C0 xin_tail vss 1f" in lines


def test_a_finger_count_that_differs_fails(gds, script):
    devices = device_bulks(script)
    wells = signal_wells(measure(gds, devices))
    short = EXTRACTED.replace("X3 xin_tail xin_bias fold xin_tail sg13_hv_pmos w=6.5u l=0.62u\n", "")
    with pytest.raises(WellError, match="3 PMOS fingers on xin_tail in the extraction, 4 in the layout script"):
        with_junctions(short, wells, devices, "", cell="core")


def test_a_net_missing_from_the_extraction_fails(gds, script):
    devices = device_bulks(script)
    wells = signal_wells(measure(gds, devices))
    with pytest.raises(WellError, match="net tail: 0 PMOS bulk nets"):
        with_junctions(EXTRACTED.replace("xin_tail", "xin_other"), wells, devices, "", cell="core")


# CONFIGURATION

def test_the_configuration_names_the_netlist_as_the_cell(tmp_path):
    text = config_for(CONFIG, "build/wells/core.spice", cell="core")
    parsed = tomllib.loads(text)
    assert parsed["cell"] == [{"name": "core", "schematic": "build/wells/core.spice", "layout": ""}]
    assert parsed["bench"] == [{"name": "slot", "deck": "benches/slot.sp"}]
    assert parsed["include"] == "signoff/port.limits.toml"


def test_a_configuration_without_the_cell_fails():
    with pytest.raises(WellError, match="no \\[\\[cell\\]\\] named driver_core"):
        config_for(CONFIG, "build/wells/core.spice")


def test_a_schematic_over_several_lines_fails():
    text = CONFIG.replace('schematic = ["analog/core.sp", "analog/stage.sp"]',
                          'schematic = ["analog/core.sp",\n    "analog/stage.sp"]')
    with pytest.raises(WellError, match="does not read"):
        config_for(text, "build/wells/core.spice", cell="core")
