from cierzo.mismatch_groups import GROUPS, expand, netlist

CELLS = """.subckt amp_sinh vdd vss vp vn pbias cas src snk
xma da vp x vss sky130_fd_pr__nfet_01v8 w=2 l=2
xpm dm dm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
.ends amp_sinh
.subckt amp vdd vss vref in1 go_out io ia ib outp outn
xpio io io vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
xgo vdd vss in1 vref io vref go_out go_out amp_sinh
xga vdd vss in1 vref ia vref outp outn amp_sinh
xgb vdd vss vref in1 ib vref outp outn amp_sinh
.ends amp
""".splitlines()


def test_each_sinh_instance_gets_its_own_copy():
    lines, tags = expand(CELLS)
    assert sorted(tags.values()) == [
        "amp.ga.xma", "amp.ga.xpm", "amp.gb.xma", "amp.gb.xpm", "amp.go.xma", "amp.go.xpm", "amp.xpio"]
    assert "xgb vdd vss vref in1 ib vref outp outn amp_sinh_gb" in lines
    assert sum(line.startswith(".subckt amp_sinh_") for line in lines) == 3


def test_devices_outside_the_group_lose_their_mismatch():
    lines, tags = expand(CELLS)
    text = netlist(lines, tags, GROUPS["amp go inputs"])
    fets = [line for line in text.splitlines() if "sky130_fd_pr__" in line]
    assert [line.endswith("mult=1e12") for line in fets].count(False) == 1
    assert any(line.startswith("xma ") and not line.endswith("mult=1e12") for line in fets)


def test_every_device_in_all_and_none():
    lines, tags = expand(CELLS)
    assert "mult=1e12" not in netlist(lines, tags, [r".*"])
    assert netlist(lines, tags, []).count("mult=1e12") == len(tags)
