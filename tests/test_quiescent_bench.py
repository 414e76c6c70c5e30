import pytest

from benches.quiescent import QuiescentError, deck_text, read_power, worst


# POWER LINE
def test_power_read_from_log():
    text = "i_vdd = -5.4e-09\npower = 6.88064\nNote: Simulation executed from .control section\n"
    assert read_power(text, "stopped_code7") == pytest.approx(6.88064)


@pytest.mark.parametrize("text", [
    "i_vdd = -5.4e-09\n",
    "power = 6.8\npower = 6.9\n",
    "power = six\n",
    "power = nan\n",
    "power = -6.88\n",
    "power = 0\n",
])
def test_missing_garbled_or_negative_power_fails(text):
    with pytest.raises(QuiescentError):
        read_power(text, "running_code8")


# WORST CASE
@pytest.mark.parametrize("powers", [
    {"stopped_code7": 6.88, "running_code7": 7.31},
    {"running_code7": 7.31, "stopped_code7": 6.88},
])
def test_worst_is_the_largest_in_either_order(powers):
    assert worst(powers) == ("running_code7", 7.31)


def test_no_power_fails():
    with pytest.raises(QuiescentError):
        worst({})


# DECKS
def test_running_deck_runs_clk_and_checks_its_edges():
    deck = deck_text("header.spice", "netlist.spice", 9, "running")
    assert ".param code=9 clk_free=1" in deck
    assert "rise=3000" in deck
    assert deck.splitlines().count(".include header.spice") == 1


def test_stopped_deck_gates_clk():
    deck = deck_text("header.spice", "netlist.spice", 7, "stopped")
    assert ".param code=7 clk_free=0" in deck
    assert "rise=3000" not in deck
    assert "klu" not in deck
