import math
from pathlib import Path

import pytest

from model import psr

CASES = Path(__file__).parent / "cases"


def single_pole(frequency, dc_gain, pole_hz):
    return dc_gain / (1 + 1j * frequency / pole_hz)


def write_transfers(path, names, values, frequency=1e6):
    header = ["frequency"] + [name for name in names for _ in range(2)]
    row = [f"{frequency:.6e}"]
    for value in values:
        row += [f"{value.real:.9e}", f"{value.imag:.9e}"]
    path.write_text(" ".join(header) + "\n" + " ".join(row) + "\n")
    return path


def test_exact_cancellation_leaves_nothing():
    native = single_pole(1e6, 0.5, 1e6)
    loop = 2.7 * complex(math.cos(0.4), -math.sin(0.4))
    injection = -native / loop
    assert abs(psr.rejection(native, injection, loop)) < 1e-12


def test_residual_of_a_tenth_at_the_pole():
    # 0.5 / (1 + j) at its own pole, and a cancelling path of 0.9 of it:
    # 0.05 / sqrt(2) is -29.03 dB
    native = single_pole(1e6, 0.5, 1e6)
    loop = 3.0
    injection = -0.9 * native / loop
    result = psr.rejection(native, injection, loop)
    assert psr.db(result) == pytest.approx(20 * math.log10(0.05 / math.sqrt(2)), abs=1e-6)
    assert psr.degrees(result) == pytest.approx(-45, abs=1e-6)

    # a swapped sign or a doubled loop is far off
    assert psr.db(psr.rejection(native, -injection, loop)) > -10
    assert psr.db(psr.rejection(native, injection, 2 * loop)) > -16


def test_figures_trace_each_path():
    native = single_pole(1e6, 0.5, 1e6)
    loop = 3.0 * complex(math.cos(0.3), -math.sin(0.3))
    injection = -0.9 * native / loop
    quiet_vbuf = 0.01 + 0.002j
    closed = {"psr": native + injection * loop, "vbuf": quiet_vbuf + injection}
    quiet = {"native": native, "vbuf": quiet_vbuf}
    found = psr.figures(closed, quiet, {"reference": loop})

    assert found["psr_error_db"] == pytest.approx(0, abs=1e-9)
    assert found["psr_1mhz_db"] == pytest.approx(-29.031, abs=1e-3)
    assert found["native_1mhz_db"] == pytest.approx(20 * math.log10(0.5 / math.sqrt(2)), abs=1e-9)
    assert found["loop_1mhz_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-9)
    assert found["loop_deg"] == pytest.approx(-math.degrees(0.3), abs=1e-9)
    assert found["loop_transistor_deg"] == pytest.approx(found["loop_deg"], abs=1e-9)
    assert found["ratio_pct"] == pytest.approx(90, abs=1e-9)
    assert found["ratio_deg"] == pytest.approx(0, abs=1e-9)


def test_error_is_the_difference_in_db():
    native = 0.1 + 0j
    injection = -0.08 + 0j
    quiet = {"native": native, "vbuf": 0j}
    closed = {"psr": 0.04 + 0j, "vbuf": injection}
    found = psr.figures(closed, quiet, {"reference": 1.0 + 0j})
    # model 0.02 against transistor 0.04 is 6.02 dB apart
    assert found["psr_error_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_reads_a_file_from_ngspice():
    found = psr.read_transfers(CASES / "model_quiet.txt", ["native", "vbuf"])
    assert set(found) == {"native", "vbuf"}
    assert -40 < psr.db(found["native"]) < -10


def test_reads_what_it_wrote(tmp_path):
    values = [0.1 - 0.2j, -0.03 + 0.004j]
    path = write_transfers(tmp_path / "closed.txt", ["psr", "vbuf"], values)
    found = psr.read_transfers(path, ["psr", "vbuf"])
    assert found["psr"] == pytest.approx(values[0], rel=1e-8)
    assert found["vbuf"] == pytest.approx(values[1], rel=1e-8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(psr.ModelError, match="no such"):
        psr.read_transfers(tmp_path / "quiet.txt", ["native", "vbuf"])


@pytest.mark.parametrize("text", [
    "",
    "frequency native native\n1e6 0.1 0.2\n",
    "frequency native native vbuf vbuf\n1e6 0.1 0.2 0.3\n",
    "frequency native native vbuf vbuf\n1e6 0.1 0.2 0.3 x\n",
    "frequency native native vbuf vbuf\n1e6 0.1 nan 0.3 0.4\n",
    "frequency native native vbuf vbuf\n1e5 0.1 0.2 0.3 0.4\n",
    "frequency native native vbuf vbuf\n1e6 0.1 0.2 0.3 0.4\n2e6 0.1 0.2 0.3 0.4\n",
    "frequency vbuf vbuf native native\n1e6 0.1 0.2 0.3 0.4\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "quiet.txt"
    path.write_text(text)
    with pytest.raises(psr.ModelError):
        psr.read_transfers(path, ["native", "vbuf"])


def test_run_without_signoff_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CLOAD", "SIGNOFF_RANGE_HIGH"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(psr.ModelError):
        psr.main(["--dir", str(tmp_path)])


def write_noise(folder, frequency, density, total=3e-4):
    spectrum = folder / "noise.txt"
    spectrum.write_text("frequency onoise_spectrum\n"
                        + "".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(frequency, density)))
    totals = folder / "noise_total.txt"
    totals.write_text(f"onoise_total onoise_total\n{total:.9e} {total:.9e}\n")
    return spectrum, totals


def test_flicker_noise_spots(tmp_path):
    # 1 uV/rtHz at 10 Hz falling as 1/sqrt(f), sampled ten points a decade
    frequency = [10 * 10 ** (k / 10) for k in range(61)]
    density = [1e-6 * math.sqrt(10 / f) for f in frequency]
    found = psr.noise_figures(*psr.read_noise(*write_noise(tmp_path, frequency, density)))
    assert found["noise_1khz_nv"] == pytest.approx(100, rel=1e-6)
    assert found["noise_100khz_nv"] == pytest.approx(10, rel=1e-6)
    assert found["noise_10hz_10mhz_uv"] == pytest.approx(300, rel=1e-6)


def test_noise_between_sweep_points():
    assert psr.density_at([1e3, 1e4], [4e-8, 4e-9], 10 ** 3.5) == pytest.approx(4e-8 / 10 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("density", [
    [1e-7, 0.0, 1e-8],
    [1e-7, -1e-8, 1e-8],
    [1e-7, float("nan"), 1e-8],
])
def test_bad_noise_fails(tmp_path, density):
    with pytest.raises(psr.ModelError):
        psr.read_noise(*write_noise(tmp_path, [10, 1e3, 1e7], density))


def test_noise_sweep_must_cover_the_band(tmp_path):
    with pytest.raises(psr.ModelError, match="sweep"):
        psr.read_noise(*write_noise(tmp_path, [100, 1e3, 1e7], [1e-7, 1e-8, 1e-9]))


def test_missing_noise_total_fails(tmp_path):
    spectrum, totals = write_noise(tmp_path, [10, 1e3, 1e7], [1e-7, 1e-8, 1e-9])
    totals.unlink()
    with pytest.raises(psr.ModelError, match="no such"):
        psr.read_noise(spectrum, totals)


REFBUF_CELLS = """* leaves
.subckt refbuf VIN VSS VREF INJ VBUF FB PBIAS NADP RANGE_HIGH
XMT TAIL PBIAS VIN VIN sg13_lv_pmos w=10u l=2u ng=10
XMA tail NADP VIN VIN sg13_lv_pmos w=10u l=2u m=2
+ ng=10
XMTH TAIL_HIGH PBIAS VIN VIN sg13_lv_pmos w=6u l=2u ng=6
XM1 P1 VREF TAIL TAIL sg13_lv_pmos w=16u l=1u
X14 tail tail tail tail sg13_lv_pmos w=4u l=1u
.ends refbuf
.subckt error_amp VIN VSS TAIL
XT1 TAIL PBIAS VIN VIN sg13_lv_pmos w=16u l=2u
.ends error_amp
"""


def multipliers(text):
    found = {}
    for words in psr.offset.subcircuits(text)["refbuf"]:
        parameters = psr.offset.instance(words)[2]
        found[words[0]] = float(parameters.get("m", "1"))
    return found


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_tail_scaling_touches_the_tail_alone(factor):
    scaled = psr.scale_tail(REFBUF_CELLS, factor)
    found = multipliers(scaled)
    # the PBIAS and NADP tails into TAIL, whatever their case, and an m that was there is multiplied
    assert found["XMT"] == factor
    assert found["XMA"] == 2 * factor
    # the switched share, the pair and the dummy on TAIL are left alone
    assert found["XMTH"] == 1 and found["XM1"] == 1 and found["X14"] == 1
    # another cell's device into a node of the same name is left alone
    assert "XT1 TAIL PBIAS VIN VIN sg13_lv_pmos w=16u l=2u" in scaled


def test_tail_scaling_fails_without_a_tail():
    with pytest.raises(psr.ModelError):
        psr.scale_tail(REFBUF_CELLS.replace("VIN VIN sg13_lv_pmos w=10u", "VDD VIN sg13_lv_pmos w=10u"), 2.0)


def test_required_injection_cancels_the_native_path():
    native = single_pole(1e6, 0.1, 2e6)
    loop = 2.5 * complex(math.cos(0.6), -math.sin(0.6))
    needed = psr.required({"native": native}, {"reference": loop})
    assert abs(psr.rejection(native, needed, loop)) < 1e-12
    assert psr.db(needed) == pytest.approx(psr.db(native) - 20 * math.log10(2.5), abs=1e-9)


def test_built_against_required_as_gain_and_phase():
    native = 0.1j
    loop = 3.0 + 0j
    needed = -native / loop
    # an injection 2 dB too large and 10 degrees late
    built = needed * 10 ** (2 / 20) * complex(math.cos(math.radians(-10)), math.sin(math.radians(-10)))
    quiet = {"native": native, "vbuf": 0.001 + 0j}
    closed = {"psr": native + built * loop, "vbuf": quiet["vbuf"] + built}
    found = psr.injection_figures(closed, quiet, {"reference": loop}, "_half_tail")
    assert found["built_over_required_half_tail_db"] == pytest.approx(2.0, abs=1e-9)
    assert found["built_over_required_half_tail_deg"] == pytest.approx(-10.0, abs=1e-9)
    assert found["injection_half_tail_1mhz_db"] == pytest.approx(psr.db(built), abs=1e-9)


def test_required_fails_on_a_dead_loop():
    with pytest.raises(psr.ModelError):
        psr.required({"native": 0.1j}, {"reference": 0j})
