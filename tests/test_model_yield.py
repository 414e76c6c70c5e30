from statistics import NormalDist

import pytest

from model.trim_yield import YieldError, main, trim_yield, trimmable


def test_range_of_the_four_bit_trim():
    assert trimmable(25.0, 40.0) == [(-215.0, 240.0)]


def test_yield_of_a_known_spread():
    unit = NormalDist()
    expected = unit.cdf(240 / 60) - unit.cdf(-215 / 60)
    assert trim_yield(0.0, 60.0) == pytest.approx(expected, rel=1e-12)
    assert 1 - trim_yield(0.0, 60.0) == pytest.approx(2.01e-4, rel=0.01)


def test_positive_offsets_reach_further_than_negative_ones():
    # Code 0 lowers the trip point by eight steps, code 15 raises it by seven.
    assert trim_yield(230.0, 10.0) == pytest.approx(NormalDist().cdf(1.0), rel=1e-9)
    assert trim_yield(-230.0, 10.0) == pytest.approx(NormalDist().cdf(-1.5), rel=1e-9)


def test_half_the_step_halves_the_range():
    assert trimmable(12.5, 40.0) == [(-127.5, 140.0)]


def test_coarse_step_leaves_gaps():
    ranges = trimmable(100.0, 40.0)
    assert len(ranges) == 16
    assert trim_yield(50.0, 1.0, step=100.0) < 1e-6
    assert trim_yield(0.0, 1.0, step=100.0) == pytest.approx(1.0)


@pytest.mark.parametrize("sigma", [0.0, -5.0])
def test_spread_of_zero_or_less_fails(sigma):
    with pytest.raises(YieldError, match="sigma"):
        trim_yield(0.0, sigma)


def test_command_prints_the_yield(capsys):
    assert main(["--mean", "0", "--sigma", "60"]) == 0
    output = capsys.readouterr().out
    assert "offsets from -215 to 240 mV trim to within 40 mV" in output
    assert "trim_yield = 0.999799" in output


def test_command_with_a_garbled_number_fails():
    with pytest.raises(SystemExit) as stop:
        main(["--mean", "O.5", "--sigma", "60"])
    assert stop.value.code == 2


def test_command_without_sigma_fails():
    with pytest.raises(SystemExit) as stop:
        main(["--mean", "0.5"])
    assert stop.value.code == 2


def test_command_with_a_negative_step_fails(capsys):
    assert main(["--mean", "0", "--sigma", "60", "--step", "-25"]) == 1
    assert "trim_yield" not in capsys.readouterr().out
