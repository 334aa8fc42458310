"""Tests of the modulator statistics"""

from fractions import Fraction

import numpy as np
import pytest

from model import modulator_stats as stats


def write_stream(path, ratios, count=None):
    lines = [str(r) for r in ratios]
    lines.append(f"done {len(ratios) if count is None else count}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_stream_round_trip(tmp_path):
    ratios = [24, 25, 23, 26]
    stream = stats.read_stream(write_stream(tmp_path / "s.txt", ratios))
    assert stream.tolist() == ratios


def test_known_periodic_stream():
    # Pattern 24, 25, 24, 26 has period 4 and mean 24.75
    ratios = np.tile([24, 25, 24, 26], 12)
    assert stats.period(ratios) == 4
    assert stats.mean_error(ratios, 24, 3, 4, 4) == 0
    assert stats.mean_error(ratios, 24, 3, 8, 4) == Fraction(3, 8)
    assert stats.mean_error(ratios, 25, 0, 1, 4) == Fraction(-1, 4)


def test_mean_uses_whole_periods_only():
    # A partial period at the end would move the mean
    ratios = np.concatenate([np.tile([24, 26], 5), [26]])
    assert stats.mean_error(ratios, 25, 0, 1, 2) == 0


def test_sigmas_of_alternating_stream():
    # Ratios 25, 23 about N = 24 give sigma 1, and their steps give sigma 2
    ratios = np.tile([25, 23], 50)
    assert stats.sigma_n(ratios, 24.0) == pytest.approx(1.0, rel=1e-9)
    assert stats.sigma_dn(ratios) == pytest.approx(2.0, rel=1e-3)
    assert stats.sigma_n(ratios, 23.0) == pytest.approx(np.sqrt(2.0), rel=1e-9)


def test_output_range_either_order():
    assert stats.output_range([23, 24, 26], 24) == (-1, 2)
    assert stats.output_range([26, 24, 23], 24) == (-1, 2)


def test_window_error_picks_worst_start_either_order():
    # The window of two 26s is 2 above N = 24, the window of two 23s is 1 below
    first = [26, 26, 24, 24, 23, 23]
    assert stats.window_error(first, 24, 0, 1, 2) == 2
    assert stats.window_error(first[::-1], 24, 0, 1, 2) == 2
    assert stats.window_error([23, 23, 24, 24, 25], 24, 0, 1, 2) == -1


def test_window_error_exact_zero():
    ratios = np.tile([24, 25], 10)
    assert stats.window_error(ratios, 24, 1, 2, 4) == 0


def test_missing_stream_raises(tmp_path):
    with pytest.raises(stats.StreamError):
        stats.read_stream(tmp_path / "absent.txt")


def test_empty_stream_raises(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(stats.StreamError):
        stats.read_stream(tmp_path / "empty.txt")


def test_stream_without_closing_count_raises(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("24\n25\n24\n")
    with pytest.raises(stats.StreamError):
        stats.read_stream(path)


def test_stream_with_wrong_count_raises(tmp_path):
    path = write_stream(tmp_path / "short.txt", [24, 25, 24], count=4)
    with pytest.raises(stats.StreamError):
        stats.read_stream(path)


@pytest.mark.parametrize("bad", ["x", "24.5", "-1", "", "2 4"])
def test_garbled_ratio_raises(tmp_path, bad):
    path = tmp_path / "garbled.txt"
    path.write_text(f"24\n{bad}\n25\ndone 3\n")
    with pytest.raises(stats.StreamError):
        stats.read_stream(path)


def test_aperiodic_stream_raises():
    with pytest.raises(stats.StreamError):
        stats.period([24, 25, 24, 24, 25, 25, 24])


def test_short_stream_raises():
    with pytest.raises(stats.StreamError):
        stats.mean_error([24, 25], 24, 1, 3, 3)
    with pytest.raises(stats.StreamError):
        stats.window_error([24, 25], 24, 0, 1, 3)
