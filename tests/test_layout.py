import gdstk
import pytest

from cierzo import layout

NETLIST = """\
.subckt pair vdd vss a b
.subckt unit vss g d
xm d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
.ends unit
xu1 vss a a unit
xu2 vss a b unit
xa1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp b b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends pair
"""


@pytest.fixture
def devices(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(NETLIST)
    return layout.flatten(layout.read_subckts(str(path)), "pair"), path


def test_nested_subcircuits_are_flattened(devices):
    flat, _ = devices
    names = sorted(device.name for device in flat)
    assert names == ["xa1", "xa2", "xb1", "xb2", "xc", "xp", "xu1/xm", "xu2/xm"]
    unit = next(device for device in flat if device.name == "xu2/xm")
    assert (unit.drain, unit.gate, unit.source) == ("b", "a", "vss")


def test_units_are_placed_about_a_common_centre(devices):
    flat, _ = devices
    row = layout.arrange([device for device in flat if isinstance(device, layout.Mos) and device.l == 4])
    names = [device.name for device in row]
    assert names[0].endswith("_dummy_left") and names[-1].endswith("_dummy_right")
    inner = names[1:-1]
    centre = (len(inner) - 1) / 2
    for prefix in ("xa", "xb"):
        positions = [index for index, name in enumerate(inner) if name.startswith(prefix)]
        assert sum(positions) / len(positions) == pytest.approx(centre)


def test_dummies_are_shorted_to_the_bulk(devices):
    flat, _ = devices
    row = layout.arrange([device for device in flat if isinstance(device, layout.Mos)])
    for dummy in (device for device in row if "dummy" in device.name):
        assert dummy.drain == dummy.gate == dummy.source == dummy.bulk


def test_drawing_labels_every_port(devices, tmp_path):
    _, path = devices
    output = tmp_path / "pair.gds"
    layout.draw("pair", str(path), str(output))
    cell = gdstk.read_gds(str(output)).top_level()[0]
    assert {label.text for label in cell.labels} == {"vdd", "vss", "a", "b"}


def test_a_row_with_two_bulks_is_refused(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad vss x y\nxm1 x x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                    "xm2 y y vss x sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends bad\n")
    with pytest.raises(ValueError):
        layout.draw("bad", str(path), str(tmp_path / "bad.gds"))


def test_an_ideal_element_is_refused(tmp_path):
    path = tmp_path / "ideal.spice"
    path.write_text(".subckt ideal a b\nc1 a b 1f\n.ends ideal\n")
    with pytest.raises(ValueError):
        layout.draw("ideal", str(path), str(tmp_path / "ideal.gds"))
