import numpy as np
import pytest

from musbiquad import measure, model, post
from test_post_adc import write_raw

EDGE = 1e-6
STEP = 5e-9


def waking(final, start, tau, delay=0.0, stop=8e-6, signal="v(lp)"):
    """A record that holds start until delay after the en edge, then
    relaxes to final with time constant tau."""
    time = np.arange(0, stop, STEP)
    en = np.where(time < EDGE, 0.0, 3.3)
    after = np.clip(time - EDGE - delay, 0, None)
    values = np.where(time < EDGE + delay, start, final + (start - final) * np.exp(-after / tau))
    return {"time": time, signal: values, "v(en)": en}


def settle(final, start, tau, tolerance, delay=0.0):
    return delay + tau * np.log(abs(start - final) / tolerance)


@pytest.mark.parametrize("tau_high, tau_low", [(0.5e-6, 0.3e-6), (0.25e-6, 0.6e-6)])
def test_wake_bench_times_from_a_named_folder(tmp_path, tau_high, tau_low):
    write_raw(tmp_path / "wake.raw", waking(2.3, 2.9, tau_high, delay=1e-6))
    write_raw(tmp_path / "wake_low.raw", waking(1.3, 2.9, tau_low, delay=1e-6))
    figures = post.wake(tmp_path)
    assert figures["settle_us"] == pytest.approx(settle(2.3, 2.9, tau_high, 0.01, 1e-6) * 1e6, abs=0.01)
    assert figures["settle_low_us"] == pytest.approx(settle(1.3, 2.9, tau_low, 0.01, 1e-6) * 1e6, abs=0.01)
    assert figures["lp_off_low_v"] == pytest.approx(2.9)


def test_wake_bench_without_the_low_run_fails(tmp_path):
    write_raw(tmp_path / "wake.raw", waking(2.3, 2.9, 0.5e-6))
    with pytest.raises(OSError):
        post.wake(tmp_path)


def test_wake_still_drifting_at_the_end_fails(tmp_path):
    record = waking(2.3, 2.9, 0.5e-6)
    record["v(lp)"] = record["v(lp)"] + 0.1e6 * record["time"]
    write_raw(tmp_path / "wake.raw", record)
    write_raw(tmp_path / "wake_low.raw", waking(1.3, 2.9, 0.5e-6))
    with pytest.raises(measure.MeasureError):
        post.wake(tmp_path)


@pytest.mark.parametrize("r_out", [-99.5e3, 50e3])
def test_core_wake_reads_the_current_that_moves_lp_by_10_mv(tmp_path, r_out):
    write_raw(tmp_path / "core_wake_high.raw", waking(-5e-6, 0.0, 0.4e-6, delay=1.6e-6, signal="i(vlp)"))
    write_raw(tmp_path / "core_wake_low.raw", waking(5e-6, 0.0, 0.2e-6, delay=1.6e-6, signal="i(vlp)"))
    times = model.core_wake(tmp_path, r_out)
    tolerance = 0.01 / abs(r_out)
    assert times["high"] == pytest.approx(settle(-5e-6, 0.0, 0.4e-6, tolerance, 1.6e-6), abs=10e-9)
    assert times["low"] == pytest.approx(settle(5e-6, 0.0, 0.2e-6, tolerance, 1.6e-6), abs=10e-9)


def test_core_wake_without_its_low_run_fails(tmp_path):
    write_raw(tmp_path / "core_wake_high.raw", waking(-5e-6, 0.0, 0.4e-6, signal="i(vlp)"))
    with pytest.raises(OSError):
        model.core_wake(tmp_path, -99.5e3)


@pytest.mark.parametrize("current_high_level, current_low_level", [(1.3, 2.3), (2.3, 1.3)])
def test_output_wake_keys_the_runs_by_lp_level(tmp_path, current_high_level, current_low_level):
    taus = {1.3: 0.2e-6, 2.3: 0.4e-6}
    write_raw(tmp_path / "output_wake.raw", waking(1.8, 2.9, 0.3e-6))
    write_raw(tmp_path / "output_wake_current_high.raw", waking(current_high_level, 2.9, taus[current_high_level]))
    write_raw(tmp_path / "output_wake_current_low.raw", waking(current_low_level, 2.9, taus[current_low_level]))
    times, v_off = model.output_wake(tmp_path)
    assert v_off == pytest.approx(2.9)
    assert times["vcm"] == pytest.approx(settle(1.8, 2.9, 0.3e-6, 0.01), abs=10e-9)
    assert times["high"] == pytest.approx(settle(2.3, 2.9, 0.4e-6, 0.01), abs=10e-9)
    assert times["low"] == pytest.approx(settle(1.3, 2.9, 0.2e-6, 0.01), abs=10e-9)


def test_output_wake_refuses_runs_that_end_together(tmp_path):
    write_raw(tmp_path / "output_wake.raw", waking(1.8, 2.9, 0.3e-6))
    write_raw(tmp_path / "output_wake_current_high.raw", waking(1.8, 2.9, 0.3e-6))
    write_raw(tmp_path / "output_wake_current_low.raw", waking(1.9, 2.9, 0.3e-6))
    with pytest.raises(model.ModelError):
        model.output_wake(tmp_path)


@pytest.mark.parametrize("slope, offset, target", [(1.0, 1e-6, 3e-6), (2.0, 0.5e-6, 2.9e-6), (0.5, 0.0, 1.5e-6)])
def test_secant_finds_a_delay(slope, offset, target):
    x, value = measure.solve_secant(lambda x: slope * x + offset, 1e-6, target, 1e-3, 6)
    assert value == pytest.approx(target, rel=1e-3)
    assert x == pytest.approx((target - offset) / slope, rel=2e-3)


def test_secant_refuses_a_flat_or_broken_figure():
    with pytest.raises(measure.MeasureError):
        measure.solve_secant(lambda x: 1.0, 1.0, 2.0, 0.02, 6)
    with pytest.raises(measure.MeasureError):
        measure.solve_secant(lambda x: float("nan"), 1.0, 2.0, 0.02, 6)
    with pytest.raises(measure.MeasureError):
        measure.solve_secant(lambda x: x, 1.0, -2.0, 0.02, 6)
