import numpy as np


class MeasureError(ValueError):
    pass


def _series(x, name, least=1):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < least:
        raise MeasureError(f"{name}: need a 1-D series of at least {least} values, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name}: holds non-finite values")
    return x


def _times(t, name, least=1):
    t = _series(t, name, least)
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: times do not increase")
    return t


def _positive(x, name):
    x = float(x)
    if not np.isfinite(x) or x <= 0:
        raise MeasureError(f"{name} must be positive and finite, got {x}")
    return x


def crossings(t, v, level, edge="rise"):
    """times where v crosses level upward (rise) or downward (fall), linearly interpolated"""
    t = _times(t, "time", 2)
    v = _series(v, "signal", 2)
    if v.size != t.size:
        raise MeasureError(f"time has {t.size} samples, signal {v.size}")
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError("level must be finite")
    s = v - level
    if edge == "rise":
        k = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    elif edge == "fall":
        k = np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    else:
        raise MeasureError(f"unknown edge {edge!r}, use 'rise' or 'fall'")
    return t[k] + (t[k + 1] - t[k]) * s[k] / (s[k] - s[k + 1])


def ring_phase(ring_edges, ref_edges, period):
    """nearest ring edge minus each reference edge, wrapped into (-period/2, period/2]"""
    ring = _times(ring_edges, "ring edges")
    ref = _times(ref_edges, "reference edges")
    period = _positive(period, "period")
    k = np.clip(np.searchsorted(ring, ref), 1, max(ring.size - 1, 1))
    before, after = ring[k - 1], ring[np.minimum(k, ring.size - 1)]
    nearest = np.where(np.abs(after - ref) < np.abs(before - ref), after, before)
    d = nearest - ref
    return d - period * np.ceil(d / period - 0.5)


def cycles_per_reference(ring_edges, ref_edges):
    """ring edges in each reference interval [ref_k, ref_k+1)"""
    ring = _times(ring_edges, "ring edges", 0)
    ref = _times(ref_edges, "reference edges", 2)
    return np.diff(np.searchsorted(ring, ref, side="left"))


def cycles_between(ring_edges, ref_edges):
    """ring cycles from each reference edge to the next, counted between the ring edges
    nearest to them, so a lock phase that passes a ring edge keeps its count and only a
    slip of half a ring period or more changes it"""
    ring = _times(ring_edges, "ring edges", 2)
    ref = _times(ref_edges, "reference edges", 2)
    if not (ring[0] < ref[0] and ref[-1] < ring[-1]):
        raise MeasureError("the ring edges do not enclose the reference edges")
    k = np.searchsorted(ring, ref)
    nearest = np.where(ring[k] - ref < ref - ring[k - 1], k, k - 1)
    return np.diff(nearest)


def _line(edges):
    t = _times(edges, "edges", 3)
    k = np.arange(t.size) - (t.size - 1) / 2
    dt = t - t.mean()
    period = np.sum(k * dt) / np.sum(k * k)
    return t, period, dt - period * k


def tie(edges):
    """time interval error: edge times less their least-squares line over index"""
    return _line(edges)[2]


def dj_pp(edges):
    """peak-to-peak time interval error in seconds"""
    return float(np.ptp(tie(edges)))


def spur_dbc(edges, f_ref):
    """reference spur in dBc from edge times, as a narrow-band PM sideband

    Over the last whole number of reference periods, phi_k = 2 pi tie_k / T is
    fitted by a line plus a sinusoid at f_ref sampled at the edge times. The
    sinusoid's amplitude is the peak deviation beta and the spur is 20 log10(beta / 2).
    The line is refitted with the sinusoid, as a short window leaks one into the other."""
    t, period, _ = _line(edges)
    f_ref = _positive(f_ref, "f_ref")
    if f_ref * period >= 0.5:
        raise MeasureError(f"f_ref {f_ref:g} Hz is above half the clock rate {1 / period:g} Hz")
    # guard against a span of exactly whole periods rounding down
    periods = int(np.floor((t[-1] - t[0]) * f_ref * (1 + 1e-9)))
    if periods < 4:
        raise MeasureError(f"window holds {periods} reference periods, need 4")
    count = min(int(round(periods / (f_ref * period))), t.size)
    t = t[-count:]
    phi = 2 * np.pi * tie(t) / period
    w = 2 * np.pi * f_ref * (t - t[0])
    basis = np.column_stack([np.ones(count), np.arange(count), np.cos(w), np.sin(w)])
    a, b = np.linalg.lstsq(basis, phi, rcond=None)[0][2:]
    beta = np.hypot(a, b)
    return float(20 * np.log10(beta / 2)) if beta > 0 else -np.inf


def locked(ring_edges, ref_edges, n, window=20, drift=1e-12, spread=None):
    """lock over the last window reference cycles, as (flag, details)

    Locked means n ring edges in every reference interval, a ring phase that moves
    less than drift between the mean of the first five and of the last five cycles,
    and a phase spread (max - min) under spread, a quarter ring period by default."""
    ring = _times(ring_edges, "ring edges")
    ref = _times(ref_edges, "reference edges")
    if int(n) != n or n < 1:
        raise MeasureError(f"n must be a positive whole number, got {n}")
    if int(window) != window or window < 10:
        raise MeasureError(f"window must be 10 reference cycles or more, got {window}")
    n, window = int(n), int(window)
    if ref.size < window + 1:
        raise MeasureError(f"{ref.size} reference edges, need {window + 1} for the window")
    ref = ref[-(window + 1):]
    inside = np.count_nonzero((ring >= ref[0]) & (ring <= ref[-1]))
    if inside < 2:
        raise MeasureError(f"{inside} ring edges inside the window, need 2")
    counts = cycles_per_reference(ring, ref)
    period = (ref[-1] - ref[0]) / (window * n)
    # unwrapped, so a phase near half a period does not jump
    phase = np.unwrap(ring_phase(ring, ref, period), period=period)
    moved = abs(float(np.mean(phase[-5:]) - np.mean(phase[:5])))
    width = float(np.ptp(phase))
    limit = period / 4 if spread is None else float(spread)
    flag = bool(np.all(counts == n) and moved < drift and width < limit)
    details = {"counts": counts, "drift": moved, "spread": width, "spread_limit": limit,
               "period": period, "phase": phase}
    return flag, details


def mean_power(t, current, vdd, t0, t1):
    """mean of vdd x |supply current| over [t0, t1], trapezoidal on the time grid

    ngspice gives a supply source's current as negative while it delivers power,
    so the magnitude is taken; current pushed back into the supply counts as drawn."""
    t = _times(t, "time", 2)
    i = _series(current, "current", 2)
    if i.size != t.size:
        raise MeasureError(f"time has {t.size} samples, current {i.size}")
    vdd = _positive(vdd, "vdd")
    t0, t1 = float(t0), float(t1)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window [{t0:g}, {t1:g}] is not inside the data [{t[0]:g}, {t[-1]:g}]")
    inner = (t > t0) & (t < t1)
    grid = np.concatenate([[t0], t[inner], [t1]])
    p = vdd * np.abs(np.interp(grid, t, i))
    energy = np.sum(np.diff(grid) * (p[1:] + p[:-1]) / 2)
    return float(energy / (t1 - t0))


def worst(values, sense):
    """worst of several values as (value, index); max for a figure bounded above, min below"""
    x = _series(values, "values")
    if sense == "max":
        k = int(np.argmax(x))
    elif sense == "min":
        k = int(np.argmin(x))
    else:
        raise MeasureError(f"unknown sense {sense!r}, use 'max' or 'min'")
    return float(x[k]), k
