import pytest

from tools.plots import PlotError, crossing, read_table, thresholds

CASES = "tests/cases"
COLUMNS = ["overdrive_mv", "delay_rise_us", "delay_fall_us"]


def triangle(rise, fall, low=0.74, high=0.86, steps=600, vdd=1.2):
    """VDIV up and down, TRIP high from rise on the way up until fall on the way down."""
    vdiv, trip, high_now = [], [], False
    for index in range(2 * steps + 1):
        up = index <= steps
        value = low + (high - low) * (index / steps if up else 2 - index / steps)
        if up and value >= rise:
            high_now = True
        if not up and value <= fall:
            high_now = False
        vdiv.append(value)
        trip.append(vdd if high_now else 0.0)
    return vdiv, trip


# TABLES
def test_known_table_reads_back_exactly():
    table = read_table(f"{CASES}/plot_delay_known.txt", COLUMNS)
    assert table == {"overdrive_mv": [2.0, 10.0, 50.0], "delay_rise_us": [612.5, 121.75, 41.0],
                     "delay_fall_us": [655.25, 130.5, -0.35]}


def test_columns_are_read_by_name():
    table = read_table(f"{CASES}/plot_delay_known.txt", ["delay_fall_us", "overdrive_mv"])
    assert table["delay_fall_us"] == [655.25, 130.5, -0.35]
    assert table["overdrive_mv"] == [2.0, 10.0, 50.0]


@pytest.mark.parametrize("name, message", [
    ("plot_delay_garbled.txt", "not a number"),
    ("plot_delay_short_row.txt", "fields where the header has"),
    ("plot_delay_no_fall_column.txt", "no column delay_fall_us"),
    ("plot_delay_nan.txt", "not finite"),
    ("no_such_table.txt", "cannot read"),
])
def test_garbled_or_missing_table_fails(name, message):
    with pytest.raises(PlotError, match=message):
        read_table(f"{CASES}/{name}", COLUMNS)


def test_header_alone_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("overdrive_mv delay_rise_us delay_fall_us\n")
    with pytest.raises(PlotError, match="only 0 rows"):
        read_table(path, COLUMNS)


# THRESHOLDS
def test_crossing_interpolates_both_directions():
    x, y = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.5, 0.0]
    assert crossing(x, y, 0.25, True) == (0.25, 1)
    assert crossing(x, y, 0.25, False)[0] == pytest.approx(2.5)


def test_thresholds_of_a_known_triangle():
    rising, falling = thresholds(*triangle(rise=0.8095, fall=0.7874))
    assert rising == pytest.approx(0.8095, abs=2.5e-4)
    assert falling == pytest.approx(0.7874, abs=2.5e-4)
    assert rising - falling == pytest.approx(0.0221, abs=5e-4)


def test_falling_threshold_is_taken_after_the_rise():
    vdiv, trip = triangle(rise=0.80, fall=0.78)
    vdiv, trip = [0.75, 0.76] + vdiv, [1.2, 0.0] + trip
    rising, falling = thresholds(vdiv, trip)
    assert (rising, falling) == (pytest.approx(0.80, abs=2.5e-4), pytest.approx(0.78, abs=2.5e-4))


def test_output_that_never_switches_fails():
    vdiv, _ = triangle(rise=0.8, fall=0.78)
    with pytest.raises(PlotError, match="swings only"):
        thresholds(vdiv, [0.0] * len(vdiv))


def test_output_that_never_falls_fails():
    vdiv, trip = triangle(rise=0.8, fall=0.70)
    with pytest.raises(PlotError, match="never falls"):
        thresholds(vdiv, trip)
