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


CELLS = """\
.subckt twin vdd vss a b
.subckt half vdd vss g o
xm1 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf o d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp d d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends half
xh1 vdd vss a b half
xh2 vdd vss b a half
.ends twin
"""


@pytest.fixture
def twin(tmp_path):
    path = tmp_path / "twin.spice"
    path.write_text(CELLS)
    subckts = layout.read_subckts(str(path))
    return layout.flatten(subckts, "twin"), subckts["twin"][0]


def test_first_listed_role_sits_innermost(devices):
    flat, _ = devices
    row = layout.arrange([device for device in flat if isinstance(device, layout.Mos) and device.l == 4])
    inner = [device.name for device in row[1:-1]]
    assert sorted(inner[1:3]) == ["xa1", "xa2"]


def test_devices_driven_inside_an_instance_stay_with_it(twin):
    flat, _ = twin
    groups = layout.clusters([device for device in flat if device.kind == "n"])
    shared = [group for group in groups if any(device.l == 2 and device.w == 1 for device in group)]
    assert len(shared) == 1
    for group in groups:
        owners = {device.name.split("/")[0] for device in group if "dummy" not in device.name}
        if group is not shared[0]:
            assert len(owners) == 1


def test_placement_keeps_every_device_once_and_shortens_the_nets(twin):
    flat, ports = twin
    start = layout.clusters([device for device in flat if device.kind == "n"]) + \
        layout.clusters([device for device in flat if device.kind == "p"])
    rings = layout.place(flat, ports)
    placed = [cluster for ring in rings for cluster in ring]
    assert sorted(device.name for cluster in placed for device in cluster) == \
        sorted(device.name for cluster in start for device in cluster)
    assert layout.spread(placed, ports) <= layout.spread(start, ports)
    for ring in rings:
        assert len({cluster[0].kind for cluster in ring}) == 1


def test_nets_apart_share_a_track(tmp_path):
    drawing = layout.Drawing("tracks")
    drawing.risers = [(0.0, 0.0, "n1"), (2.0, 0.0, "n1"), (10.0, 0.0, "n2"), (12.0, 0.0, "n2"),
                      (1.0, 0.0, "n3"), (11.0, 0.0, "n3")]
    top = drawing.channel(5.0, ports=[])
    assert top == pytest.approx(5.0 + 2 * layout.TRACK_PITCH)
