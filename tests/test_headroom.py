import pytest

from cedcap import headroom, model_bench
from cedcap.headroom import Device

# the four devices of the recorded log: margins in mV at +40 mV and -40 mV between O1 and X
LOGGED = [
    ("sink", Device("x0", "sg13_lv_nmos", "vss", "ib", "mid")),
    ("sink", Device("x2", "sg13_lv_nmos", "mid", "ib", "vss")),
    ("PMOS copy", Device("x5", "sg13_lv_pmos", "pa", "ga", "vdd")),
    ("mirror cascode", Device("x17", "sg13_lv_nmos", "nin", "casn", "ns")),
]
LOGGED_MV = {("x0", "plus"): 126.0, ("x0", "minus"): 120.5, ("x2", "plus"): 130.0, ("x2", "minus"): 120.0,
             ("x5", "plus"): 122.0, ("x5", "minus"): 107.0, ("x17", "plus"): 117.0, ("x17", "minus"): 115.0}


def netlist(cases, name):
    return (cases / name).read_text()


def logged_margins(cases, name="headroom_clean.log"):
    return headroom.margins(model_bench.parse_values(netlist(cases, name), "headroom"), LOGGED)


# roles from the netlist

def test_every_role_found_on_the_schematic(cases):
    assigned = headroom.assign(headroom.subcircuit(netlist(cases, "headroom_ota2_schematic.spice")))
    names = {device.name: role for role, device in assigned}
    assert names["xmsink"] == "sink"
    assert names["xmfollowa"] == names["xmfollowb"] == "follower"
    assert names["xmcascin"] == names["xmcascout"] == "mirror cascode"
    assert names["xmloada"] == names["xmloadb"] == "follower load"
    assert "xmbias" not in names
    assert len(assigned) == len(headroom.ROLES)


def test_every_finger_found_on_the_extracted_netlist(cases):
    assigned = headroom.assign(headroom.subcircuit(netlist(cases, "headroom_ota2_extracted.spice")))
    roles = {}
    for role, device in assigned:
        roles.setdefault(role, set()).add(device.name)

    # fingers apart, and drain and source swapped by the extraction on x0, x4, x6 and x12
    assert roles["sink"] == {"x0", "x2"}
    assert roles["follower"] == {"x1", "x4", "x9"}
    assert roles["PMOS copy"] == {"x5", "x6", "x14"}
    assert roles["shunt"] == {"x11", "x12"}
    assert roles["follower load"] == {"x21", "x22"}
    assert "x23" not in {device.name for _, device in assigned}


def test_swapped_device_reported_with_the_roles_drain_and_source(cases):
    assigned = headroom.assign(headroom.subcircuit(netlist(cases, "headroom_ota2_extracted.spice")))
    sink = next(device for role, device in assigned if device.name == "x0")
    assert (sink.drain, sink.gate, sink.source) == ("mid", "ib", "vss")
    entry = (0.1, "sink", sink, "plus")
    assert "sink x0 (drain mid, gate ib, source vss)" in headroom.describe(entry)


def test_continuation_line_is_read(cases):
    devices = headroom.subcircuit(netlist(cases, "headroom_ota2_schematic.spice"))
    sink = next(device for device in devices if device.name == "xmsink")
    assert (sink.drain, sink.gate, sink.source) == ("mid", "ib", "vss")


def test_a_missing_role_fails(cases):
    devices = headroom.subcircuit(netlist(cases, "headroom_ota2_two_sinks.spice"))
    with pytest.raises(headroom.HeadroomError, match=r"no device for sink \(drain MID, gate IB, source VSS\)"):
        headroom.assign(devices)


def test_a_new_role_is_one_row(cases):
    devices = headroom.subcircuit(netlist(cases, "headroom_ota2_schematic.spice"))
    roles = headroom.ROLES + [("current source", "IB", "IB", "VSS")]
    names = {device.name for role, device in headroom.assign(devices, roles) if role == "current source"}
    assert names == {"xmbias"}


def test_a_device_in_two_roles_fails(cases):
    devices = headroom.subcircuit(netlist(cases, "headroom_ota2_schematic.spice"))
    with pytest.raises(headroom.HeadroomError, match="xmsink"):
        headroom.assign(devices, [("sink", "MID", "IB", "VSS"), ("tail", "VSS", "IB", "MID")])


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(headroom.HeadroomError, match="0 subcircuits named ota2"):
        headroom.subcircuit(".subckt ota1 VDD VSS\nX1 a b c VSS sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_an_unterminated_cell_fails():
    with pytest.raises(headroom.HeadroomError, match="no .ends"):
        headroom.subcircuit(".subckt ota2 VDD VSS\nX1 a b c VSS sg13_lv_nmos w=1u l=1u\n")


def test_a_device_of_another_kind_fails():
    with pytest.raises(headroom.HeadroomError, match="sg13_hv_nmos"):
        headroom.subcircuit(".subckt ota2 VDD VSS\nX1 a b c VSS sg13_hv_nmos w=1u l=1u\n.ends\n")


def test_probes_name_the_device_inside_the_kit_subcircuit():
    text = headroom.control(LOGGED)
    assert "let vdss_minus_x5 = @n.xdut.x5.nsg13_lv_pmos[vdss]" in text
    assert 'echo "value vds_plus_x2 = $&vds_plus_x2"' in text
    assert text.index("alterparam vd=0.04") < text.index("alterparam vd=-0.04")


def test_the_deck_holds_the_circuit():
    text = headroom.circuit()
    assert "xdut vdd 0 ib o1 x out ota2" in text
    assert ".control" not in text and ".end" not in text.split()


# margins from the output

def test_clean_output_gives_the_known_smallest_margin(cases):
    found = logged_margins(cases)
    assert {(device.name, drive): margin * 1e3 for margin, _, device, drive in found} == pytest.approx(LOGGED_MV)
    margin, role, device, drive = headroom.lowest(found)
    assert (margin * 1e3, role, device.name, drive) == (pytest.approx(107.0), "PMOS copy", "x5", "minus")


def test_role_minima(cases):
    minima = headroom.role_minima(logged_margins(cases))
    assert {role: round(entry[0] * 1e3, 6) for role, entry in minima.items()} == {
        "sink": 120.0, "PMOS copy": 107.0, "mirror cascode": 115.0}


@pytest.mark.parametrize("first, second", [(0.150, 0.090), (0.090, 0.150)])
def test_worst_of_unequal_devices_in_either_order(first, second):
    devices = [("follower", Device("xa", "sg13_lv_nmos", "da", "o1", "fa")),
               ("follower", Device("xb", "sg13_lv_nmos", "db", "x", "fb"))]
    values = {"vds_plus_xa": first + 0.1, "vdss_plus_xa": 0.1, "vds_minus_xa": 0.5, "vdss_minus_xa": 0.1,
              "vds_plus_xb": second + 0.1, "vdss_plus_xb": 0.1, "vds_minus_xb": 0.5, "vdss_minus_xb": 0.1}
    margin, _, device, drive = headroom.lowest(headroom.margins(values, devices))
    assert margin == pytest.approx(0.090)
    assert device.name == ("xb" if second < first else "xa") and drive == "plus"


@pytest.mark.parametrize("plus, minus", [(0.150, 0.090), (0.090, 0.150)])
def test_worst_of_unequal_drives_in_either_order(plus, minus):
    devices = [("shunt", Device("xs", "sg13_lv_pmos", "sa", "ga", "vdd"))]
    values = {"vds_plus_xs": -(plus + 0.2), "vdss_plus_xs": -0.2, "vds_minus_xs": -(minus + 0.2), "vdss_minus_xs": -0.2}
    margin, _, _, drive = headroom.lowest(headroom.margins(values, devices))
    assert margin == pytest.approx(0.090)
    assert drive == ("minus" if minus < plus else "plus")


def test_garbled_output_fails(cases):
    with pytest.raises(model_bench.BenchError, match="vdss_minus_x5 is not a number"):
        logged_margins(cases, "headroom_garbled.log")


def test_truncated_output_fails(cases):
    with pytest.raises(model_bench.BenchError, match="no value for vds_minus_x0"):
        logged_margins(cases, "headroom_truncated.log")


def test_a_missing_value_fails(cases):
    with pytest.raises(model_bench.BenchError, match="no value for vdss_plus_x17"):
        logged_margins(cases, "headroom_missing_value.log")


def test_an_ngspice_error_fails():
    with pytest.raises(model_bench.BenchError, match="no such device"):
        model_bench.parse_values("Error: no such device or model name xdut.x5\nvalue vds_plus_x5 = 0.2\n", "headroom")


def test_bench_without_a_corner_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        headroom.main()
    assert "headroom_mv" not in capsys.readouterr().out
