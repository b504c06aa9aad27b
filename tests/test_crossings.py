import pytest

from gelres import crossings
from gelres.waveform import BenchDataError


def write_run(folder, text, log="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def test_rows_give_each_bench_its_figures():
    rows, corners = crossings.read_config("benches/crossings.toml")
    figures = crossings.bench_figures(rows)
    assert "tres_error_ps_max" in figures["residue_gen"]
    assert figures["crossing"] == ["errors"]
    assert figures["centres"] == ["errors"]
    assert "slow_high_cold" in corners and "slow" not in corners and "centres" not in corners


def test_run_figures_and_thresholds(tmp_path):
    write_run(tmp_path, "kvtc_tu_ratio = 1.0213\nnoise line = here\n")
    write_run(tmp_path, "threshold -250 mV found at -236.40 mV from 6 levels\nerror_mv = 13.60\n", "post.log")
    values = crossings.read_run(tmp_path)
    assert values["kvtc_tu_ratio"] == pytest.approx(1.0213)
    assert values["threshold -250 mV"] == pytest.approx(-236.4)
    assert values["error_mv"] == pytest.approx(13.6)


def test_garbled_or_missing_figure_is_failed(tmp_path):
    write_run(tmp_path / "a", "errors = nan(garbled\n")
    table, complete = crossings.bench_table("crossing", ["errors"], [("a", crossings.read_run(tmp_path / "a")),
                                                                     ("b", {"errors": 0.0})])
    assert not complete
    assert "| a | failed |" in table and "| b | 0 |" in table


def test_run_without_log_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(BenchDataError):
        crossings.read_run(tmp_path / "empty")


def test_record_marks_a_corner_that_did_not_run(tmp_path):
    write_run(tmp_path / "out" / "spec" / "crossing" / "slow_high_cold", "errors = 2\n", "command.log")
    (tmp_path / "signoff.log").write_text("row function_crossed, missed\n")
    out = tmp_path / "record.md"
    assert not crossings.record(str(out), "benches/crossings.toml", str(tmp_path / "signoff.log"), [str(tmp_path / "out")])
    text = out.read_text()
    assert "| slow_high_cold | 2 |" in text
    assert "| typ_low_cold | failed |" in text
    assert "row function_crossed, missed" in text


def test_record_joins_runs_and_fails_without_one(tmp_path):
    write_run(tmp_path / "a" / "spec" / "vtc" / "typ_low_cold", "kvtc_tu_ratio = 1.01\n")
    write_run(tmp_path / "b" / "spec" / "centres" / "typ_low_cold", "errors = 0\n", "command.log")
    (tmp_path / "signoff.log").write_text("")
    out = tmp_path / "record.md"
    crossings.record(str(out), "benches/crossings.toml", str(tmp_path / "signoff.log"),
                     [str(tmp_path / "a"), str(tmp_path / "b")])
    text = out.read_text()
    assert "### vtc" in text and "### centres" in text
    with pytest.raises(BenchDataError):
        crossings.record(str(out), "benches/crossings.toml", str(tmp_path / "signoff.log"), [str(tmp_path / "none")])


def test_run_with_a_simulator_error_gives_no_figure(tmp_path):
    write_run(tmp_path, "Error: Transient op failed, timestep too small\ncutoff_margin_ns = 0\n")
    assert crossings.read_run(tmp_path) == {}


def test_figure_with_wide_spacing(tmp_path):
    write_run(tmp_path, "table_rise_error_ps =  1.11257e+01\n")
    assert crossings.read_run(tmp_path)["table_rise_error_ps"] == pytest.approx(11.1257)
