import math

import numpy as np
import pytest

from gelres import conversion, cubic, spectrum, stage, thresholds
from gelres.waveform import BenchDataError, crossings, load_table


def coherent(amplitudes, count=64, cycles=31):
    n = np.arange(count)
    return sum(a * np.cos(2 * np.pi * order * cycles * n / count + 0.3 * order)
               for order, a in enumerate(amplitudes, start=1))


# THD of a coherent record

def test_thd_known_harmonics():
    samples = coherent([0.16, 0.16e-3, 0.08e-3])
    expected = 20 * math.log10(math.hypot(1e-3, 0.5e-3))
    assert spectrum.thd_db(samples, 31) == pytest.approx(expected, abs=0.01)


def test_thd_scales_with_harmonic():
    small = spectrum.thd_db(coherent([1, 0, 1e-3]), 31)
    large = spectrum.thd_db(coherent([1, 0, 2e-3]), 31)
    assert large - small == pytest.approx(6.02, abs=0.01)


def test_thd_ignores_offset():
    samples = coherent([1, 0, 1e-3])
    assert spectrum.thd_db(samples + 0.3, 31) == pytest.approx(spectrum.thd_db(samples, 31), abs=1e-6)


def test_thd_rejects_bad_records():
    with pytest.raises(BenchDataError):
        spectrum.thd_db(coherent([1, 0, 1e-3]), 32)
    with pytest.raises(BenchDataError):
        spectrum.thd_db([1.0, 2.0, 3.0], 1)
    samples = coherent([1, 0, 1e-3])
    samples[5] = np.nan
    with pytest.raises(BenchDataError):
        spectrum.thd_db(samples, 31)


# cubic fit

def test_cubic_recovers_signs():
    x = np.linspace(-0.04, 0.04, 9)
    y = 0.001 - 4.7 * x + 2.0 * x**2 + 30.0 * x**3
    c0, c1, c2, c3 = cubic.fit(x, y)
    assert (c0, c1, c2, c3) == pytest.approx((0.001, -4.7, 2.0, 30.0), rel=1e-6)


def test_cubic_thd_matches_spectrum():
    coefficients = (0.0, 4.0, 3.0, -40.0)
    amplitude = 0.04
    n = np.arange(64)
    x = amplitude * np.cos(2 * np.pi * 31 * n / 64)
    y = np.polynomial.polynomial.polyval(x, coefficients)
    assert cubic.thd_db(coefficients, amplitude) == pytest.approx(spectrum.thd_db(y, 31), abs=0.01)


def test_cubic_needs_four_points():
    with pytest.raises(BenchDataError):
        cubic.fit([0, 1, 1, 2], [0, 1, 1, 2])


# thresholds

LEVELS = np.array([0.02, -0.02, 0.1, -0.1, 0.2, -0.2, 0.3, -0.3, 0.375, -0.375])


def margins_for(threshold, inputs=LEVELS):
    """Edge spacing of a VTC with a cubic term, zero at `threshold`."""
    def spacing(v):
        return 0.8e-9 * v + 0.6e-9 * v ** 3
    return spacing(inputs) - spacing(threshold)


def test_locate_known_crossing():
    margins = margins_for(0.152)
    assert thresholds.locate(LEVELS, margins, (margins > 0).astype(int)) == pytest.approx(0.152, abs=1e-5)


def test_locate_30mv_error():
    margins = margins_for(0.18)
    assert thresholds.locate(LEVELS, margins, (margins > 0).astype(int)) == pytest.approx(0.18, abs=1e-5)
    margins = margins_for(-0.28)
    assert thresholds.locate(LEVELS, margins, (margins > 0).astype(int)) == pytest.approx(-0.28, abs=1e-5)


def test_locate_rejects_swapped_decisions():
    margins = margins_for(0.152)
    with pytest.raises(BenchDataError):
        thresholds.locate(LEVELS, margins, (margins < 0).astype(int))


def test_locate_rejects_swapped_edges():
    margins = margins_for(0.152)
    with pytest.raises(BenchDataError):
        thresholds.locate(LEVELS, -margins, (margins > 0).astype(int))


def test_locate_needs_both_sides():
    margins = margins_for(0.4)
    with pytest.raises(BenchDataError):
        thresholds.locate(LEVELS, margins, np.zeros(LEVELS.size, dtype=int))


@pytest.mark.parametrize("garble", ["nan", "short", "decision", "repeat"])
def test_locate_rejects_garbled_input(garble):
    inputs = LEVELS.copy()
    margins = margins_for(0.152)
    decisions = (margins > 0).astype(int)
    if garble == "nan":
        margins[3] = np.nan
    elif garble == "short":
        margins = margins[:-1]
    elif garble == "decision":
        decisions[0] = 2
    else:
        inputs[1] = inputs[0]
    with pytest.raises(BenchDataError):
        thresholds.locate(inputs, margins, decisions)


def test_worst_error_either_order():
    ideal = np.array(thresholds.THRESHOLDS)
    first = ideal + np.array([0.003, 0, 0, 0, 0, -0.011])
    second = ideal + np.array([-0.011, 0, 0, 0, 0, 0.003])
    assert thresholds.worst_error(first) == pytest.approx(0.011)
    assert thresholds.worst_error(second) == pytest.approx(0.011)
    with pytest.raises(BenchDataError):
        thresholds.worst_error(ideal + np.array([0, 0, np.nan, 0, 0, 0]))


# conversion judgement

def level(vin, kind, code, gain=4.0):
    return conversion.Level(vin, kind, code, gain * (vin - 0.1 * code))


def test_right_conversions_pass():
    levels = [level(0.375, "fullscale", 3), level(-0.2, "centre", -2), level(0.07, "threshold", 0),
              level(0.45, "overrange", 3)]
    assert conversion.count_errors(levels) == 0


def test_wrong_code_and_residue_fail():
    assert conversion.level_faults(level(0.2, "centre", 1))
    assert conversion.level_faults(level(0.07, "threshold", 2))
    assert not conversion.level_faults(level(0.07, "threshold", 1))
    assert conversion.level_faults(level(0.45, "overrange", 2))
    assert conversion.level_faults(conversion.Level(0.1, "centre", 1, 0.08))


def test_stage_gain():
    levels = [level(v, "centre", c, gain=3.7) for v, c in ((-0.1, -1), (0.0, 0), (0.1, 1))]
    levels += [level(0.03, "threshold", 0, gain=3.7), level(-0.07, "threshold", -1, gain=3.7)]
    assert conversion.stage_gain(levels) == pytest.approx(3.7)


def test_dt_spread_either_order():
    levels = [level(0.0, "centre", 0), level(0.1, "centre", 1), level(-0.1, "centre", -1),
              level(0.03, "threshold", 0), level(0.13, "threshold", 1), level(-0.07, "threshold", -1)]
    tnom = 1e-9
    widths = [tnom, tnom, tnom, tnom + 20e-12, tnom + 23e-12, tnom + 19e-12]
    assert conversion.dt_spread(levels, widths) == pytest.approx(0.15)
    widths = [tnom, tnom, tnom, tnom + 20e-12, tnom + 19e-12, tnom + 23e-12]
    assert conversion.dt_spread(levels, widths) == pytest.approx(0.15)


# tables and edges

def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows))


def test_load_and_crossings(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    ramp = np.linspace(0, 1.2, 11)
    write_table(tmp_path / "a.txt", ["time", "v(a)"], zip(time, ramp))
    loaded_time, columns = load_table(tmp_path / "a.txt", ["v(a)"])
    assert crossings(loaded_time, columns["v(a)"], 0.6, rising=True) == pytest.approx([0.5e-9])
    assert crossings(loaded_time, columns["v(a)"], 0.6, rising=False).size == 0
    assert crossings(loaded_time, -columns["v(a)"], -0.6, rising=False) == pytest.approx([0.5e-9])


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(BenchDataError):
        load_table(tmp_path / "none.txt", ["a"])
    (tmp_path / "g.txt").write_text("time a\n0 1\n1e-9 x\n")
    with pytest.raises(BenchDataError):
        load_table(tmp_path / "g.txt", ["a"])
    (tmp_path / "h.txt").write_text("time b\n0 1\n1e-9 2\n")
    with pytest.raises(BenchDataError):
        load_table(tmp_path / "h.txt", ["a"])
    (tmp_path / "c.txt").write_text("time a\n0 1\n")
    with pytest.raises(BenchDataError):
        load_table(tmp_path / "c.txt", ["a"])


def synthetic_stage(codes, residues, inputs):
    """CLK rising at 5 ns + k x 10 ns, each conversion's results after its CLK fall."""
    time = np.arange(0, 10e-9 * len(codes) + 8e-9, 5e-12)
    phase = (time - 5e-9) % 10e-9
    clk = np.where((time >= 5e-9) & (phase < 5e-9), 1.2, 0.0)
    index = np.clip(((time - 10e-9) // 10e-9).astype(int), 0, len(codes) - 1)
    started = time >= 10e-9
    bits = [np.where(started, (np.array(codes)[index] >> bit) & 1, 0) * 1.2 for bit in range(3)]
    vout = np.where(started, np.array(residues)[index], 0.0)
    entry = np.clip(((time + 4e-9) // 10e-9).astype(int), 0, len(inputs) - 1)
    vin = np.array(inputs)[entry]
    columns = {"clk": clk, "d0": bits[0], "d1": bits[1], "d2": bits[2],
               "nextp": 0.6 + vout / 2, "nextn": 0.6 - vout / 2, "srcp": 0.6 + vin / 2, "srcn": 0.6 - vin / 2}
    return time, columns


def test_stage_records():
    codes = [3, -2 & 7, 0]
    time, columns = synthetic_stage(codes, [0.1, -0.2, 0.05], [0.3, -0.2, 0.01])
    records = stage.conversions(time, columns)
    assert [r["code"] for r in records] == [3, -2, 0]
    assert [r["vout"] for r in records] == pytest.approx([0.1, -0.2, 0.05])
    assert [r["vin"] for r in records] == pytest.approx([0.3, -0.2, 0.01])


def test_decode_twos_complement():
    assert stage.decode([1, 0, 1]) == -3
    assert stage.decode([1, 1, 0]) == 3
    assert stage.decode([0, 0, 0]) == 0


def test_post_fails_on_missing_table(tmp_path, monkeypatch, capsys):
    from gelres import post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "codes"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_post_checks_trim_codes(tmp_path, monkeypatch):
    from gelres import post
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    (tmp_path / "run.log").write_text("trim_vtc = 99.0\ntrim_dt = 8.0\n")
    with pytest.raises(BenchDataError):
        post.check_trim(str(tmp_path))
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(BenchDataError):
        post.check_trim(str(tmp_path))


def threshold_table(path, errors, garble=None):
    """A front end whose thresholds sit `errors` volts (one for each) above ideal."""
    from gelres import thresholds as th
    kvtc, tu = 0.8e-9, 80e-12
    levels = [0.0, 0.0] + list(LEVELS)
    time = np.arange(0, 10e-9 * len(levels) + 2e-9, 2e-12)
    columns = {name: np.zeros_like(time) for name in
               ["clk", "srcp", "srcn"] + [f"xflash.p{k}" for k in range(4)] + [f"xflash.n{k}" for k in range(3)]
               + [f"th{k}" for k in range(6)]}

    # P1 to P3 and N1, N2 serve one threshold each, P0 against N0 sets the common shift
    common = errors[2]
    p_late = [0.0] + [kvtc * (errors[k] - common) for k in (3, 4, 5)]
    n_late = [0.0, -kvtc * (errors[1] - common), -kvtc * (errors[0] - common)]
    for index, vin in enumerate(levels):
        rise = 5e-9 + 10e-9 * index
        period = (time >= rise) & (time < rise + 5e-9)
        columns["clk"][period] = 1.2
        held = (time >= rise - 4e-9) & (time < rise + 6e-9)
        columns["srcp"][held] = 0.6 + vin / 2
        columns["srcn"][held] = 0.6 - vin / 2
        tip = rise + 1e-9
        tin = tip + kvtc * (vin - common)

        def ramp(edge):
            return 1.2 * np.clip((time - edge) / 20e-12, 0, 1)

        p_edges = [tip + k * tu + p_late[k] for k in range(4)]
        n_edges = [tin + (k + 0.5) * tu + n_late[k] for k in range(3)]
        for k in range(4):
            columns[f"xflash.p{k}"][period] = ramp(p_edges[k])[period]
        for k in range(3):
            columns[f"xflash.n{k}"][period] = ramp(n_edges[k])[period]
        for k, (p, n) in enumerate(th.PAIRS):
            if p_edges[p] < n_edges[n]:
                columns[f"th{k}"][period & (time >= rise + 3e-9)] = 1.2
    if garble == "stuck":
        columns["th4"][:] = 0.0
    if garble == "missing":
        columns["xflash.n1"][time > 60e-9] = 0.0
    names = list(columns)
    write_table(path, ["time"] + names, zip(time, *[columns[n] for n in names]))


@pytest.mark.parametrize("errors", [
    [0.0] * 6,
    [0.0, 0.0, 0.0, 0.0, 0.03, 0.0],
    [0.0, -0.03, 0.0, 0.0, 0.0, 0.0],
    [0.004, 0.0, 0.0, 0.0, 0.0, -0.012],
    [-0.012, 0.0, 0.0, 0.0, 0.0, 0.004],
    [0.0, 0.0, 0.006, 0.0, 0.0, 0.0],
])
def test_threshold_report(tmp_path, monkeypatch, capsys, errors):
    from gelres import post
    threshold_table(tmp_path / "threshold.txt", errors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "threshold"]) == 0
    line = [l for l in capsys.readouterr().out.splitlines() if l.startswith("error_mv")][0]
    assert float(line.split("=")[1]) == pytest.approx(max(abs(e) for e in errors) * 1e3, abs=0.3)


@pytest.mark.parametrize("garble", ["stuck", "missing"])
def test_threshold_report_fails_on_garbled_table(tmp_path, monkeypatch, garble):
    from gelres import post
    threshold_table(tmp_path / "threshold.txt", [0.0] * 6, garble)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "threshold"]) == 1


def test_threshold_report_fails_without_table(tmp_path, monkeypatch):
    from gelres import post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "threshold"]) != 0


def test_cutoff_after_clock_fall_gives_negative_margin():
    time, columns = synthetic_stage([0, 0], [0.0, 0.0], [0.0, 0.0])
    integ = np.zeros_like(time)
    for rise in (5e-9, 15e-9):
        integ[(time > rise + 3.5e-9) & (time < rise + 5.3e-9)] = 1.2
    columns["xdut.integ"] = integ
    records = stage.conversions(time, columns)
    assert records[0]["cutoff_margin"] == pytest.approx(-0.3e-9, abs=0.02e-9)
    assert records[0]["width"] == pytest.approx(1.8e-9, abs=0.02e-9)


# Harmonics apart and the largest other bin

def test_harmonics_apart():
    samples = coherent([1.0, 2e-3, 1e-3])
    assert spectrum.harmonic_db(samples, 31, 2) == pytest.approx(20 * math.log10(2e-3), abs=0.01)
    assert spectrum.harmonic_db(samples, 31, 3) == pytest.approx(20 * math.log10(1e-3), abs=0.01)


def test_largest_spur_skips_harmonics():
    n = np.arange(64)
    samples = coherent([1.0, 0.1, 0.1]) + 1e-3 * np.cos(np.pi * n) + 3e-3 * np.cos(2 * np.pi * 5 * n / 64)
    spur_bin, level = spectrum.largest_spur(samples, 31)
    assert spur_bin == 5
    assert level == pytest.approx(20 * math.log10(3e-3), abs=0.01)


def test_harmonics_reject_a_short_record():
    with pytest.raises(BenchDataError):
        spectrum.harmonic_db([1.0, 2.0, 3.0], 1, 2)


# Window drift between repeated inputs

def windows_at(pairs):
    return [{"rise": 10e-9 * k, "vin": vin, "width": width} for k, (vin, width) in enumerate(pairs)]


def test_window_drift_worst_repeat_either_order():
    early = windows_at([(0.0, 1.000e-9), (0.1, 1.000e-9), (0.0, 1.001e-9), (0.1, 1.010e-9)])
    late = windows_at([(0.1, 1.000e-9), (0.0, 1.000e-9), (0.1, 1.001e-9), (0.0, 1.010e-9)])
    for records in (early, late):
        assert stage.window_drift(records) == pytest.approx(0.01 / 1.01, rel=1e-6)


def test_window_drift_uses_first_and_last_repeat():
    records = windows_at([(0.0, 1.00e-9), (0.0, 1.05e-9), (0.0, 1.02e-9)])
    assert stage.window_drift(records) == pytest.approx(0.02 / 1.02, rel=1e-6)


def test_window_drift_needs_a_repeat_and_windows():
    with pytest.raises(BenchDataError):
        stage.window_drift(windows_at([(0.0, 1e-9), (0.1, 1e-9)]))
    records = windows_at([(0.0, 1e-9), (0.0, 1e-9)])
    del records[1]["width"]
    with pytest.raises(BenchDataError):
        stage.window_drift(records)


# Whole-stage reports on synthetic tables

def stage_table(folder, name, codes, residues, inputs, starts, widths, fia_in=None, step=20e-12):
    """A whole-stage table with INTEG high from start to start + width after each CLK rise."""
    from gelres.trimbench import committed_codes
    time = np.arange(0, 10e-9 * len(codes) + 8e-9, step)
    phase = (time - 5e-9) % 10e-9
    clk = np.where((time >= 5e-9) & (phase < 5e-9), 1.2, 0.0)
    index = np.clip(((time - 10e-9) // 10e-9).astype(int), 0, len(codes) - 1)
    started = time >= 10e-9
    bits = [np.where(started, (np.array(codes) & 7)[index] >> bit & 1, 0) * 1.2 for bit in range(3)]
    vout = np.where(started, np.array(residues)[index], 0.0)
    entry = np.clip(((time + 4e-9) // 10e-9).astype(int), 0, len(inputs) - 1)
    vin = np.array(inputs)[entry]
    integ = np.zeros_like(time)
    held = np.zeros_like(time)
    for k, (start, width) in enumerate(zip(starts, widths)):
        rise = 5e-9 + 10e-9 * k
        integ[(time >= rise + start) & (time < rise + start + width)] = 1.2
        if fia_in is not None:
            # the top plates hold the FIA input until START and lose half of it soon after
            held[(time >= rise) & (time < rise + start + 0.1e-9)] = fia_in[k]
            held[(time >= rise + start + 0.1e-9) & (time < rise + 10e-9)] = 0.5 * fia_in[k]
    header = ["time", "clk", "d0", "d1", "d2", "nextp", "nextn", "srcp", "srcn", "xdut.integ"]
    columns = [time, clk, *bits, 0.6 + vout / 2, 0.6 - vout / 2, 0.6 + vin / 2, 0.6 - vin / 2, integ]
    if fia_in is not None:
        header.append("fia_in")
        columns.append(held)
    write_table(folder / f"{name}.txt", header, zip(*columns))
    vtc, dt = committed_codes("typ")
    (folder / "run.log").write_text(f"trim_vtc = {vtc}.0\ntrim_dt = {dt}.0\n")


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines()
            if " = " in line and not line.startswith("level")}


@pytest.mark.parametrize("ends", [(1.0e-9, 0.6e-9), (0.6e-9, 1.0e-9)])
def test_conversion_report_takes_the_worst_cutoff(tmp_path, monkeypatch, capsys, ends):
    from gelres import post
    codes, inputs = [0, 0, 1, -1, 1], [0.0, 0.0, 0.1, -0.1, 0.1]
    widths = [1.0e-9, 1.0e-9, 5e-9 - 2e-9 - ends[0], 5e-9 - 2e-9 - ends[1], 1.0e-9]
    stage_table(tmp_path, "conversion", codes, [0.0] * 5, inputs, [2e-9] * 5, widths)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    assert post.main(["post", "conversion"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["errors"] == 0
    assert out["cutoff_margin_ns"] == pytest.approx(0.6, abs=0.03)


def thd_case(tmp_path, warm_up_residue):
    n = np.arange(66)
    phase = 2 * np.pi * 31 * (n - 2) / 64
    residues = 0.16 * np.cos(phase) + 0.16e-3 * np.cos(3 * phase)
    residues[:2] = warm_up_residue
    inputs = 0.04 * np.cos(phase)
    stage_table(tmp_path, "thd", [0] * 66, residues, inputs, [2.01e-9] * 66, [1e-9] * 66)


@pytest.mark.parametrize("warm_up_residue", [0.0, 0.3])
def test_thd_report_on_a_known_sine(tmp_path, monkeypatch, capsys, warm_up_residue):
    from gelres import post
    thd_case(tmp_path, warm_up_residue)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    post.report_thd_decks(str(tmp_path), ["thd"], ["run.log"])
    out = figures(capsys.readouterr().out)
    assert out["thd_db"] == pytest.approx(-60.0, abs=0.1)
    assert out["h3_db"] == pytest.approx(-60.0, abs=0.1)
    assert out["h2_db"] < -100
    assert out["residue_amplitude_mv"] == pytest.approx(160.0, abs=1.0)
    assert out["window_drift_pct"] == pytest.approx(0.0, abs=1e-6)


def test_steps_report_reads_the_fia_input_before_start(tmp_path, monkeypatch, capsys):
    from gelres import cubic, post
    inputs = [0.0, -0.04, 0.04, -0.03, 0.03, -0.02, 0.02, -0.01, 0.01, 0.0]
    fia_in = [0.8 * vin for vin in inputs]
    gain, a3 = 5.0, -40.0
    residues = [gain * (x + a3 * x**3) for x in fia_in]
    residues[0] = 0.3
    stage_table(tmp_path, "steps", [0] * 10, residues, inputs, [2e-9] * 10, [1e-9] * 10, fia_in=fia_in)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    assert post.main(["post", "steps"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["fia_gain"] == pytest.approx(gain, rel=1e-3)
    assert out["thd_fit_db"] == pytest.approx(cubic.thd_db([0.0, gain, 0.0, gain * a3], 0.032), abs=0.05)
