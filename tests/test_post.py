"""Tests of the post-scripts' reading of a stretched frame's pace (houlux/post.py)."""

import pytest

from houlux import measure, post


def log(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_stretch_reads_the_printed_pace(tmp_path):
    assert post.stretch(log(tmp_path, "trim = 0\npace = 2\n")) == 4
    assert post.stretch(log(tmp_path, "pace = 1\n")) == 2


def test_stretch_is_one_without_a_pace(tmp_path):
    assert post.stretch(log(tmp_path, "trim = 3\ncunit = 1e-13\n")) == 1


def test_stretch_rejects_a_pace_the_sequencer_has_not(tmp_path):
    with pytest.raises(measure.WaveformError):
        post.stretch(log(tmp_path, "pace = 5\n"))
    with pytest.raises(measure.WaveformError):
        post.stretch(log(tmp_path, "pace = 1.5\n"))
