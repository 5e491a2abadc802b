# ------------------------------------------------------------------------------
# test_cells.py: extraction and finger merging of the standard-cell view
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

GEOMETRY = "ad=0.1 as=0.2 pd=1 ps=2"


def device(name, drain, gate, source, body="VNB", model=NFET, size="w=0.65 l=0.15", geometry=GEOMETRY):
    return f"{name} {drain} {gate} {source} {body} {model} {size} {geometry}"


def values(line):
    return {key: float(value) for key, _, value in (field.partition("=") for field in fields(line)[6:])}


def test_parallel_fingers_become_one_instance():
    lines = [device(f"X{index}", "Y", "A", "VPWR", "VPB", PFET, "w=1 l=0.15") for index in range(4)]
    out = cells.merged(lines)
    assert len(out) == 1
    assert fields(out[0])[1:6] == ["Y", "A", "VPWR", "VPB", PFET]
    assert "m=4" in fields(out[0])
    assert "mult=4" in fields(out[0])


def test_single_finger_keeps_its_geometry():
    out = cells.merged([device("X0", "Y", "A", "VGND")])
    assert out == [f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15 ad=0.1 as=0.2 pd=1 ps=2"]


def test_merged_junction_is_the_mean_taken_drain_to_drain():
    out = cells.merged([device("X0", "Y", "A", "VGND", geometry="ad=0.1 as=0.3 pd=1 ps=3"),
                        device("X1", "VGND", "A", "Y", geometry="ad=0.5 as=0.7 pd=5 ps=7")])
    assert len(out) == 1
    assert fields(out[0])[1:4] == ["Y", "A", "VGND"]
    got = values(out[0])
    # the second finger's source is the first finger's drain
    assert got["ad"] == pytest.approx((0.1 + 0.7) / 2)
    assert got["as"] == pytest.approx((0.3 + 0.5) / 2)
    assert got["pd"] == pytest.approx((1 + 7) / 2)
    assert got["ps"] == pytest.approx((3 + 5) / 2)
    assert got["m"] == 2 and got["mult"] == 2


def test_parameter_order_does_not_matter():
    out = cells.merged([device("X0", "Y", "A", "VGND"),
                        f"X1 Y A VGND VNB {NFET} ps=2 l=0.15 pd=1 as=0.2 ad=0.1 w=0.65"])
    assert len(out) == 1


@pytest.mark.parametrize("other", [
    device("X1", "Y", "B", "VGND"),
    device("X1", "Y", "A", "VGND", size="w=0.42 l=0.15"),
    device("X1", "Y", "A", "VGND", size="w=0.65 l=0.18"),
    device("X1", "Y", "A", "VGND", body="VPB"),
    device("X1", "Y", "A", "VGND", model="sky130_fd_pr__nfet_01v8_lvt"),
    device("X1", "Y", "A", "net"),
], ids=["gate", "width", "length", "body", "model", "source"])
def test_different_fingers_stay_apart(other):
    out = cells.merged([device("X0", "Y", "A", "VGND"), other])
    assert len(out) == 2
    assert not any("m=" in line for line in out)


def test_groups_count_separately():
    out = cells.merged([device("X0", "Y", "A", "VGND"),
                        device("X1", "Y", "B", "VGND"),
                        device("X2", "VGND", "A", "Y"),
                        device("X3", "Y", "B", "VGND"),
                        device("X4", "Y", "B", "VGND")])
    assert [fields(line)[2] for line in out] == ["A", "B"]
    assert "m=2" in fields(out[0])
    assert "m=3" in fields(out[1])


@pytest.mark.parametrize("line", [
    "X0 Y A VGND VNB",
    f"M0 Y A VGND VNB {NFET} w=0.65 l=0.15 {GEOMETRY}",
    f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15 {GEOMETRY} nf=2",
    f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15 {GEOMETRY} m=2",
    f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15 ad=0.1 as=0.2 pd=1",
    f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15 ad=0.1 as=0.2 pd=1 ps=two",
    f"X0 Y A VGND w=0.65 {NFET} l=0.15 {GEOMETRY}",
    "X0 Y A VGND VNB sky130_fd_sc_hd__inv_1",
    "+ w=0.65 l=0.15",
], ids=["short", "not a subcircuit", "fingers", "multiplier", "no perimeter", "garbled value",
        "parameter as node", "not a MOSFET", "continuation"])
def test_garbled_device_line_fails(line):
    with pytest.raises(cells.CellError):
        cells.merged([device("X9", "Y", "A", "VGND"), line])


def test_capacitors_between_the_same_nets_are_summed():
    out = cells.capacitors(["C0 A Y 0.5f", "C1 Y A 0.25f", "C2 A VGND 1f", "C3 A A 2f", "C4 Y VGND 0"])
    assert out == ["C0 A VGND 1f", "C1 A Y 0.75f"]


@pytest.mark.parametrize("line", ["C0 A Y", "C0 A Y 0.5", "C0 A Y 0.5p", "C0 A Y xf", "R0 A Y 0.5f"])
def test_garbled_capacitor_line_fails(line):
    with pytest.raises(cells.CellError):
        cells.capacitors(["C9 A Y 1f", line])


# ------------------------------------------------------------------------------
# Cell view
# ------------------------------------------------------------------------------

EXTRACTED = {
    "test__inv_3": f"""* NGSPICE file created from test__inv_3.ext
.subckt test__inv_3 Y A VPWR VGND VPB VNB
X0 Y A VPWR VPB {PFET} ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 VPWR A Y VPB {PFET} ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 Y A VPWR VPB {PFET} ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X3 VGND A Y VNB {NFET} ad=0.169 pd=1.82 as=0.0878 ps=0.92 w=0.65 l=0.15
X4 Y A VGND VNB {NFET} ad=0.0878 pd=0.92 as=0.0878 ps=0.92 w=0.65 l=0.15
X5 VGND A Y VNB {NFET} ad=0.0878 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
C0 Y A 0.05f
C1 Y VNB 0.1f
.ends
""",
    "test__nand2": f"""* NGSPICE file created from test__nand2.ext
.subckt test__nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB {PFET} ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 VPWR B Y VPB {PFET} ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X2 Y A net VNB {NFET} ad=0.169 pd=1.82 as=0.0878 ps=0.92 w=0.65 l=0.15
X3 net B VGND VNB {NFET} ad=0.0878 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
C0 net VNB 0.02f
.ends
""",
}


def test_kit_cells_reads_ports_and_devices():
    found = cells.kit_cells(KIT)
    ports, lines = found["test__inv_3"]
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(lines) == 6
    assert len(found["test__nand2"][1]) == 4


def test_view_merges_each_used_cell_in_the_kits_port_order():
    text = cells.view_text(KIT, ["test__inv_3", "test__nand2"], EXTRACTED)
    assert "* Copyright notice of the test netlist" in text
    assert ".subckt test__inv_3 A VGND VNB VPB VPWR Y" in text
    assert cells.instance_count(text) == 2 + 4
    inverter = text.split(".subckt test__inv_3")[1].split(".ends")[0]
    assert "m=3 mult=3" in inverter
    assert cells.instance_count(inverter) == 2
    assert "C1 VNB Y 0.1f" in inverter
    nand = text.split(".subckt test__nand2")[1].split(".ends")[0]
    assert "ad=" in nand and "ps=" in nand


def test_view_leaves_unused_cells_out():
    text = cells.view_text(KIT, ["test__nand2"], EXTRACTED)
    assert "test__inv_3" not in text
    assert cells.instance_count(text) == 4


def test_view_of_unknown_cell_fails():
    with pytest.raises(cells.CellError):
        cells.view_text(KIT, ["test__nor2"], EXTRACTED)


def test_view_without_an_extraction_fails():
    with pytest.raises(cells.CellError):
        cells.view_text(KIT, ["test__inv_3", "test__nand2"], {"test__nand2": EXTRACTED["test__nand2"]})


@pytest.mark.parametrize("change", [
    ("X5 VGND A Y VNB", "* X5 VGND A Y VNB"),
    (".subckt test__inv_3 Y A", ".subckt test__inv_3 Z A"),
    (".subckt test__inv_3", ".subckt test__inv_4"),
    ("C1 Y VNB 0.1f", "R1 Y VNB 10"),
], ids=["device missing", "port renamed", "cell renamed", "resistor"])
def test_extraction_that_disagrees_with_the_kit_fails(change):
    extraction = dict(EXTRACTED)
    extraction["test__inv_3"] = extraction["test__inv_3"].replace(*change)
    with pytest.raises(cells.CellError):
        cells.view_text(KIT, ["test__inv_3", "test__nand2"], extraction)


def test_extraction_without_magic_fails(monkeypatch):
    monkeypatch.setattr(cells.shutil, "which", lambda name: None)
    with pytest.raises(cells.CellError):
        cells.extracted(["sky130_fd_sc_hd__inv_1"])


def test_extraction_of_a_cell_without_layout_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(cells.shutil, "which", lambda name: "/bin/true")
    rc = tmp_path / cells.MAGICRC
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    with pytest.raises(cells.CellError):
        cells.extracted(["sky130_fd_sc_hd__inv_1"])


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
    view = cells.view_text(KIT, ["test__inv_3", "test__nand2"], EXTRACTED)
    assert cells.mosfet_instances(BLOCK, view, "block") == 2 + 4 + 2 + 1 + 1
    assert cells.mosfet_instances(BLOCK, view, "other") == 2


def test_count_of_cell_missing_from_view_fails():
    view = cells.view_text(KIT, ["test__nand2"], EXTRACTED)
    with pytest.raises(cells.CellError):
        cells.mosfet_instances(BLOCK, view, "block")


def test_count_of_missing_block_fails():
    view = cells.view_text(KIT, ["test__inv_3", "test__nand2"], EXTRACTED)
    with pytest.raises(cells.CellError):
        cells.mosfet_instances(BLOCK, view, "missing")


def test_count_of_other_subcircuit_fails():
    view = cells.view_text(KIT, ["test__inv_3", "test__nand2"], EXTRACTED)
    netlist = BLOCK.replace("xthird Y VSS VSS VDD VDD C test__inv_3", "xthird Y C other")
    with pytest.raises(cells.CellError):
        cells.mosfet_instances(netlist, view, "block")
