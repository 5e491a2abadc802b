# ------------------------------------------------------------------------------
# test_cells.py: finger merging of the standard-cell view
# ------------------------------------------------------------------------------
import pytest

from krihad import cells

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

KIT = f"""* Copyright notice of the test netlist
*
.subckt test__inv_3 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB {PFET} w=1e+06u l=150000u
X1 VPWR A Y VPB {PFET} w=1e+06u l=150000u
X2 Y A VPWR VPB {PFET} w=1e+06u l=150000u
* comment inside the cell
X3 VGND A Y VNB {NFET} w=650000u l=150000u
X4 Y A VGND VNB {NFET} w=650000u l=150000u
X5 VGND A Y VNB {NFET} w=650000u l=150000u
.ends

.subckt test__nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB {PFET} w=1e+06u l=150000u
X1 VPWR B Y VPB {PFET} w=1e+06u l=150000u
X2 Y A net VNB {NFET} w=650000u l=150000u
X3 net B VGND VNB {NFET} w=650000u l=150000u
.ends
"""


def fields(line):
    return line.split()


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def test_parallel_fingers_become_one_instance():
    lines = [f"X{index} Y A VPWR VPB {PFET} w=1e+06u l=150000u" for index in range(4)]
    out = cells.merged(lines)
    assert len(out) == 1
    assert fields(out[0])[1:6] == ["Y", "A", "VPWR", "VPB", PFET]
    assert "m=4" in fields(out[0])
    assert "mult=4" in fields(out[0])


def test_single_finger_has_no_multiplier():
    out = cells.merged([f"X0 Y A VGND VNB {NFET} w=650000u l=150000u"])
    assert out == [f"X0 Y A VGND VNB {NFET} w=650000u l=150000u"]


def test_swapped_drain_and_source_merge():
    out = cells.merged([f"X0 Y A VGND VNB {NFET} w=650000u l=150000u",
                        f"X1 VGND A Y VNB {NFET} w=650000u l=150000u"])
    assert len(out) == 1
    assert {"m=2", "mult=2"} <= set(fields(out[0]))


def test_parameter_order_does_not_matter():
    out = cells.merged([f"X0 Y A VGND VNB {NFET} w=650000u l=150000u",
                        f"X1 Y A VGND VNB {NFET} l=150000u w=650000u"])
    assert len(out) == 1


@pytest.mark.parametrize("other", [
    f"X1 Y B VGND VNB {NFET} w=650000u l=150000u",
    f"X1 Y A VGND VNB {NFET} w=420000u l=150000u",
    f"X1 Y A VGND VNB {NFET} w=650000u l=180000u",
    f"X1 Y A VGND VPB {NFET} w=650000u l=150000u",
    "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u",
    f"X1 Y A net VNB {NFET} w=650000u l=150000u",
], ids=["gate", "width", "length", "body", "model", "source"])
def test_different_fingers_stay_apart(other):
    out = cells.merged([f"X0 Y A VGND VNB {NFET} w=650000u l=150000u", other])
    assert len(out) == 2
    assert not any("m=" in line for line in out)


def test_groups_count_separately():
    out = cells.merged([f"X0 Y A VGND VNB {NFET} w=650000u l=150000u",
                        f"X1 Y B VGND VNB {NFET} w=650000u l=150000u",
                        f"X2 VGND A Y VNB {NFET} w=650000u l=150000u",
                        f"X3 Y B VGND VNB {NFET} w=650000u l=150000u",
                        f"X4 Y B VGND VNB {NFET} w=650000u l=150000u"])
    assert [fields(line)[2] for line in out] == ["A", "B"]
    assert "m=2" in fields(out[0])
    assert "m=3" in fields(out[1])


@pytest.mark.parametrize("line", [
    "X0 Y A VGND VNB",
    f"M0 Y A VGND VNB {NFET} w=650000u l=150000u",
    f"X0 Y A VGND VNB {NFET} w=650000u l=150000u nf=2",
    f"X0 Y A VGND VNB {NFET} w=650000u l=150000u m=2",
    f"X0 Y A VGND w=650000u {NFET} l=150000u",
    "+ w=650000u l=150000u",
], ids=["short", "not a subcircuit", "fingers", "multiplier", "parameter as node", "continuation"])
def test_garbled_device_line_fails(line):
    with pytest.raises(cells.CellError):
        cells.merged([f"X9 Y A VGND VNB {NFET} w=650000u l=150000u", line])


# ------------------------------------------------------------------------------
# Cell view
# ------------------------------------------------------------------------------

def test_kit_cells_reads_ports_and_devices():
    found = cells.kit_cells(KIT)
    ports, lines = found["test__inv_3"]
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(lines) == 6
    assert len(found["test__nand2"][1]) == 4


def test_view_merges_each_used_cell():
    text = cells.view_text(KIT, ["test__inv_3", "test__nand2"])
    assert "* Copyright notice of the test netlist" in text
    assert ".subckt test__inv_3 A VGND VNB VPB VPWR Y" in text
    assert cells.instance_count(text) == 2 + 4
    inverter = text.split(".subckt test__inv_3")[1].split(".ends")[0]
    assert "m=3 mult=3" in inverter
    assert cells.instance_count(inverter) == 2


def test_view_leaves_unused_cells_out():
    text = cells.view_text(KIT, ["test__nand2"])
    assert "test__inv_3" not in text
    assert cells.instance_count(text) == 4


def test_view_of_unknown_cell_fails():
    with pytest.raises(cells.CellError):
        cells.view_text(KIT, ["test__nor2"])


def test_used_cells_reads_instance_lines(tmp_path):
    for name in cells.USERS:
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* sky130_fd_sc_hd__buf_1 in a comment\n")
    (tmp_path / cells.USERS[0]).write_text(
        "xa A VSS VSS VDD VDD B sky130_fd_sc_hd__inv_2\n"
        "XB B C VSS VSS VDD VDD D sky130_fd_sc_hd__nand2_1\n"
        "* xc sky130_fd_sc_hd__buf_1\n")
    (tmp_path / cells.USERS[1]).write_text("xd A VSS VSS VDD VDD B sky130_fd_sc_hd__inv_2\n")
    assert cells.used_cells(tmp_path) == ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"]


# ------------------------------------------------------------------------------
# MOSFET count
# ------------------------------------------------------------------------------

BLOCK = f"""* test block
.subckt block A Y
+ VDD VSS
xfirst A VSS VSS VDD VDD B test__inv_3
xsecond B A VSS VSS VDD
+ VDD Y test__nand2
xthird Y VSS VSS VDD VDD C test__inv_3
mdevice C A VSS VSS {NFET} w=1 l=0.15
xdevice C A VDD VDD {PFET} w=1 l=0.15 m=4
cwire C VSS 2f
.ends block
.subckt other A
xfourth A VSS VSS VDD VDD B test__inv_3
.ends other
"""


def test_count_flattens_cells_after_merging():
    view = cells.view_text(KIT, ["test__inv_3", "test__nand2"])
    assert cells.mosfet_instances(BLOCK, view, "block") == 2 + 4 + 2 + 1 + 1
    assert cells.mosfet_instances(BLOCK, view, "other") == 2


def test_count_of_cell_missing_from_view_fails():
    view = cells.view_text(KIT, ["test__nand2"])
    with pytest.raises(cells.CellError):
        cells.mosfet_instances(BLOCK, view, "block")


def test_count_of_missing_block_fails():
    view = cells.view_text(KIT, ["test__inv_3", "test__nand2"])
    with pytest.raises(cells.CellError):
        cells.mosfet_instances(BLOCK, view, "missing")


def test_count_of_other_subcircuit_fails():
    view = cells.view_text(KIT, ["test__inv_3", "test__nand2"])
    netlist = BLOCK.replace("xthird Y VSS VSS VDD VDD C test__inv_3", "xthird Y C other")
    with pytest.raises(cells.CellError):
        cells.mosfet_instances(netlist, view, "block")
