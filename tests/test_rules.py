import klayout.db as db
import pytest

from layout import rules

DBU = 0.001


def write(path, boxes):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um, all in one top cell named probe."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("probe")
    for layer, datatype, x1, y1, x2, y2 in boxes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def n_plus(x, y):
    return [(1, 0, x, y, x + 1, y + 1)]


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (6, 0, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def figures(path):
    lines, missed = rules.measure(path)
    values = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ", 1)
            values[name] = value.split()[0]
    return values, missed


@pytest.mark.parametrize("gap, expect_missed", [(18.0, 0), (20.0, 1)])
def test_tie_distance_each_side_of_the_bound(tmp_path, gap, expect_missed):
    # the far edge of the N+ box lies gap + 1 um from the tie: 19 and 21 um
    path = write(tmp_path / "tie.gds", n_plus(0, 0) + tie(1 + gap, 0))
    values, missed = figures(path)
    assert float(values["probe.lu_b_um"]) == pytest.approx(gap + 1, abs=0.03)
    assert missed == expect_missed


def test_tie_distance_is_euclidean(tmp_path):
    # the tie's near corner lies 12 um across and 16 um up from the far N+ corner: 20 um, not 16 or 28
    path = write(tmp_path / "diagonal.gds", n_plus(0, 0) + tie(12, 16))
    values, _ = figures(path)
    assert float(values["probe.lu_b_um"]) == pytest.approx(20.0, abs=0.05)


def test_nearer_of_two_ties_counts_in_either_order(tmp_path):
    for ties in (tie(10, 0) + tie(40, 0), tie(40, 0) + tie(10, 0)):
        path = write(tmp_path / "two.gds", n_plus(0, 0) + ties)
        values, _ = figures(path)
        assert float(values["probe.lu_b_um"]) == pytest.approx(10.0, abs=0.03)


def test_tie_needs_a_contact_and_must_not_sit_in_a_well(tmp_path):
    uncontacted = [(1, 0, 5, 0, 6, 1), (14, 0, 4.9, -0.1, 6.1, 1.1)]
    in_well = tie(8, 0) + [(31, 0, 7, -1, 10, 2)]
    path = write(tmp_path / "no_tie.gds", n_plus(0, 0) + uncontacted + in_well)
    values, missed = figures(path)
    assert values["probe.lu_b_um"] == "inf"
    assert missed == 1


def test_n_plus_inside_a_well_needs_no_tie(tmp_path):
    path = write(tmp_path / "well.gds", n_plus(0, 0) + [(31, 0, -1, -1, 2, 2)])
    values, missed = figures(path)
    assert values["probe.lu_b_um"] == "none"
    assert missed == 0


def metal_pair(layer, width, length, space, run, neighbour_width=0.2):
    """A wide line and a narrow neighbour above it, overlapping for run um."""
    return [(layer, 0, 0, 0, length, width),
            (layer, 0, length - run, width + space, length - run + length, width + space + neighbour_width)]


@pytest.mark.parametrize("layer, metal, width, space, least, expect_missed", [
    (8, "Metal1_wider_0.3", 0.5, 0.21, 0.22, 1),
    (8, "Metal1_wider_0.3", 0.5, 0.23, 0.22, 0),
    (10, "Metal2_wider_0.39", 0.5, 0.23, 0.24, 1),
    (10, "Metal2_wider_0.39", 0.5, 0.25, 0.24, 0),
    (67, "Metal5_wider_0.39", 0.5, 0.23, 0.24, 1),
])
def test_space_beside_a_wide_line(tmp_path, layer, metal, width, space, least, expect_missed):
    path = write(tmp_path / "metal.gds", metal_pair(layer, width, 5.0, space, 2.0))
    values, missed = figures(path)
    assert float(values[f"probe.{metal}_space_um"]) == pytest.approx(space, abs=1e-6)
    assert missed == expect_missed


def test_line_not_wider_than_the_bound_is_not_judged(tmp_path):
    # exactly 0.3 um is not wider than 0.3 um
    path = write(tmp_path / "narrow.gds", metal_pair(8, 0.3, 5.0, 0.20, 2.0))
    values, missed = figures(path)
    assert values["probe.Metal1_wider_0.3_space_um"] == "none"
    assert missed == 0


@pytest.mark.parametrize("run, expect_missed", [(0.9, 0), (1.1, 1)])
def test_short_run_is_not_judged(tmp_path, run, expect_missed):
    path = write(tmp_path / "run.gds", metal_pair(10, 0.5, 5.0, 0.23, run))
    _, missed = figures(path)
    assert missed == expect_missed


@pytest.mark.parametrize("space, expect_missed", [(0.55, 1), (0.65, 0)])
def test_ten_micron_line(tmp_path, space, expect_missed):
    path = write(tmp_path / "wide.gds", metal_pair(30, 11.0, 30.0, space, 12.0, neighbour_width=11.0))
    values, missed = figures(path)
    assert float(values["probe.Metal3_wider_10_space_um"]) == pytest.approx(space, abs=1e-6)
    assert missed == expect_missed


@pytest.mark.parametrize("space, run, expect_missed", [(4.9, 51.0, 1), (5.1, 51.0, 0), (4.9, 49.0, 0)])
def test_top_metal_two(tmp_path, space, run, expect_missed):
    path = write(tmp_path / "top.gds", metal_pair(134, 6.0, 80.0, space, run, neighbour_width=2.0))
    _, missed = figures(path)
    assert missed == expect_missed


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.measure(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(rules.LayoutError):
        rules.measure(path)
    assert rules.main([str(path)]) == 1


def test_main_fails_on_a_miss_and_passes_a_clean_cell(tmp_path):
    bad = write(tmp_path / "bad.gds", n_plus(0, 0) + tie(22, 0))
    good = write(tmp_path / "good.gds", n_plus(0, 0) + tie(10, 0))
    assert rules.main([str(good)]) == 0
    assert rules.main([str(good), str(bad)]) == 1
