import pytest

from gemq.sweep import Sweep

GRID = [-30, -20, -12, -8, -6, -4, -2, 0, 2]


def amplifier(gain_db, saturation_dbm):
    """A record whose output follows pin + gain and flattens toward saturation, and the levels it was asked for."""
    asked = []

    def run(level):
        asked.append(level)
        pout = level + gain_db
        return {"pin": level, "pout": pout - max(0.0, pout - saturation_dbm + 3) ** 2 / 12}
    return run, asked


def test_bracket_runs_only_the_neighbours_around_the_crossing():
    run, asked = amplifier(12, 8)
    sweep = Sweep(run, GRID)
    low, high = sweep.bracket(lambda record: record["pout"], 6.0, sweep.start_for(6.0, 12))
    assert (low, high) == (-6, -4)
    assert asked == [-6, -4]


def test_bracket_walks_down_and_up_from_a_wrong_start():
    run, asked = amplifier(12, 8)
    sweep = Sweep(run, GRID)
    assert sweep.bracket(lambda record: record["pout"], 6.0, start=len(GRID) - 2) == (-6, -4)
    run, asked = amplifier(12, 8)
    sweep = Sweep(run, GRID)
    assert sweep.bracket(lambda record: record["pout"], 6.0, start=0) == (-6, -4)
    assert asked[0] == -30 and asked[-1] == -4


def test_start_follows_the_gain():
    sweep = Sweep(lambda level: {}, GRID)
    assert GRID[sweep.start_for(6.0, 12)] == -6
    assert GRID[sweep.start_for(6.0, 10)] == -4
    assert GRID[sweep.start_for(6.0, 40)] == -30


def test_each_level_runs_once_and_records_come_in_order():
    run, asked = amplifier(12, 8)
    sweep = Sweep(run, GRID)
    for level in (2, -30, -20, 2):
        sweep.run(level)
    assert asked == [2, -30, -20]
    assert [record["pin"] for record in sweep.ordered()] == [-30, -20, 2]


def test_a_target_outside_the_sweep_fails():
    run, _ = amplifier(12, 8)
    sweep = Sweep(run, GRID)
    with pytest.raises(SystemExit, match="never crosses 30"):
        sweep.bracket(lambda record: record["pout"], 30.0)
    with pytest.raises(SystemExit, match="never crosses -50"):
        sweep.bracket(lambda record: record["pout"], -50.0)


def test_off_grid_level_and_bad_grid_fail():
    sweep = Sweep(lambda level: {}, GRID)
    with pytest.raises(ValueError, match="not on the grid"):
        sweep.run(-7)
    with pytest.raises(ValueError):
        Sweep(lambda level: {}, [0, -2])


def test_gain_is_the_mean_of_the_drives_asked_for():
    run, asked = amplifier(12, 8)
    sweep = Sweep(run, GRID)
    assert sweep.gain([-30, -20]) == pytest.approx(12)
    assert asked == [-30, -20]
    # -4 dBm gives 8 - 0.75 dBm out, 11.25 dB of gain; both orders give the same mean
    assert sweep.gain([-30, -4]) == pytest.approx(11.625)
    assert sweep.gain([-4, -30]) == pytest.approx(11.625)
