import math

import pytest

from ilitra import trim

TARGET = trim.F_TRIM


def run_search(frequency_of):
    """Drive the search as the deck does, returning the codes it measured and the code chosen."""
    table, measured = {}, []
    while True:
        following, _ = trim.search(table)
        if following is None:
            return measured, trim.chosen(table)
        measured.append(following)
        table[following] = frequency_of(following)


def falling_table(top, step):
    return lambda code: top - code * step


def test_nearest_code_below_and_above_the_target():
    # codes land 30 MHz above and 120 MHz below the target: keep the upper one
    measured, code = run_search(lambda code: TARGET + 30e6 - (code - 3) * 150e6)
    assert code == 3
    assert len(measured) <= 5
    # 120 MHz above and 30 MHz below: keep the lower one
    measured, code = run_search(lambda code: TARGET + 120e6 - (code - 3) * 150e6)
    assert code == 4


def test_every_code_above_the_target_gives_code_seven():
    measured, code = run_search(falling_table(TARGET + 2e9, 150e6))
    assert code == 7


def test_every_code_below_the_target_gives_code_zero():
    measured, code = run_search(falling_table(TARGET - 100e6, 150e6))
    assert code == 0
    assert 0 in measured


def test_a_code_that_does_not_oscillate_counts_as_too_slow():
    def frequency_of(code):
        return math.nan if code >= 6 else TARGET + 900e6 - code * 150e6
    measured, code = run_search(frequency_of)
    assert code == 5


def test_known_table_exhaustively():
    table = [10.32e9, 10.17e9, 9.98e9, 9.84e9, 9.62e9, 9.50e9, 9.36e9, 9.27e9]
    measured, code = run_search(lambda code: table[code])
    nearest = min(range(8), key=lambda index: abs(table[index] - TARGET))
    assert code == nearest
    assert len(set(measured)) == len(measured)


def test_chosen_refuses_an_unfinished_search():
    with pytest.raises(ValueError):
        trim.chosen({4: 10e9})


def test_table_round_trip_and_garbled_line(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("4 1.0e10\n6 9.7e9\n")
    assert trim.read_table(path) == {4: 1.0e10, 6: 9.7e9}
    path.write_text("4 1.0e10 extra\n")
    with pytest.raises(ValueError):
        trim.read_table(path)


def test_residual_against_the_target():
    assert trim.residual_pct(TARGET * 1.02) == pytest.approx(2.0)
    assert trim.residual_pct(TARGET * 0.995) == pytest.approx(-0.5)


@pytest.mark.parametrize("frequency", [math.nan, 0.0, -1e9])
def test_residual_without_a_frequency_fails(frequency):
    with pytest.raises(ValueError):
        trim.residual_pct(frequency)
