import pytest

from measure import crossings

ROWS = {
    "psr_1mhz": "-37.2988 dB (at most -30) at {c} cload=2e-10 range_high=1 vdd=1.2; 2 values from -37.352 to -37.299",
    "psr_dc": "-61.5724 dB (at most -50) at {c} cload=2e-11 range_high=1 vdd=1.2; 2 values from -61.6 to -61.5724",
    "phase_margin": "49.829 deg (at least 45) at {c} cload=2e-10 range_high=1; 4 values from 49.829 to 56.3",
    "buffer_pm": "56.581 deg (at least 45) at {c}",
    "inner_loop_pm": "89.502 deg (at least 45) at {c} range_high=0; 2 values from 89.502 to 90.1",
    "bias_startup": "0.00723331 us (at most 20) at {c} ramp=1e-06; 2 values from 0 to 0.0072333",
    "vout_full_load": "0.898947 V (at least 0.882, at most 0.918) at {c} cload=2e-11 range_high=1 vdd=1.08; 4 values from 0.8989 to 0.8995",
    "vout_light_load": "0.899185 V (at least 0.882, at most 0.918) at {c} cload=2e-11 iload=5e-05 range_high=0; 4 values from 0.89919 to 0.8996",
    "psr_1mhz_low_range": "-45.2467 dB (at most -30) at {c} cload=2e-10 iload=0.0002 range_high=0 vdd=1.2; 6 values from -55.799 to -45.247",
    "psr_1mhz_high_range_light": "-46.2011 dB (at most -30) at {c} cload=2e-10 iload=5e-05 range_high=1 vdd=1.2; 4 values from -50.06 to -46.201",
    "sense_loop_gain": "0.0041 (at most 0.3) at {c} full=0 range_high=0; 4 values from 0.00014 to 0.0041",
    "isense_accuracy": "2.19359 % (at most 20) at {c} range_high=0; 2 values from 2.1813 to 2.1936",
}


def sweep(tmp_path, corners=crossings.CORNERS, extra=""):
    lines = []
    for corner in corners:
        lines.append(f"psr_quiet {corner}: psr_1mhz=-21.404, psr_dc=-60.557")
        lines.append(f"error_amp_ac {corner}: vout_v=0.89982, gate_v=0.51..0.52, gain_db=72.95")
        lines.append(f"bias_dc {corner}: vbr=0.72649, vbr_corner_mhz=11.069, f3db=1.1069e+07")
        for name, text in ROWS.items():
            lines.append(f"row {name}, met on the schematic: " + text.format(c=corner))
    path = tmp_path / "crossings.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_table_takes_the_worst_of_each_row(tmp_path):
    table = crossings.markdown(crossings.read(sweep(tmp_path)))
    line = [row for row in table.splitlines() if row.startswith("| sb_hot ")][0]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells == ["sb_hot", "-37.3", "-21.4", "-61.6", "49.8", "56.6", "89.5", "73.0", "11.07", "0.007",
                     "0.8989", "0.8992"]


def test_adaptive_table_reads_a_row_with_no_unit(tmp_path):
    table = crossings.markdown(crossings.read(sweep(tmp_path)), crossings.ADAPTIVE_COLUMNS)
    line = [row for row in table.splitlines() if row.startswith("| fw_cold ")][0]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells == ["fw_cold", "-45.2", "-46.2", "0.0041", "2.19"]


def test_missing_corner_fails(tmp_path):
    path = sweep(tmp_path, corners=crossings.CORNERS[:-1])
    with pytest.raises(ValueError, match="fw_hot"):
        crossings.markdown(crossings.read(path))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError, match="unparsed"):
        crossings.read(sweep(tmp_path, extra="Timestep too small\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        crossings.read(tmp_path / "none.txt")
