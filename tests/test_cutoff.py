import pytest

from gelres import cutoff
from gelres.waveform import BenchDataError

SLOPE = 0.025
FIXED = 2.0


def table_lines(charge=None, ratio=1.07, fixed=FIXED):
    """A bench log whose charge is FIXED + SLOPE abs(T), scaled by ratio**(code - 8)."""
    charge = charge or (lambda t, code: (fixed + SLOPE * abs(t)) * ratio ** (code - 8))
    lines = ["some ngspice chatter", "idd_ua = 50"]
    for t in cutoff.SWEEP:
        lines.append(f"qtab {t} 8 1 {charge(t, 8) * 1e-15:.6e}")
    for code in cutoff.CODES:
        for t in cutoff.TRIM_POINTS:
            lines.append(f"qtab {t} {code} 1 {charge(t, code) * 1e-15:.6e}")
    lines.append(f"qtab 40 8 0 {fixed * 1e-15:.6e}")
    return lines


# a clean law

def test_known_law():
    figures = cutoff.report(table_lines())
    assert figures["q_per_ps_ac"] == pytest.approx(25, rel=1e-4)
    assert figures["dt_lin_err_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["dt_sym_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["dt_offset_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["dt_fixed_ps"] == pytest.approx(80, rel=1e-4)
    assert figures["dt_40_ps"] == pytest.approx(25, rel=1e-4)
    assert figures["dt_step_max_pct"] == pytest.approx(7, rel=1e-4)
    assert figures["dt_step_min_pct"] == pytest.approx(7, rel=1e-4)
    assert figures["dt_span_low"] == pytest.approx(1.07 ** -8, rel=1e-4)
    assert figures["dt_span_high"] == pytest.approx(1.07 ** 7, rel=1e-4)


def test_trim_ratio_not_inverted():
    figures = cutoff.report(table_lines(ratio=1 / 1.07))
    assert figures["dt_span_low"] > 1
    assert figures["dt_step_max_pct"] < 0


# worst picks, unequal values in both orders

@pytest.mark.parametrize("sign", [1, -1])
def test_asymmetry_found_on_either_side(sign):
    def charge(t, code):
        extra = 0.05 if t * sign == 20 else 0.01 if t * sign == 60 else 0
        return FIXED + SLOPE * abs(t) + extra
    figures = cutoff.report(table_lines(charge))
    assert figures["dt_sym_ps"] == pytest.approx(0.05 / SLOPE, rel=1e-2)


@pytest.mark.parametrize("code,other", [(3, 11), (11, 3)])
def test_step_extremes_in_either_order(code, other):
    def gain(c):
        return 1.07 ** (c - 8) * (1.02 if c >= code else 1) * (0.99 if c >= other else 1)

    def charge(t, c):
        return FIXED + SLOPE * abs(t) * gain(c)
    figures = cutoff.report(table_lines(charge))
    assert figures["dt_step_max_pct"] == pytest.approx((1.07 * 1.02 - 1) * 100, rel=1e-4)
    assert figures["dt_step_min_pct"] == pytest.approx((1.07 * 0.99 - 1) * 100, rel=1e-4)


def test_offset_against_ritc_off():
    lines = table_lines()
    lines[-1] = f"qtab 40 8 0 {(FIXED - 0.05) * 1e-15:.6e}"
    figures = cutoff.report(lines)
    assert figures["dt_offset_ps"] == pytest.approx(2, rel=1e-3)


def test_dead_zone_shows_as_linearity_error():
    def charge(t, code):
        return FIXED + SLOPE * max(abs(t) - 10, 0) * 1.07 ** (code - 8)
    figures = cutoff.report(table_lines(charge))
    assert figures["dt_lin_err_ps"] > 3


# missing or garbled input

def test_missing_run_fails():
    lines = [line for line in table_lines() if not line.startswith("qtab -40 ")]
    with pytest.raises(BenchDataError):
        cutoff.report(lines)


def test_garbled_value_fails():
    lines = table_lines()
    lines[3] = "qtab -80 8 1 nan"
    with pytest.raises(BenchDataError):
        cutoff.report(lines)
    lines[3] = "qtab -80 8 1"
    with pytest.raises(BenchDataError):
        cutoff.report(lines)


def test_flat_charge_fails():
    with pytest.raises(BenchDataError):
        cutoff.report(table_lines(lambda t, code: FIXED))


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cutoff.main() == 1
