import math
from pathlib import Path

import pytest

from model import offset

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

LEAVES = ["amp", "load"]


def instrumented():
    return offset.instrument((CASES / "offset_leaves.spice").read_text(), LEAVES)


@pytest.mark.parametrize("text, value", [
    ("0.5u", 0.5e-6), ("128u", 128e-6), ("2e-6", 2e-6), ("1meg", 1e6), ("10k", 1e4), ("3", 3.0),
    ("0.34p", 0.34e-12),
])
def test_numbers(text, value):
    assert offset.number(text) == pytest.approx(value, rel=1e-12)


def test_not_a_number_fails():
    with pytest.raises(offset.OffsetError):
        offset.number("wide")


def test_every_gate_and_resistor_gets_its_source():
    text, devices = instrumented()
    lines = text.splitlines()
    # the gate moves to a new node, joined to the old one by 1 Ohm; R_DS spans drain to source
    assert "X1 OUT INP__vt_X1 tail VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0" in lines
    assert "Rvt_X1 INP__vt_X1 INP 1" in lines
    assert "Rbt_X1 OUT tail 1e+12" in lines
    # a continued line is joined before the gate moves
    assert any(line.startswith("X2 OUT OUT__vt_X2 VIN VIN sg13_lv_pmos w=4u l=0.5u ng=2 ") for line in lines)
    # a resistor's first node moves, and an E source reads the voltage across it
    assert "X3 tail__r_X3 VSS VSS rppd l=128u w=1u b=0" in lines
    assert "Rrs_X3 tail__r_X3 tail 1" in lines
    assert "Evr_X3 vr_X3 0 tail__r_X3 VSS 1" in lines
    # capacitors and the extraction's own elements are left as they were
    assert "X4 OUT VSS cap_cmim w=10u l=10u" in lines
    assert "Rfloat0 tail 0 1e15" in lines

    kinds = {(found["cell"], found["name"]): found["kind"] for found in devices}
    assert kinds == {("amp", "x1"): "nmos", ("amp", "x2"): "pmos", ("amp", "x3"): "rppd",
                     ("load", "xr1"): "rhigh"}
    rhigh = [found for found in devices if found["kind"] == "rhigh"][0]
    assert rhigh["m"] == 2 and rhigh["w"] == pytest.approx(0.5e-6) and rhigh["l"] == pytest.approx(9.375e-6)


def test_unknown_device_fails():
    text = ".subckt amp A B\nX1 A B sg13_hv_nmos_nokit w=1u l=1u\n.ends amp\n"
    with pytest.raises(offset.OffsetError, match="neither"):
        offset.instrument(text, ["amp"])


def test_leaf_without_devices_fails():
    text = ".subckt amp A B\nC1 A B 1f\n.ends amp\n"
    with pytest.raises(offset.OffsetError, match="no transistor"):
        offset.instrument(text, ["amp"])


def test_bent_resistor_fails():
    text = ".subckt amp A B\nX1 A B B rppd w=1u l=10u b=1\n.ends amp\n"
    with pytest.raises(offset.OffsetError, match="bends"):
        offset.instrument(text, ["amp"])


def test_paths_of_the_product_leaves():
    leaves = ["bias_gen", "ripple_amp", "refbuf", "error_amp", "pass_device", "divider", "current_limit"]
    paths = offset.leaf_paths((ROOT / "netlist" / "rapsrc.spice").read_text(), "rapsrc", "xdut", leaves)
    assert paths["bias_gen"] == "xdut.xcore.xbias"
    assert paths["current_limit"] == "xdut.xcore.xlim"
    assert paths["error_amp"] == "xdut.xcore.xea"
    assert paths["divider"] == "xdut.xcore.xdiv"


def test_a_leaf_placed_twice_fails():
    text = ".subckt top A B\nXA A B amp\nXB A B amp\n.ends top\n"
    with pytest.raises(offset.OffsetError, match="2 times"):
        offset.leaf_paths(text, "top", "xdut", ["amp"])


def test_kit_constants():
    mos = offset.mos_constants(CASES / "offset_kit.lib")
    assert mos["nmos"]["delvto_mm"] == pytest.approx(0.0039)
    assert mos["pmos"]["factuo_mm"] == pytest.approx(0.0033)
    resistors = offset.resistor_constants(CASES / "offset_kit.lib", ["rppd"])
    assert resistors["rppd"] == {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}


def test_missing_kit_constant_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="smm_l"):
        offset.resistor_constants(CASES / "offset_kit.lib", ["rhigh"])
    lines = (CASES / "offset_kit.lib").read_text().splitlines()
    garbled = tmp_path / "kit.lib"
    garbled.write_text("\n".join(line for line in lines if "pmos_dl_mm" not in line))
    with pytest.raises(offset.OffsetError, match="pmos_dl_mm"):
        offset.mos_constants(garbled)
    with pytest.raises(offset.OffsetError, match="no such"):
        offset.mos_constants(tmp_path / "none.lib")


def test_sigmas_of_one_transistor_and_one_resistor():
    mos = offset.mos_constants(CASES / "offset_kit.lib")
    # 1 um by 1 um: sigma_VT is the constant itself
    vt, beta = offset.mos_sigmas({"w": 1e-6, "l": 1e-6, "m": 1}, mos["nmos"])
    assert vt == pytest.approx(3.9e-3, rel=1e-12)
    assert beta == pytest.approx(math.sqrt(0.005 ** 2 + 0.004 ** 2 + 0.002 ** 2), rel=1e-12)
    # four times the area halves sigma_VT
    vt, _ = offset.mos_sigmas({"w": 2e-6, "l": 2e-6, "m": 1}, mos["nmos"])
    assert vt == pytest.approx(1.95e-3, rel=1e-12)

    resistors = offset.resistor_constants(CASES / "offset_kit.lib", ["rppd"])
    sigma = offset.resistor_sigma({"w": 1e-6, "l": 128e-6, "m": 1}, resistors["rppd"])
    assert sigma == pytest.approx(math.sqrt(0.015 ** 2 / 128 + 0.01 ** 2 / 128 + 0.01 ** 2 / 128 ** 2), rel=1e-12)


def shares_of(transfers, ids=0.0, across=0.3):
    """Estimate for the test leaves with given transfers, as if ngspice had printed them."""
    _, devices = instrumented()
    paths = {"amp": "xdut.xa", "load": "xdut.xl"}
    operating, noise = offset.probes(devices, paths)
    calibration = 1.3e-10
    printed_noise = {"onoise_rcal": calibration}
    for name in noise[1:]:
        printed_noise[name] = calibration * transfers.get(name.split(".")[-1], 0.0)
    printed_operating = {name: (across if name.startswith("v(") else ids) for name in operating}
    mos = offset.mos_constants(CASES / "offset_kit.lib")
    resistors = offset.resistor_constants(CASES / "offset_kit.lib", ["rppd"])
    resistors["rhigh"] = {"smm_rsh": 5, "smm_w": 0.01, "smm_l": 0.01}
    return offset.estimate(devices, paths, printed_operating, printed_noise, mos, resistors)


def test_one_gate_with_a_gain_of_two():
    shares = shares_of({"rvt_x1": 2.0})
    found = offset.figures(0.9, shares, LEAVES)
    assert found["offset_amp_mv"] == pytest.approx(2 * 3.9, rel=1e-9)
    assert found["offset_load_mv"] == 0
    assert found["offset_sigma_mv"] == pytest.approx(7.8, rel=1e-9)
    assert found["offset_low_v"] == pytest.approx(0.9 - 3 * 7.8e-3, rel=1e-9)
    assert found["offset_high_v"] == pytest.approx(0.9 + 3 * 7.8e-3, rel=1e-9)


def test_shares_add_as_squares():
    # X1 (1 um by 1 um nmos) and X2 (4 um by 0.5 um pmos) at unit gain: 3.9 mV and 2.2 mV / sqrt(2)
    found = offset.figures(0.9, shares_of({"rvt_x1": 1.0, "rvt_x2": 1.0}), LEAVES)
    assert found["offset_sigma_mv"] == pytest.approx(math.hypot(3.9, 2.2 / math.sqrt(2)), rel=1e-9)


def test_current_factor_through_its_transfer():
    # 10 uA in X1, a drain current reaching VOUT at 1e4 V/A: beta sigma times 0.1 V
    transfer = 1e4 / math.sqrt(offset.R_DS)
    found = offset.figures(0.9, shares_of({"rbt_x1": transfer}, ids=-1e-5), LEAVES)
    beta = math.sqrt(0.005 ** 2 + 0.004 ** 2 + 0.002 ** 2)
    assert found["offset_sigma_mv"] == pytest.approx(1e3 * 0.1 * beta, rel=1e-9)


def test_resistor_through_the_voltage_across_it():
    # 0.3 V across X3 at a gain of 2
    found = offset.figures(0.9, shares_of({"rrs_x3": 2.0}, across=0.3), LEAVES)
    sigma = math.sqrt(0.015 ** 2 / 128 + 0.01 ** 2 / 128 + 0.01 ** 2 / 128 ** 2)
    assert found["offset_amp_mv"] == pytest.approx(1e3 * 2 * 0.3 * sigma, rel=1e-9)


def test_read_printed(tmp_path):
    path = tmp_path / "offset_op.txt"
    path.write_text("v(vout) = 8.993205e-01\n@n.xdut.xa.x1.nsg13_lv_nmos[ids] = 2.4e-06\n")
    found = offset.read_printed(path, ["v(vout)", "@n.xdut.xa.x1.nsg13_lv_nmos[ids]"])
    assert found["v(vout)"] == pytest.approx(0.8993205)


@pytest.mark.parametrize("text", [
    "",
    "v(vout) = 8.99e-01\n",
    "v(vout) = 8.99e-01\nv(other) = nan\n",
    "v(vout) = 8.99e-01\nv(other) = x\n",
])
def test_missing_or_garbled_print_fails(tmp_path, text):
    path = tmp_path / "offset_op.txt"
    path.write_text(text)
    with pytest.raises(offset.OffsetError):
        offset.read_printed(path, ["v(vout)", "v(other)"])


def test_silent_calibrator_fails():
    _, devices = instrumented()
    paths = {"amp": "xdut.xa", "load": "xdut.xl"}
    operating, noise = offset.probes(devices, paths)
    with pytest.raises(offset.OffsetError, match="calibrat"):
        offset.estimate(devices, paths, {name: 0.0 for name in operating}, {name: 0.0 for name in noise},
                        {}, {})
