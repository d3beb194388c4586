import numpy as np
import pytest

from reecap.bench import BenchError
from reecap.tran import CONVERSIONS, group_levels
from reecap.tran_bench import model_error_lsb, write_deck

TRANSISTOR = np.array([51, 971, 182, 840, 314, 708, 445, 577])


def test_equal_codes_agree():
    assert model_error_lsb(TRANSISTOR, TRANSISTOR.copy()) == 0


@pytest.mark.parametrize("index", [0, 3, 7])
def test_largest_difference_either_sign(index):
    model = TRANSISTOR.copy()
    model[index] += 2
    assert model_error_lsb(TRANSISTOR, model) == 2
    model[index] -= 4
    assert model_error_lsb(TRANSISTOR, model) == 2


def test_worst_found_in_both_orders():
    model = TRANSISTOR + np.array([1, 0, 0, 0, 0, 0, 0, 3])
    assert model_error_lsb(TRANSISTOR, model) == 3
    assert model_error_lsb(TRANSISTOR[::-1], model[::-1]) == 3


def test_missing_model_code_fails():
    with pytest.raises(BenchError):
        model_error_lsb(TRANSISTOR, TRANSISTOR[:7])


def test_missing_transistor_codes_fail():
    with pytest.raises(BenchError):
        model_error_lsb(np.array([], dtype=int), np.array([], dtype=int))


@pytest.mark.parametrize("bad", [np.array([51.5] + [0] * 7), np.array([-1] + [0] * 7),
                                 np.array([1024] + [0] * 7)])
def test_garbled_model_codes_fail(bad):
    with pytest.raises(BenchError):
        model_error_lsb(TRANSISTOR, bad)


def test_deck_puts_header_and_netlist_behind_the_title(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title line\n.include $ROOT/circuits/x.sp\n.end\n")
    deck = write_deck(tmp_path, "/h/header.spice", "/n/cells.spice", bench=bench, root="/project")
    lines = deck.read_text().splitlines()
    assert lines[:4] == ["title line", ".include /h/header.spice", ".include /n/cells.spice",
                         ".include /project/circuits/x.sp"]


def test_deck_without_title_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("")
    with pytest.raises(BenchError):
        write_deck(tmp_path, "h", "n", bench=bench, root="/project")


LEVELS = [-0.9, 0.9, -0.642857, 0.642857, -0.385714, 0.385714, -0.128571, 0.128571]


def _schedule(counts):
    inputs = [v for v, n in zip(LEVELS, counts) for _ in range(n)]
    return inputs, list(range(len(inputs)))


def test_levels_grouped_in_the_decks_schedule():
    inputs, codes = _schedule(CONVERSIONS)
    levels = group_levels(inputs, codes)
    assert [value for value, _ in levels] == LEVELS
    assert levels[1][1] == [1, 2] and levels[2][1] == [3, 4] and levels[7][1] == [9]


@pytest.mark.parametrize("counts", [(2, 2, 2, 2, 2, 2, 2, 2), (1, 1, 2, 1, 1, 1, 1, 1), (1, 2, 2, 1, 1, 1, 1)])
def test_levels_off_the_schedule_fail(counts):
    inputs, codes = _schedule(counts)
    with pytest.raises(BenchError):
        group_levels(inputs, codes)
