"""Measurements of the Juniper-quad benches: frequency, amplitude, quadrature phase, THD,
supply sidebands and envelope timing, from ngspice transient data.

Each function is pure: it takes time and voltage arrays (seconds, volts) and returns a figure.
It raises MeasureError on a missing, short, non-monotonic, non-finite or non-oscillating input;
it never returns a default.
"""

import math

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _check(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError(f"{name}: time and value arrays differ in shape ({t.shape}, {v.shape})")
    if t.size < 16:
        raise MeasureError(f"{name}: only {t.size} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: non-finite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time is not strictly increasing")
    return t, v


def window(t, v, t0, t1):
    """The part of (t, v) with t0 <= t <= t1."""
    t, v = _check(t, v)
    if not t0 < t1:
        raise MeasureError(f"empty window {t0} to {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:.3e} to {t1:.3e} s outside the record {t[0]:.3e} to {t[-1]:.3e} s")
    keep = (t >= t0) & (t <= t1)
    return _check(t[keep], v[keep])


def rising_crossings(t, v, level=None):
    """Times at which v rises through level (default: its mean), linearly interpolated.
    A small hysteresis (5 % of the peak-to-peak swing) keeps noise from adding crossings."""
    t, v = _check(t, v)
    if level is None:
        level = float(np.mean(v))
    swing = float(np.max(v) - np.min(v))
    if swing <= 0:
        raise MeasureError("flat signal: no crossings")
    hyst = 0.05 * swing
    times = []
    armed = v[0] < level - hyst
    for i in range(1, v.size):
        if v[i] < level - hyst:
            armed = True
        if armed and v[i - 1] < level <= v[i]:
            frac = (level - v[i - 1]) / (v[i] - v[i - 1])
            times.append(t[i - 1] + frac * (t[i] - t[i - 1]))
            armed = False
    return np.array(times)


def frequency(t, v, min_cycles=3):
    """Mean frequency over the whole cycles between the first and last rising mean crossing."""
    times = rising_crossings(t, v)
    if times.size < min_cycles + 1:
        raise MeasureError(f"only {max(times.size - 1, 0)} whole cycles (need {min_cycles})")
    return (times.size - 1) / (times[-1] - times[0])


def whole_cycles(t, v, f):
    """Trim (t, v) to the largest whole number of periods 1/f from its start."""
    t, v = _check(t, v)
    if not f > 0:
        raise MeasureError(f"frequency {f} is not positive")
    n = int(math.floor((t[-1] - t[0]) * f + 1e-9))
    if n < 1:
        raise MeasureError("record shorter than one period")
    return window(t, v, t[0], t[0] + n / f)


def _uniform(t, v, f, per_cycle=256):
    """Resample whole cycles of (t, v) onto a uniform grid; returns (tu, vu, cycles)."""
    t, v = whole_cycles(t, v, f)
    cycles = int(round((t[-1] - t[0]) * f))
    n = cycles * per_cycle
    tu = t[0] + np.arange(n) / (per_cycle * f)
    return tu, np.interp(tu, t, v), cycles


def harmonics(t, v, f, count=10, per_cycle=256):
    """Amplitudes (peak) of harmonics 1..count of f, by projection over whole cycles."""
    tu, vu, _ = _uniform(t, v, f, per_cycle)
    if count >= per_cycle // 2:
        raise MeasureError("too many harmonics for the resampling grid")
    vu = vu - vu.mean()
    amps = []
    for h in range(1, count + 1):
        ph = 2 * math.pi * h * f * (tu - tu[0])
        a = 2 * np.mean(vu * np.cos(ph))
        b = 2 * np.mean(vu * np.sin(ph))
        amps.append(math.hypot(a, b))
    return np.array(amps)


def amplitude(t, v, f):
    """Peak amplitude of the fundamental at f (a fitted sine over whole cycles)."""
    return float(harmonics(t, v, f, count=1)[0])


def phase_deg(t, v, f, t_ref):
    """Phase in degrees of the fundamental at f, as cos(2 pi f (t - t_ref) + phase)."""
    tu, vu, _ = _uniform(t, v, f)
    ph = 2 * math.pi * f * (tu - t_ref)
    a = 2 * np.mean((vu - vu.mean()) * np.cos(ph))
    b = 2 * np.mean((vu - vu.mean()) * np.sin(ph))
    if math.hypot(a, b) <= 0:
        raise MeasureError("no fundamental")
    return math.degrees(math.atan2(-b, a))


def quadrature_error_deg(t, vi, vq, f):
    """|90 - (phase of I - phase of Q)| in degrees: OUT_Q must lag OUT_I by 90 degrees.
    A Q that leads by 90 degrees gives 180; the result lies in 0..180."""
    t0 = float(np.asarray(t, dtype=float)[0])
    lag = phase_deg(t, vi, f, t0) - phase_deg(t, vq, f, t0)
    err = (lag - 90.0 + 180.0) % 360.0 - 180.0
    return abs(err)


def thd_pct(t, v, f, count=10):
    """THD in percent: harmonics 2..count against the fundamental, over whole cycles."""
    amps = harmonics(t, v, f, count=count)
    if amps[0] <= 0:
        raise MeasureError("no fundamental")
    return 100.0 * math.sqrt(float(np.sum(amps[1:] ** 2))) / amps[0]


def match_pct(a, b):
    """Difference of two amplitudes in percent of their mean."""
    if not (a > 0 and b > 0):
        raise MeasureError(f"amplitudes must be positive ({a}, {b})")
    return 100.0 * abs(a - b) / (0.5 * (a + b))


def flatness_pct(values):
    """Spread (max - min) of a set of amplitudes in percent of their mean."""
    vals = [float(x) for x in values]
    if len(vals) < 2 or any(not x > 0 for x in vals):
        raise MeasureError(f"need two or more positive amplitudes, got {vals}")
    return 100.0 * (max(vals) - min(vals)) / (sum(vals) / len(vals))


def spectrum_peak(t, v, f, span, per_second=None):
    """Largest amplitude (peak volts) of a Blackman-Harris windowed spectrum within f +- span.
    The window's coherent gain is divided out, so a pure tone reads its amplitude."""
    t, v = _check(t, v)
    dur = t[-1] - t[0]
    if span <= 0 or f - span <= 0:
        raise MeasureError(f"bad band {f} +- {span}")
    if dur * span < 2:
        raise MeasureError("record too short to resolve the band")
    fs = per_second or max(20.0 * (f + span), 64 / dur)
    n = int(dur * fs)
    tu = t[0] + np.arange(n) / fs
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    k = np.arange(n)
    w = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / (n - 1)) + 0.14128 * np.cos(4 * np.pi * k / (n - 1))
         - 0.01168 * np.cos(6 * np.pi * k / (n - 1)))
    pad = 8 * n
    spec = np.abs(np.fft.rfft(vu * w, pad)) * 2 / np.sum(w)
    freqs = np.fft.rfftfreq(pad, 1 / fs)
    band = (freqs >= f - span) & (freqs <= f + span)
    if not np.any(band):
        raise MeasureError("band holds no bins")
    return float(np.max(spec[band]))


def phasor(t, v, f, fs=None):
    """Complex amplitude (peak volts) of v at f, by a Blackman-Harris windowed single-frequency
    transform of a uniform resampling; its phase is that of cos(2 pi f t + phase) at t = 0."""
    t, v = _check(t, v)
    dur = t[-1] - t[0]
    if not f > 0 or dur * f < 4:
        raise MeasureError(f"record of {dur:.3g} s too short for {f:.4g} Hz")
    fs = fs or 20.0 * f
    n = int(dur * fs)
    tu = t[0] + np.arange(n) / fs
    vu = np.interp(tu, t, v)
    k = np.arange(n)
    w = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / (n - 1)) + 0.14128 * np.cos(4 * np.pi * k / (n - 1))
         - 0.01168 * np.cos(6 * np.pi * k / (n - 1)))
    return complex(2 * np.sum(w * (vu - vu.mean()) * np.exp(-2j * np.pi * f * tu)) / np.sum(w))


def am_pm(t, v, f0, fm):
    """AM and PM of a carrier at f0 by a tone at fm, as complex indices (M, P) with v = A (1 + m
    cos(2 pi fm t + a)) cos(2 pi f0 t + b sin(2 pi fm t + c)): M = m e^(j a), P = b e^(j c), read
    from the two sidebands relative to the carrier: M = u + conj(l), P = u - conj(l). Shares from
    separate causes add as complex numbers. The FM deviation is |P| fm."""
    fs = 20.0 * (f0 + fm)
    c = phasor(t, v, f0, fs)
    if abs(c) == 0:
        raise MeasureError("no carrier")
    u = phasor(t, v, f0 + fm, fs) / c
    lo = phasor(t, v, f0 - fm, fs) / c
    return u + lo.conjugate(), u - lo.conjugate()


def sideband_dbc(t, v, f0, fm):
    """Worse sideband at f0 +- fm, in dB against the carrier at f0 (both windowed peaks)."""
    if not (fm > 0 and f0 > 2 * fm):
        raise MeasureError(f"sidebands need f0 > 2 fm ({f0}, {fm})")
    span = fm / 4
    carrier = spectrum_peak(t, v, f0, span)
    if carrier <= 0:
        raise MeasureError("no carrier")
    side = max(spectrum_peak(t, v, f0 - fm, span), spectrum_peak(t, v, f0 + fm, span))
    return 20 * math.log10(max(side, 1e-30) / carrier)


def envelope(t, v, f_hint=None):
    """Envelope as (times, amplitudes): half the peak-to-peak swing in each period of the
    signal, one point at the centre of each rising-crossing period. The mean level is that of
    the last quarter of the record (the settled common mode)."""
    t, v = _check(t, v)
    tail = t >= t[0] + 0.75 * (t[-1] - t[0])
    level = float(np.mean(v[tail]))
    times = rising_crossings(t, v, level)
    if times.size < 3:
        raise MeasureError("fewer than two whole cycles: no envelope")
    et, ea = [], []
    for a, b in zip(times[:-1], times[1:]):
        seg = (t >= a) & (t <= b)
        if np.count_nonzero(seg) < 4:
            raise MeasureError("too few points in a period for an envelope")
        et.append(0.5 * (a + b))
        ea.append(0.5 * float(np.max(v[seg]) - np.min(v[seg])))
    return np.array(et), np.array(ea)


def settle_time(et, ea, final, band=0.10, t_start=0.0):
    """Time from t_start to the last entry of the envelope into final +- band (relative).
    Raises if the envelope is outside the band at its end."""
    et = np.asarray(et, dtype=float)
    ea = np.asarray(ea, dtype=float)
    if et.size < 2 or et.size != ea.size:
        raise MeasureError("envelope too short")
    if not final > 0:
        raise MeasureError(f"final amplitude {final} is not positive")
    inside = np.abs(ea - final) <= band * final
    if not inside[-1]:
        raise MeasureError("envelope has not settled by the end of the record")
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return float(et[0] - t_start)
    return float(et[outside[-1] + 1] - t_start)


def overshoot_pct(et, ea, t_step):
    """Overshoot of an envelope step at t_step, in percent of the step: the envelope before it is
    the mean of the last five points before t_step, the final level the mean of the last five
    points of the record; a step of less than 1 % of the final level is refused."""
    et = np.asarray(et, dtype=float)
    ea = np.asarray(ea, dtype=float)
    before = ea[et < t_step]
    after = ea[et > t_step]
    if before.size < 5 or after.size < 10:
        raise MeasureError("not enough envelope before and after the step")
    a0 = float(np.mean(before[-5:]))
    a1 = float(np.mean(after[-5:]))
    step = a1 - a0
    if abs(step) < 0.01 * abs(a1):
        raise MeasureError(f"no step: {a0:.4g} to {a1:.4g}")
    peak = float(np.max(after)) if step > 0 else float(np.min(after))
    return max(0.0, 100.0 * (peak - a1) / step)


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written for the vectors `names` (in order): columns are
    (time, value) pairs. Returns {'time': t, name: v, ...}. Raises on a missing file, a short
    or garbled line, or a column count that does not fit the names."""
    try:
        with open(path) as fh:
            lines = [ln for ln in fh if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    rows = []
    for ln in lines:
        parts = ln.split()
        if parts[0].lower().startswith(("time", "index")):
            continue
        if len(parts) != 2 * len(names):
            raise MeasureError(f"{path}: line with {len(parts)} columns, want {2 * len(names)}: {ln.strip()[:60]}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as exc:
            raise MeasureError(f"{path}: unparsed line: {ln.strip()[:60]}") from exc
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} data lines")
    data = np.array(rows)
    out = {"time": data[:, 0]}
    for i, name in enumerate(names):
        out[name] = data[:, 2 * i + 1]
    _check(out["time"], out[names[0]], names[0])
    return out


def emit(name, value):
    """Print a figure as the sign-off reads it: 'name = value'."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")


def steady(t, vi, vq, vcm, t0, t1, harmonics_count=10):
    """Figures of a steady quadrature oscillation in the window t0..t1: frequency (of OUT_I),
    both amplitudes about VCMO, their match, the quadrature error and both THDs."""
    ti, i_ac = window(t, np.asarray(vi, dtype=float) - np.asarray(vcm, dtype=float), t0, t1)
    _, q_ac = window(t, np.asarray(vq, dtype=float) - np.asarray(vcm, dtype=float), t0, t1)
    f = frequency(ti, i_ac)
    fq = frequency(ti, q_ac)
    if abs(fq / f - 1) > 0.01:
        raise MeasureError(f"OUT_I and OUT_Q run at different frequencies ({f:.6g}, {fq:.6g} Hz)")
    ai = amplitude(ti, i_ac, f)
    aq = amplitude(ti, q_ac, f)
    return {
        "f": f,
        "amp_i": ai,
        "amp_q": aq,
        "match_pct": match_pct(ai, aq),
        "phase_err_deg": quadrature_error_deg(ti, i_ac, q_ac, f),
        "thd_i_pct": thd_pct(ti, i_ac, f, harmonics_count),
        "thd_q_pct": thd_pct(ti, q_ac, f, harmonics_count),
    }
