import numpy as np
import pytest

from reecap.bench import BenchError
from reecap.lp import lp_figures
from reecap.wake import CLOCK_PERIOD, check_bias_off, frame_cycles, mode_figures, wake_time

RELEASE = 1e-6
EDGE = RELEASE - 1e-9


def edge(n):
    return EDGE + n * CLOCK_PERIOD


# tracks after the release: the wake frame's, then 11, 44 and 11 cycles
STARTS = [edge(4), edge(18), edge(29), edge(73), edge(84)]
LP_RISE = edge(22.5)
LP_FALL = edge(34.5)


def test_frame_cycles_reads_the_clock_grid():
    assert frame_cycles([edge(18), edge(29), edge(73)]) == [11, 44]


def test_frame_cycles_off_grid_fails():
    with pytest.raises(BenchError):
        frame_cycles([edge(18), edge(29.5)])


def test_mode_figures_known_codes():
    figures = mode_figures(STARTS, [700, 705, 702, 704], LP_RISE, LP_FALL)
    assert figures == {"lp_code_err_lsb": 2, "mode_change_lsb": 2}


@pytest.mark.parametrize("codes, worst", [([704, 709, 704, 704], 5), ([704, 704, 697, 704], 7)])
def test_mode_change_takes_the_worse_frame(codes, worst):
    assert mode_figures(STARTS, codes, LP_RISE, LP_FALL)["mode_change_lsb"] == worst


def test_lp_code_error_is_the_low_power_frames_own():
    figures = mode_figures(STARTS, [704, 710, 704, 704], LP_RISE, LP_FALL)
    assert figures["lp_code_err_lsb"] == 0
    assert figures["mode_change_lsb"] == 6


def test_a_frame_of_the_wrong_length_fails():
    starts = [edge(4), edge(18), edge(62), edge(106), edge(117)]
    with pytest.raises(BenchError, match="frames of"):
        mode_figures(starts, [704] * 4, LP_RISE, LP_FALL)


def test_a_normal_low_power_frame_fails():
    starts = [edge(4), edge(18), edge(29), edge(40), edge(51)]
    with pytest.raises(BenchError):
        mode_figures(starts, [704] * 4, LP_RISE, LP_FALL)


def test_lp_changed_in_the_wrong_frame_fails():
    with pytest.raises(BenchError, match="lp rose"):
        mode_figures(STARTS, [704] * 4, edge(30), LP_FALL)


def test_missing_code_fails():
    with pytest.raises(BenchError):
        mode_figures(STARTS, [704] * 3, LP_RISE, LP_FALL)


def test_wake_time_skips_codes_far_from_settled():
    ready = np.array([edge(18), edge(29), edge(40)])
    assert wake_time(RELEASE, ready, [690, 703, 704], 704) == pytest.approx(edge(29) - RELEASE)
    assert wake_time(RELEASE, ready, [702, 690, 704], 704) == pytest.approx(edge(18) - RELEASE)


def test_wake_time_without_a_valid_code_fails():
    with pytest.raises(BenchError):
        wake_time(RELEASE, np.array([edge(18)]), [600], 704)


def test_bias_off_from_a_code_to_a_track_start():
    check_bias_off([(edge(40), edge(73))], [edge(18), edge(29), edge(40)], STARTS)


@pytest.mark.parametrize("window", [(edge(30), edge(73)), (edge(40), edge(60))])
def test_bias_off_elsewhere_fails(window):
    with pytest.raises(BenchError):
        check_bias_off([window], [edge(18), edge(29), edge(40)], STARTS)


def test_lp_figures_known_codes():
    # ideal codes 735 and 288; both one low leaves no error after offset removal
    worst, settled = lp_figures([0.437, 0.437, -0.437], [730, 734, 287], 1.0)
    assert worst == pytest.approx(0.0)
    assert settled == 734


@pytest.mark.parametrize("codes", [[734, 734, 291], [734, 738, 287]])
def test_lp_figures_error_in_either_frame(codes):
    worst, _ = lp_figures([0.437, 0.437, -0.437], codes, 1.0)
    assert worst == pytest.approx(2.0)


def test_lp_figures_need_the_wake_input_again():
    with pytest.raises(BenchError):
        lp_figures([0.437, -0.437, -0.437], [734, 287, 287], 1.0)


def test_lp_figures_missing_code_fails():
    with pytest.raises(BenchError):
        lp_figures([0.437, 0.437, -0.437], [734, 734], 1.0)
