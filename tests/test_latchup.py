import klayout.db as kdb
import pytest

from gelres import latchup


def write_gds(path, boxes, cells=("top",)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for extra in cells[1:]:
        layout.create_cell(extra)
    for layer, (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def n_active(x1, x2):
    return [(latchup.ACTIV, (x1, 0.0, x2, 0.5))]


def tie(x1, x2, nwell=False):
    boxes = [(latchup.ACTIV, (x1, 0.0, x2, 0.5)), (latchup.PSD, (x1 - 0.1, -0.1, x2 + 0.1, 0.6))]
    if nwell:
        boxes.append((latchup.NWELL, (x1 - 1, -1, x2 + 1, 1.5)))
    return boxes


def test_part_beyond_reach_of_a_tie(tmp_path):
    path = write_gds(tmp_path / "a.gds", n_active(0.0, 30.0) + tie(35.0, 36.0))
    [(x1, y1, x2, y2)] = latchup.far_parts(path)
    assert x1 == pytest.approx(0.0) and x2 == pytest.approx(15.0)
    assert (y1, y2) == pytest.approx((0.0, 0.5))


def test_tie_on_either_side(tmp_path):
    left = write_gds(tmp_path / "left.gds", tie(-6.0, -5.0) + n_active(0.0, 40.0))
    right = write_gds(tmp_path / "right.gds", n_active(0.0, 40.0) + tie(45.0, 46.0))
    assert latchup.far_parts(left)[0][0] == pytest.approx(15.0)
    assert latchup.far_parts(right)[0][2] == pytest.approx(25.0)


def test_near_shape_passes_and_far_shape_fails_in_both_orders(tmp_path):
    first = write_gds(tmp_path / "first.gds", n_active(0.0, 2.0) + tie(3.0, 4.0) + n_active(40.0, 42.0))
    second = write_gds(tmp_path / "second.gds", n_active(-40.0, -38.0) + tie(3.0, 4.0) + n_active(5.0, 7.0))
    assert [part[0] for part in latchup.far_parts(first)] == [pytest.approx(40.0)]
    assert [part[0] for part in latchup.far_parts(second)] == [pytest.approx(-40.0)]


def test_p_diffusion_in_nwell_is_no_tie(tmp_path):
    path = write_gds(tmp_path / "a.gds", n_active(0.0, 2.0) + tie(5.0, 6.0, nwell=True))
    assert len(latchup.far_parts(path)) == 1


def test_exit_status(tmp_path, capsys):
    clean = write_gds(tmp_path / "clean.gds", n_active(0.0, 2.0) + tie(3.0, 4.0))
    far = write_gds(tmp_path / "far.gds", n_active(0.0, 2.0) + tie(30.0, 31.0))
    assert latchup.main([clean]) == 0
    assert latchup.main([clean, far]) == 1
    assert "far.gds: N+ active over 20 um" in capsys.readouterr().out


def test_missing_or_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    two_tops = write_gds(tmp_path / "two.gds", n_active(0.0, 2.0), cells=("a", "b"))
    empty = write_gds(tmp_path / "empty.gds", [(latchup.NWELL, (0, 0, 1, 1))])
    for path in (tmp_path / "none.gds", garbled, two_tops, empty):
        with pytest.raises(latchup.LayoutError):
            latchup.far_parts(str(path))
    assert latchup.main([str(tmp_path / "none.gds")]) == 2
    assert latchup.main([]) == 2
