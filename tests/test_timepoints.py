"""Tests of the solver's timepoint source."""

from pathlib import Path

from whisar import timepoints


def test_steps_are_short_after_each_edge():
    times = timepoints.times()
    print(f"timepoints: {len(times)} corners a period")
    for edge in (0.0, 0.5e-6):
        near = [time for time in times if edge <= time <= edge + 6e-9]
        gaps = [later - earlier for earlier, later in zip(near, near[1:])]
        assert near[0] == edge
        assert max(gaps) <= 0.25e-9 + 1e-18
        assert near[-1] >= edge + 6e-9 - 1e-18


def test_quiet_span_has_no_corners():
    times = timepoints.times()
    assert not [time for time in times if 10e-9 < time < 0.49e-6]


def test_committed_include_is_current():
    committed = Path(__file__).resolve().parents[1] / "benches" / "timepoints.inc"
    assert committed.read_text().splitlines() == timepoints.deck_lines()
