import numpy as np


class NoValue(ValueError):
    """The waveform or response does not give the figure (the bench prints no value)."""


# ---------------------------------------------------------------- settling

def settle_time(t, v, t_step, t_end, band_db, window):
    """Last time after t_step at which v is more than band_db from its final value, the mean of v
    over the last `window` before t_end. Returns (time after t_step, final value). NoValue when v
    is outside the band inside that final window, or there is no sample there."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    last = (t >= t_end - window) & (t <= t_end)
    if not last.any():
        raise NoValue(f"no sample between {t_end - window:.4g} and {t_end:.4g} s")
    final = float(v[last].mean())
    if final <= 0:
        raise NoValue(f"final value {final:.4g} is not positive")
    seg = (t > t_step) & (t <= t_end)
    off = np.abs(20 * np.log10(np.maximum(v[seg], 1e-15) / final)) > band_db
    if (off & (t[seg] >= t_end - window)).any():
        raise NoValue(f"outside +-{band_db} dB of its final value inside the final window")
    if not off.any():
        return 0.0, final
    return float(t[seg][off][-1] - t_step), final


def last_outside(t, v, target, band, t_from):
    """Time after t_from from which v stays within band of target. NoValue where v is still
    outside the band at the last sample, or there is no sample after t_from."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    seg = t >= t_from
    if not seg.any():
        raise NoValue(f"no sample after {t_from:.4g} s")
    off = np.abs(v[seg] - target) > band
    if off[-1]:
        raise NoValue(f"still {v[seg][-1] - target:+.4g} from {target:.4g} at {t[seg][-1]:.4g} s")
    if not off.any():
        return 0.0
    k = np.nonzero(off)[0][-1]
    return float(t[seg][k + 1] - t_from)


def peak_to_peak(t, v, t_from, t_to):
    """Largest minus smallest sample of v from t_from to t_to. NoValue with fewer than two
    samples there."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    seg = (t >= t_from) & (t <= t_to)
    if seg.sum() < 2:
        raise NoValue(f"fewer than two samples between {t_from:.4g} and {t_to:.4g} s")
    return float(v[seg].max() - v[seg].min())


def letting_go(currents, low, high):
    """Keys of `currents` whose value, as a share of the largest, lies strictly between low and
    high: where a clamp lets go. NoValue when a current is negative or not finite, or all are 0."""
    values = np.array(list(currents.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoValue("clamp currents must be finite and not negative")
    deepest = values.max()
    if deepest <= 0:
        raise NoValue("the clamp holds nowhere in the scan")
    return [key for key, value in currents.items() if low < value / deepest < high]


def _window_means(t, v, ends, width):
    """Mean of v over [end - width, end] for each end, by the trapezoid rule on v's own samples."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    return (np.interp(ends, t, area) - np.interp(ends - width, t, area)) / width


def reading_settles(t, v, t_mean, gap, tol_db, step=1e-9):
    """Earliest reading length T from which every longer reading on this waveform is settled: its
    mean over [T - t_mean, T] and the mean over the window that ends gap earlier differ by at most
    tol_db. NoValue where the last reading is unsettled, or the waveform is too short."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t[-1] - t[0] < t_mean + gap:
        raise NoValue(f"waveform of {t[-1] - t[0] if t.size else 0:.4g} s is too short for the windows")
    ends = np.arange(t[0] + t_mean + gap, t[-1] + step / 2, step)
    ends[-1] = min(ends[-1], t[-1])
    late = _window_means(t, v, ends, t_mean)
    early = _window_means(t, v, ends - gap, t_mean)
    good = (late > 0) & (early > 0)
    drift = np.full(ends.shape, np.inf)
    drift[good] = np.abs(20 * np.log10(late[good] / early[good]))
    off = drift > tol_db
    if off[-1]:
        raise NoValue(f"unsettled at {ends[-1]:.4g} s: {drift[-1]:.4g} dB between the windows")
    if not off.any():
        return float(ends[0])
    return float(ends[np.nonzero(off)[0][-1] + 1])


# ---------------------------------------------------------------- loop gain

def loop_gain(tv, ti):
    """Loop gain from the two injections at one break (Middlebrook):
    T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def peak_gain_db(t):
    """Largest |T| in dB over the sweep: under 0 dB, a loop can have no crossing."""
    t = np.asarray(t, dtype=complex)
    if t.size == 0 or not np.all(np.isfinite(t)):
        raise NoValue("no loop gain, or one that is not finite")
    return float(20 * np.log10(np.abs(t).max()))


def margins(f, t):
    """Phase margin (deg), gain margin (dB, at the first -180 deg crossing of the phase; inf where
    there is none), DC loop gain (dB, at the lowest frequency) and the 0 dB crossings of T(f).

    The phase is unwrapped from the lowest frequency, where a negative feedback loop has T > 0.
    NoValue for a loop with no 0 dB crossing, or with more than one."""
    f, t = np.asarray(f, dtype=float), np.asarray(t, dtype=complex)
    if f.size < 3 or np.any(np.diff(f) <= 0):
        raise NoValue("frequencies must rise, at least three")
    mag = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * np.round(phase[0] / 360)
    down = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    up = np.nonzero((mag[:-1] < 0) & (mag[1:] >= 0))[0]
    crossings = len(down) + len(up)
    if crossings == 0:
        raise NoValue(f"no 0 dB crossing (DC loop gain {mag[0]:.1f} dB)")
    if crossings > 1:
        raise NoValue(f"{crossings} crossings of 0 dB")
    k = down[0] if len(down) else up[0]
    a = mag[k] / (mag[k] - mag[k + 1])
    lf = np.log10(f[k]) + a * (np.log10(f[k + 1]) - np.log10(f[k]))
    pm = 180.0 + phase[k] + a * (phase[k + 1] - phase[k])
    gm = np.inf
    below = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if len(below):
        j = below[0]
        b = (phase[j] + 180) / (phase[j] - phase[j + 1])
        gm = -(mag[j] + b * (mag[j + 1] - mag[j]))
    return {"pm_deg": float(pm), "gm_db": float(gm), "dc_db": float(mag[0]),
            "f0_hz": float(10 ** lf), "crossings": crossings}
