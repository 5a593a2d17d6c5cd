"""The benches' own measurements on signals with known answers."""
import numpy as np
import pytest

from botrms import measure


# ---------------------------------------------------------------- settling

def _step(t, t0, v_from, v_to, tau):
    return np.where(t < t0, v_from, v_to + (v_from - v_to) * np.exp(-(t - t0) / tau))


@pytest.mark.parametrize("v_from, v_to", [(0.1, 0.3), (0.3, 0.1)])
def test_settle_time_of_an_exponential_step_both_ways(v_from, v_to):
    t = np.linspace(0, 4e-6, 40001)
    tau = 0.2e-6
    v = _step(t, 1e-6, v_from, v_to, tau)
    got, final = measure.settle_time(t, v, 1e-6, 4e-6, 0.5, 0.5e-6)
    # |20 log10(v / v_to)| = 0.5 dB where the residue is v_to (10^(+-0.5/20) - 1)
    ratio = 10 ** (0.5 / 20) if v_from > v_to else 10 ** (-0.5 / 20)
    expect = tau * np.log((v_from - v_to) / (v_to * (ratio - 1)))
    assert got == pytest.approx(expect, rel=2e-3)
    assert final == pytest.approx(v_to, rel=1e-5)


def test_settle_time_is_zero_inside_the_band_and_no_value_when_the_window_moves():
    t = np.linspace(0, 2e-6, 2001)
    assert measure.settle_time(t, np.full_like(t, 0.2), 0.5e-6, 2e-6, 0.5, 0.5e-6)[0] == 0.0
    ramp = 0.2 + 0.2 * t / 2e-6                        # still 1.1 dB apart across the last 0.5 us
    with pytest.raises(measure.NoValue, match="inside the final window"):
        measure.settle_time(t, ramp, 0.5e-6, 2e-6, 0.5, 0.5e-6)


def test_settle_time_without_samples_or_signal_gives_no_value():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.NoValue, match="no sample"):
        measure.settle_time(t, np.ones_like(t), 0.1e-6, 3e-6, 0.5, 0.5e-6)
    with pytest.raises(measure.NoValue, match="not positive"):
        measure.settle_time(t, np.zeros_like(t), 0.1e-6, 1e-6, 0.5, 0.5e-6)


def _drift_db(T, tau, w=0.1e-6, gap=0.2e-6):
    """Exact drift between the windows of a reading of 1 - exp(-t / tau)."""
    def mean(a):
        return 1 - tau / w * np.exp(-a / tau) * (1 - np.exp(-w / tau))
    return 20 * np.log10(mean(T - w) / mean(T - w - gap))


@pytest.mark.parametrize("tau", [60e-9, 120e-9])
def test_reading_settles_where_an_exponential_drift_falls_to_0p01_db(tau):
    t = np.linspace(0, 2.5e-6, 100001)
    v = 0.05 * (1 - np.exp(-t / tau))
    got = measure.reading_settles(t, v, 0.1e-6, 0.2e-6, 0.01, step=1e-10)
    lo, hi = 0.4e-6, 2.5e-6
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if _drift_db(mid, tau) > 0.01 else (lo, mid)
    assert got == pytest.approx(hi, abs=2e-9)
    assert measure.reading_settles(t, 0.5 * v, 0.1e-6, 0.2e-6, 0.01, step=1e-10) == pytest.approx(got, abs=2e-10)


def test_reading_settles_takes_the_last_excursion_and_fails_when_still_moving():
    t = np.linspace(0, 2.5e-6, 25001)
    v = np.full_like(t, 0.2)
    v[(t > 1.0e-6) & (t < 1.05e-6)] = 0.25           # a late bump: settled only once it leaves both windows
    got = measure.reading_settles(t, v, 0.1e-6, 0.2e-6, 0.01)
    assert 1.34e-6 <= got <= 1.36e-6
    with pytest.raises(measure.NoValue, match="unsettled"):
        measure.reading_settles(t, 0.2 + 0.2 * t / 2.5e-6, 0.1e-6, 0.2e-6, 0.01)
    with pytest.raises(measure.NoValue, match="too short"):
        measure.reading_settles(t[:100], v[:100], 0.1e-6, 0.2e-6, 0.01)


# ---------------------------------------------------------------- loop gain

@pytest.mark.parametrize("a, z_in, z_out", [(7.3, 2.1, 0.9), (120.0, 1e3, 5e3), (0.5, 1.0, 1.0)])
def test_double_injection_recovers_the_loop_gain(a, z_in, z_out):
    """A driver of gain -a and output impedance z_out into a gate of impedance z_in: the voltage
    injection sees Tv = a + z_out / z_in, the current injection Ti = (1 + a) z_in / z_out, and
    neither alone is T = a z_in / (z_in + z_out)."""
    tv, ti = a + z_out / z_in, (1 + a) * z_in / z_out
    assert measure.loop_gain(tv, ti) == pytest.approx(a * z_in / (z_in + z_out))
    assert abs(tv - a * z_in / (z_in + z_out)) > 1e-3


def _two_pole(f, a0, f1, f2):
    return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def test_margins_of_a_two_pole_loop():
    f = np.logspace(1, 10, 2001)
    t = _two_pole(f, 1000.0, 1e3, 1e6)
    m = measure.margins(f, t)
    # crossing: |T| = 1 near 1 MHz; PM = 180 - atan(f0/f1) - atan(f0/f2)
    f0 = m["f0_hz"]
    assert abs(_two_pole(f0, 1000.0, 1e3, 1e6)) == pytest.approx(1.0, rel=0.01)
    pm = 180 - np.degrees(np.arctan(f0 / 1e3) + np.arctan(f0 / 1e6))
    assert m["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert 45 < m["pm_deg"] < 60
    assert m["dc_db"] == pytest.approx(60.0, abs=0.01)
    assert m["gm_db"] == np.inf and m["crossings"] == 1


def test_margins_of_a_three_pole_loop_give_a_gain_margin():
    f = np.logspace(1, 10, 4001)
    t = 100.0 / (1 + 1j * f / 1e5) ** 3
    m = measure.margins(f, t)
    # phase -180 deg at f = sqrt(3) 1e5, where |T| = 100 / 8
    assert m["gm_db"] == pytest.approx(-20 * np.log10(100 / 8), abs=0.05)
    assert m["pm_deg"] < 0


def test_margins_without_one_crossing_give_no_value():
    f = np.logspace(1, 10, 501)
    with pytest.raises(measure.NoValue, match="no 0 dB crossing"):
        measure.margins(f, _two_pole(f, 0.5, 1e3, 1e6))
    peaked = _two_pole(f, 1000.0, 1e3, 1e6) / (1 - (f / 3e6) ** 2 + 1j * f / (3e6 * 100))
    with pytest.raises(measure.NoValue, match="3 crossings of 0 dB"):
        measure.margins(f, peaked)
    with pytest.raises(measure.NoValue, match="frequencies must rise"):
        measure.margins(f[::-1], _two_pole(f, 1000.0, 1e3, 1e6))


def test_peak_gain_of_a_peaked_loop_and_of_one_under_0_db():
    f = np.logspace(1, 10, 501)
    flat = _two_pole(f, 0.5, 1e3, 1e6)
    assert measure.peak_gain_db(flat) == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    q = 4.0
    peaked = 0.5 / (1 - (f / 3e6) ** 2 + 1j * f / (3e6 * q))
    assert measure.peak_gain_db(peaked) == pytest.approx(20 * np.log10(0.5 * q / np.sqrt(1 - 1 / (4 * q * q))), abs=0.01)
    assert measure.peak_gain_db(peaked[::-1]) == measure.peak_gain_db(peaked)
    with pytest.raises(measure.NoValue, match="not finite"):
        measure.peak_gain_db(np.array([1.0, np.nan]))
    with pytest.raises(measure.NoValue, match="no loop gain"):
        measure.peak_gain_db(np.array([]))


# ---------------------------------------------------------------- stillness

@pytest.mark.parametrize("sign", [1, -1])
def test_peak_to_peak_of_a_ringing_rest_and_its_window(sign):
    t = np.linspace(0, 20e-6, 20001)
    v = 0.027 + sign * 2e-3 * np.sin(2 * np.pi * 3e6 * t)    # a limit cycle of 4 mV peak-to-peak
    v[t < 1e-6] += sign * 0.05                                 # a kick before the window is left out
    assert measure.peak_to_peak(t, v, 10e-6, 20e-6) == pytest.approx(4e-3, rel=2e-3)
    assert measure.peak_to_peak(t, np.full_like(t, 0.027), 10e-6, 20e-6) == 0.0
    with pytest.raises(measure.NoValue, match="fewer than two samples"):
        measure.peak_to_peak(t, v, 21e-6, 22e-6)


def test_letting_go_picks_the_codes_between_the_shares_in_either_order():
    currents = {470: 300e-9, 471: 290e-9, 472: 150e-9, 473: 20e-9, 474: 5e-9, 475: 1e-12}
    assert measure.letting_go(currents, 0.05, 0.95) == [472, 473]
    backwards = dict(reversed(list(currents.items())))
    assert sorted(measure.letting_go(backwards, 0.05, 0.95)) == [472, 473]
    assert measure.letting_go(currents, 0.01, 0.99) == [471, 472, 473, 474]
    with pytest.raises(measure.NoValue, match="holds nowhere"):
        measure.letting_go({1: 0.0, 2: 0.0}, 0.05, 0.95)
    with pytest.raises(measure.NoValue, match="finite"):
        measure.letting_go({1: 1e-9, 2: float("nan")}, 0.05, 0.95)
    with pytest.raises(measure.NoValue, match="negative"):
        measure.letting_go({1: 1e-9, 2: -1e-9}, 0.05, 0.95)


# ---------------------------------------------------------------- start-up

@pytest.mark.parametrize("sign", [1, -1])
def test_last_outside_of_a_decay_from_either_side(sign):
    t = np.linspace(0, 6e-6, 6001)
    v = 0.5 + sign * 0.2 * np.exp(-np.maximum(t - 1e-6, 0) / 0.3e-6)
    got = measure.last_outside(t, v, 0.5, 5e-3, 1e-6)
    assert got == pytest.approx(0.3e-6 * np.log(0.2 / 5e-3), abs=2e-9)


def test_last_outside_gives_no_value_when_still_away_or_without_samples():
    t = np.linspace(0, 6e-6, 601)
    with pytest.raises(measure.NoValue, match="still"):
        measure.last_outside(t, 0.5 + 1e-3 * t / 1e-6, 0.5, 5e-3, 1e-6)
    with pytest.raises(measure.NoValue, match="no sample"):
        measure.last_outside(t, np.zeros_like(t), 0.0, 5e-3, 7e-6)
    assert measure.last_outside(t, np.zeros_like(t), 0.0, 5e-3, 1e-6) == 0.0
