import numpy as np
import pytest

from musbiquad import measure, post
from test_post_adc import write_raw


def tone(frequency, third, periods=10, points=2000, level=None):
    """The thd deck's vectors: a 0.5 V tone on lp with a third harmonic of
    the given share, and the tone's frequency as the level of v(tone)."""
    time = np.arange(periods * points + 1) / (points * frequency)
    phase = 2 * np.pi * frequency * time
    lp = 1.8 + 0.5 * np.sin(phase) + 0.5 * third * np.sin(3 * phase)
    return {"time": time, "v(lp)": lp, "v(tone)": np.full_like(time, frequency if level is None else level)}


def run(folder, monkeypatch, vectors):
    write_raw(folder / "thd.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return post.thd()


@pytest.mark.parametrize("frequency, third, expected", [(100e3, 0.01, -40.0), (1e6, 0.01, -40.0), (500e3, 0.002, -54.0)])
def test_thd_reads_the_tone_frequency_from_the_run(tmp_path, monkeypatch, frequency, third, expected):
    figures = run(tmp_path, monkeypatch, tone(frequency, third))
    assert figures["thd_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["tone_khz"] == pytest.approx(frequency / 1e3)


def test_thd_at_the_wrong_frequency_reads_otherwise(tmp_path, monkeypatch):
    # a 1 MHz tone taken as 500 kHz puts the fundamental on the second line
    figures = run(tmp_path, monkeypatch, tone(1e6, 0.01, level=500e3))
    assert figures["thd_dbc"] > -10


def test_a_record_shorter_than_the_measured_periods_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="fewer than"):
        run(tmp_path, monkeypatch, tone(1e6, 0.01, periods=4))


@pytest.mark.parametrize("level", [0.0, -1e5])
def test_a_tone_level_that_is_no_frequency_fails(tmp_path, monkeypatch, level):
    with pytest.raises(measure.MeasureError, match="no positive frequency"):
        run(tmp_path, monkeypatch, tone(1e6, 0.01, level=level))


def test_a_tone_level_that_moves_fails(tmp_path, monkeypatch):
    vectors = tone(1e6, 0.01)
    vectors["v(tone)"][100] = 1.1e6
    with pytest.raises(measure.MeasureError, match="moves"):
        run(tmp_path, monkeypatch, vectors)


def test_a_run_without_the_tone_node_fails(tmp_path, monkeypatch, capsys):
    vectors = tone(1e6, 0.01)
    del vectors["v(tone)"]
    write_raw(tmp_path / "thd.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "thd"]) == 1
    assert "v(tone)" in capsys.readouterr().err
