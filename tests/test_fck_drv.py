import numpy as np
import pytest

import fck_drv

UI = fck_drv.UI
PERIOD = 2 * UI


def trapezoid(t, rise, fall, high_start, period=PERIOD, low=0.1, high=0.6):
    """Clock that starts rising at k*period over rise, starts falling at high_start over fall."""
    phase = t % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high_start) / fall, 0, 1)
    return low + (high - low) * (up - down)


@pytest.fixture
def clock():
    t = np.arange(0, 3e-9, 0.5e-12)
    # mid crossings at 10 ps and 90 + 20 = 110 ps, so 100 ps high in 166.7 ps
    return t, trapezoid(t, rise=20e-12, fall=40e-12, high_start=90e-12)


def test_clock_figures_known_wave(clock):
    t, v = clock
    result = fck_drv.clock_figures(t, v, 0.35, (0.5e-9, 2.5e-9))
    assert result["swing_mv"] == pytest.approx(500, abs=1)
    assert result["low_v"] == pytest.approx(0.1, abs=1e-3)
    assert result["period_ps"] == pytest.approx(166.67, abs=0.1)
    assert result["duty_pct"] == pytest.approx(60.0, abs=0.2)
    assert result["rise_ps"] == pytest.approx(12.0, abs=0.3)
    assert result["fall_ps"] == pytest.approx(24.0, abs=0.3)


def test_clock_figures_inverted_wave_swaps_duty_and_edges(clock):
    t, v = clock
    result = fck_drv.clock_figures(t, 0.7 - v, 0.35, (0.5e-9, 2.5e-9))
    assert result["duty_pct"] == pytest.approx(40.0, abs=0.2)
    assert result["rise_ps"] == pytest.approx(24.0, abs=0.3)
    assert result["fall_ps"] == pytest.approx(12.0, abs=0.3)


def test_clock_figures_refuses_flat_or_broken_input(clock):
    t, v = clock
    with pytest.raises(ValueError):
        fck_drv.clock_figures(t, np.full_like(t, 0.2), 0.35, (0.5e-9, 2.5e-9))
    with pytest.raises(ValueError):
        fck_drv.clock_figures(t, v, 0.35, (2.5e-9, 4.0e-9))
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        fck_drv.clock_figures(t, broken, 0.35, (0.5e-9, 2.5e-9))


def test_edge_skew_sign_and_spread():
    clock = np.arange(40) * UI
    late = clock[5:30] + 5e-12 + np.tile([-1e-12, 1e-12], 13)[:25]
    mean, spread = fck_drv.edge_skew(late, clock)
    assert mean == pytest.approx(5e-12, abs=0.1e-12)
    assert spread == pytest.approx(2e-12, abs=0.01e-12)
    mean, _ = fck_drv.edge_skew(clock[5:30] - 7e-12, clock)
    assert mean == pytest.approx(-7e-12, abs=0.1e-12)


def test_edge_skew_near_half_a_ui_stays_one_group():
    clock = np.arange(40) * UI
    data = clock[5:30] + 40e-12 + np.tile([-3e-12, 3e-12], 13)[:25]
    mean, spread = fck_drv.edge_skew(data, clock)
    assert abs(mean) == pytest.approx(40e-12, abs=0.5e-12)
    assert spread == pytest.approx(6e-12, abs=0.1e-12)


def test_edge_skew_refuses_missing_edges():
    with pytest.raises(ValueError):
        fck_drv.edge_skew([], np.arange(4) * UI)
    with pytest.raises(ValueError):
        fck_drv.edge_skew([1e-9], [])
    with pytest.raises(ValueError):
        fck_drv.edge_skew([1e-6], np.arange(4) * UI)
    with pytest.raises(ValueError):
        fck_drv.edge_skew([np.nan], np.arange(4) * UI)
