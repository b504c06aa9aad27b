import numpy as np
import pytest

from gelres import post, thdbench
from gelres.waveform import BenchDataError

from test_measure import figures, stage_table


def sine_record(count=66):
    """Residues and inputs of one 66-conversion run with a -60 dB third harmonic."""
    n = np.arange(count)
    phase = 2 * np.pi * 31 * (n - 2) / 64
    residues = 0.16 * np.cos(phase) + 0.16e-3 * np.cos(3 * phase)
    return residues, 0.04 * np.cos(phase)


def split_tables(folder, widths=None, decks=4):
    """Deck k holds samples 16 k - 2 to 16 k + 15 of the 66-conversion record, shifted by two."""
    residues, inputs = sine_record()
    size = 64 // decks
    names = []
    for index in range(decks):
        part = slice(size * index, size * index + size + 2)
        deck_widths = [1e-9] * (size + 2) if widths is None else widths[index]
        name = f"thd{index}"
        stage_table(folder, name, [0] * (size + 2), residues[part], inputs[part], [2.01e-9] * (size + 2),
                    deck_widths)
        (folder / f"{name}.log").write_text((folder / "run.log").read_text())
        names.append(name)
    return names


def test_plan_covers_the_record_once():
    assert thdbench.plan(4) == [(0, 18), (16, 18), (32, 18), (48, 18)]
    assert thdbench.plan(1) == [(0, 66)]
    with pytest.raises(BenchDataError):
        thdbench.plan(3)


def test_sine_phase_continues_the_record():
    assert thdbench.sine_phase(0) == pytest.approx(10.0)
    # 16 samples are 7.75 input cycles
    assert thdbench.sine_phase(16) == pytest.approx(280.0)
    assert thdbench.sine_phase(32) == pytest.approx(190.0)


def test_deck_text():
    text = thdbench.deck("thd1", 0, 16, 18, "h.spice", "n.spice")
    assert "$ROOT" not in text
    assert ".param ritc=0" in text
    assert "sin(0.6 0.02 4.84375e+07 0 0 280.000000)" in text
    assert "sin(0.6 -0.02 4.84375e+07 0 0 280.000000)" in text
    assert ".tran 100p 183.000n" in text
    assert "wrdata thd1.txt" in text


def test_split_gives_the_single_run_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    names = split_tables(tmp_path)
    post.report_thd_decks(str(tmp_path), names)
    out = figures(capsys.readouterr().out)
    assert out["thd_db"] == pytest.approx(-60.0, abs=0.1)
    assert out["h3_db"] == pytest.approx(-60.0, abs=0.1)
    assert out["h2_db"] < -100
    assert out["window_drift_pct"] == pytest.approx(0.0, abs=1e-6)


def test_split_in_the_wrong_order_is_not_the_sine(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    names = split_tables(tmp_path)
    post.report_thd_decks(str(tmp_path), names[::-1])
    assert figures(capsys.readouterr().out)["thd_db"] > -40


@pytest.mark.parametrize("late", [1.02e-9, 0.98e-9])
def test_split_drift_compares_start_and_end(tmp_path, monkeypatch, capsys, late):
    # sample 1 (deck 0, its last warm-up) and sample 65 (deck 3, its last) share an input
    widths = [[1e-9] * 18 for _ in range(4)]
    widths[3][17] = late
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    post.report_thd_decks(str(tmp_path), split_tables(tmp_path, widths))
    expected = 100 * abs(late - 1e-9) / late
    assert figures(capsys.readouterr().out)["window_drift_pct"] == pytest.approx(expected, abs=0.01)


def test_split_fails_on_a_missing_or_short_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    names = split_tables(tmp_path)
    (tmp_path / "thd2.txt").unlink()
    with pytest.raises(BenchDataError):
        post.report_thd_decks(str(tmp_path), names)
    names = split_tables(tmp_path)
    lines = (tmp_path / "thd1.txt").read_text().splitlines()
    (tmp_path / "thd1.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(BenchDataError):
        post.report_thd_decks(str(tmp_path), names)


def test_split_fails_without_trim_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    names = split_tables(tmp_path)
    (tmp_path / "thd3.log").write_text("no codes here\n")
    with pytest.raises(BenchDataError):
        post.report_thd_decks(str(tmp_path), names)


# record of two runs

def run_folder(folder, thd, wall):
    folder.mkdir()
    figures_text = "".join(f"{name} = {value}\n" for name, value in
                           [("thd_db", thd), ("h2_db", -70.0), ("h3_db", -63.0), ("spur_db", -75.0),
                            ("residue_amplitude_mv", 160.0), ("window_drift_pct", 0.05)])
    (folder / "command.log").write_text("spur_bin = 26\n" + figures_text)
    (folder / "timing.txt").write_text(f"decks 2\noptions method=trap reltol=1e-3\nmax_step 20p\nxtrtol 1\nwall_s {wall}\n"
                                       f"cpu_s {2 * wall}\n")
    return str(folder)


@pytest.mark.parametrize("order", [(-62.0, -60.5), (-60.5, -62.0)])
def test_record_difference_is_second_minus_first(tmp_path, order):
    from gelres import thdrecord
    text = thdrecord.table("a", run_folder(tmp_path / "a", order[0], 100.0),
                           "b", run_folder(tmp_path / "b", order[1], 400.0))
    assert f"| thd_db | {order[0]:.2f} | {order[1]:.2f} | {order[1] - order[0]:+.2f} |" in text
    assert "| wall_s | 100.0 | 400.0 | |" in text
    assert "THD moves by 1.50 dB." in text


def test_record_fails_on_a_missing_or_garbled_run(tmp_path):
    from gelres import thdrecord
    good = run_folder(tmp_path / "good", -62.0, 100.0)
    with pytest.raises(BenchDataError):
        thdrecord.table("a", good, "b", str(tmp_path / "absent"))
    garbled = run_folder(tmp_path / "garbled", -62.0, 100.0)
    (tmp_path / "garbled" / "command.log").write_text("thd_db = nan-ish\n")
    with pytest.raises(BenchDataError):
        thdrecord.table("a", good, "b", garbled)
    short = run_folder(tmp_path / "short", -62.0, 100.0)
    (tmp_path / "short" / "command.log").write_text("thd_db = -62.0\n")
    with pytest.raises(BenchDataError):
        thdrecord.table("a", good, "b", short)
    untimed = run_folder(tmp_path / "untimed", -62.0, 100.0)
    (tmp_path / "untimed" / "timing.txt").unlink()
    with pytest.raises(BenchDataError):
        thdrecord.table("a", good, "b", untimed)
