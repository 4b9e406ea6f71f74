"""Saturation margin reader of the ota bench"""
import sys

import pytest

NETLIST = """* gm_ota extracted
.subckt gm_ota inp inn outp outn vtune vcm vbn vbnc vbpc vdd vss
X0 fn inp sp vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 sp vtune sn vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 vdd sp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X5 fp inn sn vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends gm_ota
"""


def log(margins, extra=""):
    """A show table of two cases; margins maps device to (vds, vdsat) per case"""
    text = ""
    for case, values in enumerate(margins):
        names = " ".join(f"m.xl.{name}.msky130_fd_p" for name in values)
        text += f"swing case {case}\n device {names}\n"
        text += "  vds " + " ".join(f"{vds:g}" for vds, _ in values.values()) + "\n"
        text += "  vdsat " + " ".join(f"{vdsat:g}" for _, vdsat in values.values()) + "\n"
    return text + extra


@pytest.fixture(scope="module")
def saturation(root):
    sys.path.insert(0, str(root / "benches"))
    import saturation
    return saturation


BASE = {"x0": (0.5, 0.1), "x1": (0.3, 0.2), "x2": (0.0, 0.3), "x3": (0.0, 0.4), "x4": (0.0, 0.2), "x5": (0.6, 0.2)}


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_in_either_case(saturation, order):
    low = dict(BASE, x1=(0.25, 0.2))
    cases = [BASE, low] if order else [low, BASE]
    margin, label, device = saturation.worst_margin(log(cases), NETLIST)
    print(f"least margin {margin * 1e3:.0f} mV at {device} in case {label}")
    assert margin == pytest.approx(0.05) and device == "x1" and label == ("1" if order else "0")


def test_range_device_capacitor_and_dummy_are_left_out(saturation):
    assert set(saturation.devices_meant_saturated(NETLIST)) == {"x0", "x1", "x5"}


def test_pmos_margin_uses_the_magnitude(saturation):
    margin, _, _ = saturation.worst_margin(log([dict(BASE, x0=(-0.5, 0.1))]), NETLIST)
    assert margin == pytest.approx(0.1)


def test_three_part_device_names_are_read(saturation):
    text = log([BASE]).replace(".msky130_fd_p", "")
    margin, _, device = saturation.worst_margin(text, NETLIST)
    print(f"least margin {margin * 1e3:.0f} mV at {device}")
    assert margin == pytest.approx(0.1) and device == "x1"


@pytest.mark.parametrize("text", [
    "no tables at all\n",
    log([{"x0": (0.5, 0.1)}]),
    log([BASE]).replace("0.3 ", "0.3x ", 1),
    log([BASE]).replace("  vdsat 0.1 0.2 0.3 0.4 0.2 0.2\n", "  vdsat 0.1 0.2\n"),
])
def test_missing_or_garbled_tables_fail(saturation, text):
    with pytest.raises(saturation.MarginError):
        saturation.worst_margin(text, NETLIST)


EXTRACTED = """* gm_ota extracted, drain and source in either order
.subckt gm_ota inp inn outp outn vc1 vc2 vcm vbnc vbpc vdd vss
X0 d1n inp sp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 sp inp d1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X2 sn inn d1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X3 d1p inn sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X4 vss vc1 sp vss sky130_fd_pr__nfet_01v8 w=2 l=2
X5 sn vc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
X6 sn vc2 sp vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.7
X7 outn vbnc d1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X8 vdd sp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=1.8
X9 vdd sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=1.8
.ends gm_ota
"""


def test_range_device_on_another_gate_net_is_left_out(saturation):
    netlist = NETLIST.replace("vtune", "vc2")
    kept = saturation.devices_meant_saturated(netlist)
    print(f"kept {sorted(kept)} with the range device gated by vc2")
    assert set(kept) == {"x0", "x1", "x5"}


@pytest.mark.parametrize("name", ["X2", "xmr_0", "X42", "xrange"])
@pytest.mark.parametrize("pins", ["sp vbn sn", "sn vbn sp"])
def test_device_joining_the_pair_sources_is_left_out_whatever_its_name(saturation, name, pins):
    netlist = NETLIST.replace("X2 sp vtune sn", f"{name} {pins}")
    kept = saturation.devices_meant_saturated(netlist)
    print(f"{name} {pins}: kept {sorted(kept)}")
    assert set(kept) == {"x0", "x1", "x5"}


def test_extracted_pair_in_either_order_leaves_out_range_device_and_capacitors(saturation):
    kept = saturation.devices_meant_saturated(EXTRACTED)
    print(f"kept {sorted(kept)}")
    assert set(kept) == {"x0", "x1", "x2", "x3", "x4", "x5", "x7"}


def test_range_device_margin_is_not_the_least(saturation):
    margins = {name: (0.5, 0.1) for name in ("x0", "x1", "x2", "x3", "x4", "x5", "x7")}
    text = log([dict(margins, x6=(0.01, 0.084))])
    margin, _, device = saturation.worst_margin(text, EXTRACTED)
    print(f"least margin {margin * 1e3:.0f} mV at {device}")
    assert margin == pytest.approx(0.4)


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("X0 fn inp sp", "X0 fn vbn sp"),
    NETLIST.replace("X5 fp inn sn", "X5 fp vbn sn"),
    NETLIST.replace(".subckt gm_ota inp inn outp outn", ".subckt gm_ota outp outn inp inn"),
    EXTRACTED.replace("X0 d1n inp", "X0 d1n inn").replace("X1 sp inp", "X1 sp inn"),
])
def test_missing_input_pair_fails(saturation, netlist):
    with pytest.raises(saturation.MarginError) as error:
        saturation.devices_meant_saturated(netlist)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("X5 fp inn sn", "X5 fp inn sp"),
    EXTRACTED.replace("sn", "sp"),
])
def test_pair_on_one_source_net_fails(saturation, netlist):
    with pytest.raises(saturation.MarginError) as error:
        saturation.devices_meant_saturated(netlist)
    print(f"refused: {error.value}")


def test_mim_capacitor_is_not_read_as_a_transistor(saturation):
    netlist = NETLIST.replace(".ends gm_ota", "X6 fp vcmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92\n"
                                               "xcca fn vcmp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92\n.ends gm_ota")
    assert set(saturation.devices_meant_saturated(netlist)) == {"x0", "x1", "x5"}


SPLIT = EXTRACTED.replace("X6 sn vc2 sp vss sky130_fd_pr__nfet_01v8 w=5.1 l=1.7\n", """\
X6 sp rgate smid vss sky130_fd_pr__nfet_01v8 w=10.4 l=1
X10 sn rgate smid vss sky130_fd_pr__nfet_01v8 w=10.4 l=1
X11 rgate rgate smid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
X12 rgate vc2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
""")
SPLIT_KEPT = {"x0", "x1", "x2", "x3", "x4", "x5", "x7", "x11", "x12"}


def test_range_device_in_two_halves_is_left_out_and_its_gate_diode_kept(saturation):
    kept = saturation.devices_meant_saturated(SPLIT)
    print(f"kept {sorted(kept)}")
    assert set(kept) == SPLIT_KEPT


@pytest.mark.parametrize("order", [0, 1])
def test_split_range_device_in_either_order_and_its_diode_margin(saturation, order):
    netlist = SPLIT.replace("X6 sp rgate smid", "X6 smid rgate sp") if order else SPLIT
    margins = {name: (0.5, 0.1) for name in SPLIT_KEPT}
    text = log([dict(margins, x6=(0.01, 0.2), x10=(0.01, 0.2), x11=(0.3, 0.26))])
    margin, _, device = saturation.worst_margin(text, netlist)
    print(f"least margin {margin * 1e3:.0f} mV at {device}")
    assert margin == pytest.approx(0.04) and device == "x11"


@pytest.mark.parametrize("netlist", [
    # the halves on different gates are two devices, each with one end on the pair
    SPLIT.replace("X10 sn rgate smid", "X10 sn vc1 smid"),
    # a chain through a port is not a range device: the tails on vss
    SPLIT.replace("smid", "vss"),
])
def test_chain_on_two_gates_or_through_a_port_is_kept(saturation, netlist):
    kept = saturation.devices_meant_saturated(netlist)
    print(f"kept {sorted(kept)}")
    assert {"x6", "x10"} <= set(kept)
