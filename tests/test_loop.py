import shutil
import subprocess

import numpy as np
import pytest

from measure import loop


def poles(frequency, dc_gain, *pole_hz):
    s = 2j * np.pi * np.asarray(frequency)
    gain = dc_gain * np.ones_like(s)
    for pole in pole_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


FREQUENCY = np.logspace(0, 10, 2001)


def test_two_pole_margin_matches_closed_form():
    # 1000 / ((1 + s/p1)(1 + s/p2)) with p1 = 1 kHz, p2 = 1 MHz
    gain = poles(FREQUENCY, 1000, 1e3, 1e6)
    found = loop.crossings(FREQUENCY, gain)
    assert len(found) == 1
    unity, margin = found[0]
    # closed form: |T| = 1 at w, margin = 180 - atan(w/p1) - atan(w/p2)
    w = np.logspace(5, 7, 200001)
    magnitude = 1000 / np.sqrt((1 + (w / 1e3) ** 2) * (1 + (w / 1e6) ** 2))
    exact = w[np.argmin(abs(magnitude - 1))]
    expected = 180 - np.degrees(np.arctan(exact / 1e3) + np.arctan(exact / 1e6))
    assert unity == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 55


def test_factor_of_two_in_gain_moves_the_margin():
    base = loop.worst_margin(FREQUENCY, poles(FREQUENCY, 1000, 1e3, 1e6))
    doubled = loop.worst_margin(FREQUENCY, poles(FREQUENCY, 2000, 1e3, 1e6))
    assert base - doubled > 10


def test_inverted_sign_is_refused():
    with pytest.raises(loop.ProbeError):
        loop.crossings(FREQUENCY, -poles(FREQUENCY, 1000, 1e3, 1e6))


def test_two_crossings_give_the_worst():
    # a resonance above the first crossing lifts |T| back over 0 dB with little margin
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 30e6
    resonance = w0 ** 2 / (s ** 2 + 0.05 * w0 * s + w0 ** 2)
    gain = poles(FREQUENCY, 1e3, 1e4) * resonance
    found = loop.crossings(FREQUENCY, gain)
    assert len(found) == 3
    first, second, third = (margin for _, margin in found)
    assert first > 80
    assert loop.worst_margin(FREQUENCY, gain) == pytest.approx(min(first, second, third))
    assert loop.worst_margin(FREQUENCY, gain) < 30


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_over_files_in_both_orders(tmp_path, capsys, order):
    cases = [poles(FREQUENCY, 1000, 1e3, 1e6), poles(FREQUENCY, 1000, 1e3, 3e5)]
    assert loop.main(write_cases(tmp_path, cases, order)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    margins = [loop.worst_margin(FREQUENCY, gain) for gain in cases]
    assert margins[0] > margins[1] + 10
    assert float(printed["pm_deg"]) == pytest.approx(min(margins), abs=1e-3)
    # 1000 at DC, less the first pole's share at the lowest frequency of 1 Hz
    assert float(printed["gain_case0_db"]) == pytest.approx(60.0, abs=0.01)


def write_cases(folder, cases, order):
    """Probe files loop_case0.txt, loop_case1.txt, ... written in the given order; their names in that order."""
    names = []
    for k in order:
        path = folder / f"loop_case{k}.txt"
        write_probe(path, FREQUENCY, cases[k])
        names.append(str(path))
    return names


def write_probe(path, frequency, gain):
    # with i1 = 0, v2 = 1 and i2 = 0 the formula is T = -v1 / (v1 - 1), so v1 = T / (1 + T)
    v1 = gain / (1 + gain)
    columns = [frequency]
    for vector in (v1, np.zeros_like(v1), np.ones_like(v1), np.zeros_like(v1)):
        columns += [vector.real, vector.imag]
    header = "frequency " + " ".join(f"{name} {name}" for name in loop.PROBE_COLUMNS)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_written_probe_round_trips(tmp_path):
    gain = poles(FREQUENCY, 1000, 1e3, 1e6)
    write_probe(tmp_path / "loop_a.txt", FREQUENCY, gain)
    frequency, v = loop.read_probe(tmp_path / "loop_a.txt")
    back = loop.tian_loop_gain(v["v1"], v["i1"], v["v2"], v["i2"])
    assert np.allclose(back, gain, rtol=1e-6)


def test_tian_probe_on_ngspice_matches_known_loop(tmp_path):
    shutil.copy("tests/cases/tian_rc_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_rc_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, v = loop.read_probe(tmp_path / "loop_rc.txt")
    measured = loop.tian_loop_gain(v["v1"], v["i1"], v["v2"], v["i2"])
    s = 2j * np.pi * frequency
    expected = 1e-3 / (1e-4 + s * 1.5e-12)
    assert np.allclose(measured, expected, rtol=1e-3)
    unity, margin = loop.crossings(frequency, measured)[0]
    assert unity == pytest.approx(1e-3 / (2 * np.pi * 1.5e-12), rel=0.02)
    # one pole at 10.6 MHz under a DC gain of 10: |T| = 1 at sqrt(99) times the pole
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(99))), abs=0.3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(loop.ProbeError):
        loop.read_probe(tmp_path / "loop_none.txt")
    assert loop.main(["--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    good = tmp_path / "loop_good.txt"
    write_probe(good, FREQUENCY, poles(FREQUENCY, 1000, 1e3, 1e6))
    text = good.read_text().splitlines()
    bad = tmp_path / "loop_bad.txt"
    bad.write_text("\n".join(text[:5] + ["1e3 oops"] + text[6:]))
    with pytest.raises(loop.ProbeError):
        loop.read_probe(bad)
    wrong_header = tmp_path / "loop_header.txt"
    wrong_header.write_text("\n".join(["frequency v1 v1"] + text[1:]))
    with pytest.raises(loop.ProbeError):
        loop.read_probe(wrong_header)


def test_sweep_that_ends_above_0db_fails():
    frequency = np.logspace(0, 4, 101)
    with pytest.raises(loop.ProbeError):
        loop.crossings(frequency, poles(frequency, 1000, 1e3, 1e6))


def test_expected_count_is_enforced(tmp_path):
    write_probe(tmp_path / "loop_only.txt", FREQUENCY, poles(FREQUENCY, 1000, 1e3, 1e6))
    assert loop.main(["--dir", str(tmp_path), "--expect", "2"]) == 1


@pytest.mark.parametrize("setting, files, result", [("1", 2, 1), ("0", 2, 0), (None, 2, 1)])
def test_expected_count_follows_the_range(tmp_path, monkeypatch, setting, files, result):
    for k in range(files):
        write_probe(tmp_path / f"loop_{k}.txt", FREQUENCY, poles(FREQUENCY, 1000, 1e3, 1e6))
    if setting is None:
        monkeypatch.delenv("SIGNOFF_RANGE_HIGH", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RANGE_HIGH", setting)
    assert loop.main(["--dir", str(tmp_path), "--expect-by-range", "2,4"]) == result


def resonance(frequency, dc_gain, center_hz, damping):
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * center_hz
    return dc_gain * w0 ** 2 / (s ** 2 + 2 * damping * w0 * s + w0 ** 2)


def test_peak_of_a_resonance_matches_closed_form():
    # a second-order low pass of 0.05 at DC with zeta 0.1 peaks at 0.05 / (2 zeta sqrt(1 - zeta^2))
    gain = resonance(FREQUENCY, 0.05, 3e6, 0.1)
    largest, where = loop.peak(FREQUENCY, gain)
    assert largest == pytest.approx(0.05 / (2 * 0.1 * np.sqrt(1 - 0.01)), rel=0.01)
    assert where == pytest.approx(3e6 * np.sqrt(1 - 2 * 0.01), rel=0.02)


def test_peak_of_a_plain_pole_is_its_dc_gain():
    largest, where = loop.peak(FREQUENCY, poles(FREQUENCY, 0.2, 1e5))
    assert largest == pytest.approx(0.2, rel=1e-6)
    assert where == FREQUENCY[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_peak_over_files_is_the_largest_in_both_orders(tmp_path, capsys, order):
    cases = [resonance(FREQUENCY, 0.05, 3e6, 0.5), resonance(FREQUENCY, 0.05, 3e6, 0.05)]
    assert loop.main(["--peak"] + write_cases(tmp_path, cases, order)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    peaks = [loop.peak(FREQUENCY, gain)[0] for gain in cases]
    assert peaks[1] > 5 * peaks[0]
    assert float(printed["peak_gain"]) == pytest.approx(max(peaks), rel=1e-4)
    assert "pm_deg" not in printed


def test_peak_needs_two_points():
    with pytest.raises(loop.ProbeError):
        loop.peak([1.0], [0.1])
