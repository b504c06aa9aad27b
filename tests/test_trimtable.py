import pytest

from gelres import trimtable

COMMITTED = "corner,vtc_trim,dt_trim\ntyp,4,15\nslow,8,8\nfast,8,8\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "trim").mkdir()
    (tmp_path / "trim" / "codes.csv").write_text(COMMITTED)
    monkeypatch.setattr(trimtable, "ROOT", str(tmp_path))
    results = tmp_path / "results"
    results.mkdir()
    return tmp_path, results


def rows_of(root):
    lines = (root / "trim" / "codes.csv").read_text().splitlines()
    return [line for line in lines if not line.startswith("#")][1:], lines


def test_every_corner_written(project):
    root, results = project
    (results / "typ.csv").write_text("typ,6,11\n")
    (results / "slow.csv").write_text("slow,3,12\n")
    (results / "fast.csv").write_text("fast,12,5\n")
    assert trimtable.main(str(results)) == 0
    rows, _ = rows_of(root)
    assert rows == ["typ,6,11", "slow,3,12", "fast,12,5"]
    spice = (root / "trim" / "codes.spice").read_text()
    assert ".param vtc_code={vdd < 1.17 ? 3 : (vdd > 1.23 ? 12 : 6)}" in spice
    assert ".param dt_code={vdd < 1.17 ? 12 : (vdd > 1.23 ? 5 : 11)}" in spice


def test_stopped_corner_keeps_its_codes_and_fails(project):
    root, results = project
    (results / "typ.csv").write_text("typ,6,11\n")
    assert trimtable.main(str(results)) == 1
    rows, lines = rows_of(root)
    assert rows == ["typ,6,11", "slow,8,8", "fast,8,8"]
    assert "# fast: the procedure stopped, so its row keeps the codes it had" in lines
    assert "# slow: the procedure stopped, so its row keeps the codes it had" in lines
    assert not any(line.startswith("# typ") for line in lines)


def test_garbled_result_fails(project):
    _, results = project
    (results / "typ.csv").write_text("typ,six,11\n")
    with pytest.raises(ValueError):
        trimtable.main(str(results))


def test_short_result_fails(project):
    _, results = project
    (results / "typ.csv").write_text("typ,6\n")
    with pytest.raises(ValueError):
        trimtable.main(str(results))
