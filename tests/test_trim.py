import math

import numpy as np
import pytest

from gelres import runner, trim
from gelres.waveform import BenchDataError


class Stage:
    """A stage with known thresholds, compression and RITC term."""

    def __init__(self, span=1.06, a3=-10.0, b_mid=0.6, gain=4.0):
        self.span, self.a3, self.b_mid, self.gain = span, a3, b_mid, gain

    def thresholds(self, vtc):
        scale = self.span * 1.0404 ** (vtc - 8)
        return [t * scale for t in (-0.25, -0.15, -0.05, 0.05, 0.15, 0.25)]

    def transfer(self, x, dt, ritc, vtc=8):
        # the RITC term follows Kvtc, the inverse of the span's trim law
        b = self.b_mid * 1.08 ** (dt - 8) * 1.0404 ** -(vtc - 8) if ritc else 0.0
        return self.gain * (x + b * x * abs(x) + self.a3 * x**3)

    def measure(self, levels, vtc, dt, ritc):
        results = []
        for vin in levels:
            code = sum(vin > t for t in self.thresholds(vtc)) - 3
            vout = self.transfer(vin - 0.1 * code, dt, ritc, vtc)
            results.append((code, trim.residue_code(vout)))
        return results

    def batches(self, batches):
        return [self.measure(*batch) for batch in batches]


def best_code_by_spectrum(stage, vtc=8):
    n = np.arange(64)
    x = trim.TEST_AMPLITUDE * np.cos(2 * np.pi * 31 * n / 64)
    third = []
    for code in range(16):
        y = np.array([stage.transfer(v, code, True, vtc) for v in x])
        third.append(abs(np.fft.rfft(y)[(3 * 31) % 64]))
    return int(np.argmin(third))


def test_backend_code_round_trip():
    assert trim.residue_code(0.0) == 512
    assert trim.residue_code(-0.5) == 0
    assert trim.residue_code(0.5) == 1023
    assert trim.residue_voltage(trim.residue_code(0.1234)) == pytest.approx(0.1234, abs=0.8 / 1024)


def test_vtc_code_centres_thresholds():
    # ramps of 20 and 30 mV spacing place each threshold within 10 and 15 mV,
    # about two codes of this stage's 4 % law
    stage = Stage(span=1.08)
    result = trim.procedure(stage.batches)
    expected = 8 - math.log(1.08) / math.log(1.0404)
    assert abs(result["vtc_code"] - expected) <= 2.1
    narrow = trim.procedure(Stage(span=0.94).batches)
    assert result["vtc_code"] < 8 < narrow["vtc_code"]


def test_dt_code_nulls_third_harmonic():
    stage = Stage(a3=-10.0, b_mid=0.6)
    result = trim.procedure(stage.batches)
    assert result["a3"] == pytest.approx(-10.0, rel=0.25)
    assert abs(result["dt_code"] - best_code_by_spectrum(stage, result["vtc_code"])) <= 1


def test_dt_code_at_a_trimmed_vtc_code():
    stage = Stage(span=1.08, a3=-10.0, b_mid=0.6)
    result = trim.procedure(stage.batches)
    assert result["vtc_code"] != 8
    assert abs(result["dt_code"] - best_code_by_spectrum(stage, result["vtc_code"])) <= 1


def test_batches_are_independent_and_counted():
    seen = []

    def measure(batches):
        seen.extend(batches)
        return Stage().batches(batches)

    result = trim.procedure(measure)
    assert result["levels"] == sum(len(batch[0]) for batch in seen) <= trim.LEVEL_BUDGET
    assert {batch[1] for batch in seen} == {8, trim.probe_code()}


def test_short_answer_fails():
    with pytest.raises(BenchDataError):
        trim.procedure(lambda batches: [result[:-1] for result in Stage().batches(batches)])


def test_dt_code_follows_compression():
    weak = trim.procedure(Stage(a3=-7.0, b_mid=0.6).batches)
    strong = trim.procedure(Stage(a3=-14.0, b_mid=0.6).batches)
    assert weak["dt_code"] < strong["dt_code"]


def test_level_budget():
    assert trim.procedure(Stage().batches)["levels"] <= trim.LEVEL_BUDGET


def test_lost_threshold_fails():
    with pytest.raises(BenchDataError):
        trim.procedure(Stage(span=1.6).batches)


def test_dead_ritc_fails():
    with pytest.raises(BenchDataError):
        trim.dt_code(-10.0, 0.0)


def test_runner_deck_and_log(tmp_path):
    from gelres import runner
    text = runner.deck([0.0, 0.1], 8, 9, True, "h.spice", "n.spice", "t.txt")
    assert "$ROOT" not in text
    assert ".param vtc_code=8 dt_code=9 ritc=1" in text
    source = runner.input_source("vinp", [0.0, 0.1], 1)
    assert "6n 0.60000 6.05n 0.65000" in source
    good = tmp_path / "good.log"
    good.write_text("Warning: singular matrix\nNo. of Data Rows : 10\n")
    runner.check_log(good, "good")
    bad = tmp_path / "bad.log"
    bad.write_text("Cannot open shared library x.so\n")
    with pytest.raises(BenchDataError):
        runner.check_log(bad, "bad")


def test_dt_at_full_residue_scales_to_50_mv():
    from gelres.trimbench import dt_at_full_residue
    records = [{"rise": 0.0, "width": 1.030e-9}, {"rise": 1e-8, "width": 1.010e-9}]
    # 30 ps and 10 ps added at -40 and +40 mV: 20 ps at 40 mV, 25 ps at 50 mV
    assert dt_at_full_residue(records, [-0.04, 0.04], 1.0e-9) == pytest.approx(25e-12, rel=1e-6)
    assert dt_at_full_residue(records[::-1], [0.04, -0.04], 1.0e-9) == pytest.approx(25e-12, rel=1e-6)
    with pytest.raises(BenchDataError):
        dt_at_full_residue(records, [0.02, 0.04], 1.0e-9)
    with pytest.raises(BenchDataError):
        dt_at_full_residue([records[0], {"rise": 1e-8}], [-0.04, 0.04], 1.0e-9)


def test_spiceinit_written_once(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("osdi 'first'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    folder = tmp_path / "run"
    folder.mkdir()
    runner.spiceinit(str(folder))
    (kit / ".spiceinit").write_text("osdi 'second'\n")
    runner.spiceinit(str(folder))
    assert (folder / ".spiceinit").read_text() == "osdi 'first'\n"
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit"]


def test_spiceinit_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(OSError):
        runner.spiceinit(str(tmp_path))


def test_span_target_centres_the_supply_range():
    assert trim.span_target(1.2) == pytest.approx(1.0)
    assert trim.span_target(1.14) == pytest.approx(1.108, abs=1e-3)
    assert trim.span_target(1.26) == pytest.approx(0.907, abs=1e-3)
    # the targets at the two ends land on the same span at 1.2 V
    assert trim.span_target(1.14) * (1.14 / 1.2) ** 2 == pytest.approx(trim.span_target(1.26) * (1.26 / 1.2) ** 2)


def test_vtc_code_follows_the_tester_supply():
    # a stage whose span is 1 at mid code: at a low supply the procedure widens it, at a high one narrows it
    stage = Stage(span=1.0)
    low = trim.procedure(stage.batches, supply=1.14)
    high = trim.procedure(stage.batches, supply=1.26)
    expected = 8 + math.log(trim.span_target(1.14)) / math.log(1.0404)
    assert abs(low["vtc_code"] - expected) <= 2.1
    assert high["vtc_code"] < 8 < low["vtc_code"]


@pytest.mark.parametrize("supply", [0.0, 1.8, float("nan")])
def test_supply_outside_the_range_fails(supply):
    with pytest.raises(BenchDataError):
        trim.procedure(Stage().batches, supply=supply)
