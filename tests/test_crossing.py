import pytest

from gelres import crossing
from gelres.waveform import BenchDataError


def records(codes, gain=4.0, levels=crossing.LEVELS):
    return [{"vin": level, "code": code, "vout": gain * (level - 0.1 * code)}
            for level, code in zip(levels, codes)]


def right_codes(levels=crossing.LEVELS):
    return [round(level * 10) for level in levels]


def test_right_centres_pass(capsys):
    crossing.report(records(right_codes()))
    assert capsys.readouterr().out.splitlines()[-1] == "errors = 0"


def test_centre_in_the_next_code_counts():
    # -200 mV taken as -3 leaves +400 mV of residue at gain 4, the case of a threshold moved in by 50 mV
    codes = right_codes()
    codes[crossing.LEVELS.index(-0.2)] = -3
    judged = crossing.judged_levels(records(codes))
    assert crossing.judge.count_errors(judged) == 1
    codes[crossing.LEVELS.index(0.3)] = 2
    assert crossing.judge.count_errors(crossing.judged_levels(records(codes))) == 2


def test_residue_out_of_range_counts():
    # right codes, but 450 mV at the output of every conversion
    shifted = [{"vin": level, "code": round(level * 10), "vout": 0.45} for level in crossing.LEVELS]
    assert crossing.judge.count_errors(crossing.judged_levels(shifted)) == len(crossing.LEVELS)


def test_missing_conversion_fails():
    with pytest.raises(BenchDataError):
        crossing.judged_levels(records(right_codes())[:-1])


@pytest.mark.parametrize("index", [0, 5])
def test_input_that_is_not_the_level_fails(index):
    garbled = records(right_codes())
    garbled[index]["vin"] = -garbled[index]["vin"] + 0.05
    with pytest.raises(BenchDataError):
        crossing.judged_levels(garbled)
