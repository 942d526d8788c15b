import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", RULES)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

DBU = 0.001


def region(*boxes_um):
    shapes = db.Region()
    for x1, y1, x2, y2 in boxes_um:
        shapes.insert(db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))
    return shapes.merged()


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))


def test_tie_distance_of_a_far_corner():
    # N+ corner at (15, 9), tie at the origin: 17.49 um
    nplus = region((10, 5, 15, 9))
    ties = region((0, 0, 0.5, 0.5))
    assert rules.tie_distance(nplus, ties, DBU) == pytest.approx((14.5 ** 2 + 8.5 ** 2) ** 0.5, abs=0.02)


def test_tie_distance_takes_the_nearest_tie_in_either_order():
    nplus = region((10, 0, 11, 1))
    near, far = region((13, 0, 14, 1)), region((40, 0, 41, 1))
    assert rules.tie_distance(nplus, near + far, DBU) == pytest.approx(3.0, abs=0.02)
    assert rules.tie_distance(nplus, far + near, DBU) == pytest.approx(3.0, abs=0.02)


def test_tie_distance_fails_without_ties_or_n_plus():
    with pytest.raises(ValueError):
        rules.tie_distance(region((0, 0, 1, 1)), db.Region(), DBU)
    with pytest.raises(ValueError):
        rules.tie_distance(db.Region(), region((0, 0, 1, 1)), DBU)


def test_space_beside_a_wide_line():
    # a 0.5 um wide line 5 um long and a thin one 0.20 um away beside it
    metal = region((0, 0, 5, 0.5), (0, 0.7, 5, 0.86))
    count, space = rules.wide_space(metal, DBU, 0.3, 1.0, 1.22)
    assert count == 1
    assert space == pytest.approx(0.20, abs=0.001)


def test_space_beside_a_narrow_line_is_not_judged():
    metal = region((0, 0, 5, 0.2), (0, 0.4, 5, 0.56))
    assert rules.wide_space(metal, DBU, 0.3, 1.0, 1.22) == (0, None)


def test_space_over_a_short_run_is_not_judged():
    # the thin neighbour runs only 0.8 um beside the wide line
    metal = region((0, 0, 5, 0.5), (1, 0.7, 1.8, 0.86))
    assert rules.wide_space(metal, DBU, 0.3, 1.0, 1.22)[1] is None


def test_main_fails_on_a_near_neighbour_and_passes_when_moved(tmp_path, capsys):
    active, psd, metal1 = (1, 0), (14, 0), (8, 0)
    base = {active: [(0, 0, 1, 1), (5, 0, 6, 1)], psd: [(5, 0, 6, 1)]}
    write_gds(tmp_path / "near.gds", {**base, metal1: [(0, 2, 5, 2.5), (0, 2.7, 5, 2.86)]})
    write_gds(tmp_path / "apart.gds", {**base, metal1: [(0, 2, 5, 2.5), (0, 2.8, 5, 2.96)]})
    assert rules.main(str(tmp_path / "near.gds")) == 1
    assert rules.main(str(tmp_path / "apart.gds")) == 0
    assert "lu_b_tie_distance_um = 5.00" in capsys.readouterr().out


def test_main_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(RuntimeError):
        rules.main(str(tmp_path / "missing.gds"))
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        rules.main(str(tmp_path / "garbled.gds"))
