from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

# DEFINITIONS
VOUT_NOM = 2.496            # V, nominal output
BAND = 0.01                 # settling band, as a fraction of VOUT_NOM
VIN_TOP = 3.3               # V, VIN where the dropout bench takes its reference
DROPOUT_FRACTION = 0.99     # VOUT falls to this fraction of its value at VIN_TOP
IQ_WINDOW_START = 0.5       # fraction of the run where the iq average starts
T_VOUT = 100e-6             # s, startup output sample time
T_IBIAS = 60e-6             # s, startup bias current sample time
T_VIN_STEP = 20e-6          # s, VIN step of the recovery bench
T_STEP_UP = 10e-6           # s, load and supply steps of the loadstep and vinstep benches
T_STEP_DOWN = 50e-6         # s, and their return
F_GM = 100e3                # Hz, error amplifier transconductance frequency
GM_ZERO_RATIO = math.sqrt(2.0)  # |Gm| at the compound zero over |Gm(F_GM)|
F_PSRR_LOW = 1e3            # Hz
F_PSRR_HIGH = 100e3         # Hz
F_PSRR_TOP = 1e6            # Hz
F_NOISE_SPOTS = (1e3, 10e3) # Hz, spot noise densities
F_NOISE_BAND = (10.0, 100e3)  # Hz, band of the integrated output noise
F_RHIGH_CHECK = 100e3       # Hz, well above the resistor's flicker corner
BOLTZMANN = 1.380649e-23    # J/K

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


# READING

def read_columns(path: str | Path, columns: int) -> np.ndarray:
    """Rows of a whitespace table that must have exactly `columns` numbers a line.

    Raises ValueError for a missing or empty file, a wrong column count,
    text that is not a number, or fewer than two rows.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    with path.open(encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(
                    f"{path}:{number}: {len(fields)} columns, expected {columns}")
            for field in fields:
                if not _NUMBER.fullmatch(field):
                    raise ValueError(f"{path}:{number}: not a number: {field!r}")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: empty file")
    if len(rows) < 2:
        raise ValueError(f"{path}: one row, a sweep needs at least two")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: number out of range")
    return table


def _check_scales(path: Path, scales: np.ndarray) -> None:
    """All scale columns equal and monotonic (either direction)."""
    if not np.all(scales == scales[:, :1]):
        raise ValueError(f"{path}: the vectors' scale columns differ")
    step = np.diff(scales[:, 0])
    if not (np.all(step >= 0) or np.all(step <= 0)) or not np.any(step):
        raise ValueError(f"{path}: the scale is not a monotonic sweep")


def read_real(path: str | Path, count: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """(scale, [vector, ...]) from a file of `count` real vectors."""
    table = read_columns(path, 2 * count)
    _check_scales(Path(path), table[:, 0::2])
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def read_complex(path: str | Path, count: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """(frequency, [vector, ...]) from a file of `count` complex vectors."""
    table = read_columns(path, 3 * count)
    _check_scales(Path(path), table[:, 0::3])
    if np.any(table[:, 0] <= 0):
        raise ValueError(f"{path}: a frequency is not positive")
    vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
    return table[:, 0], vectors


# HELPERS

def value_at(x, y, x0: float) -> float | None:
    """y at x0, linear between samples; None when x0 is outside the sweep."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x[0] > x[-1]:
        x, y = x[::-1], y[::-1]
    if not x[0] <= x0 <= x[-1]:
        return None
    return float(np.interp(x0, x, y))


def _log_value_at(f, y, f0: float) -> float | None:
    """y at frequency f0, linear in log f."""
    return value_at(np.log10(f), y, math.log10(f0))


def crossings(x, y, level: float) -> list[tuple[float, int, float, bool]]:
    """Where y passes `level`, linear between samples.

    Returns (x at the crossing, segment index k, fraction along k..k+1,
    True if falling) for each segment whose ends lie on opposite sides
    (a sample equal to the level counts as below it).
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y > level
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        frac = (level - y[k]) / (y[k + 1] - y[k])
        found.append((float(x[k] + frac * (x[k + 1] - x[k])), int(k), float(frac),
                      bool(above[k])))
    return found


# LOOP

def tian_loop_gain(v1, i1, v2, i2) -> np.ndarray:
    """Return ratio T of the loop from the two AC runs of a Tian probe.

    Sign: T is large and positive (phase near 0 deg) at low frequency for a
    stable negative-feedback loop; the characteristic equation is 1 + T = 0.

    Probe (M. Tian et al., "Striving for small-signal stability", IEEE
    Circuits and Devices Magazine, 2001).  The loop is broken between the
    driving node vout (output of the pass device) and the loaded node vfbtop
    (top of the feedback divider).  The deck holds these two lines, a voltage
    source in series from vout to vfbtop and a current source that injects
    into vout:

        Vprobe vout vfbtop DC 0 AC 1
        Iprobe 0 vout DC 0 AC 0

    Run 1: Vprobe AC 1, Iprobe AC 0.  Run 2: Vprobe AC 0, Iprobe AC 1.
    In the control block:

        ac dec 100 1 1G
        set tianrun1 = $curplot
        alter @vprobe[acmag] = 0
        alter @iprobe[acmag] = 1
        ac dec 100 1 1G
        wrdata tian.txt {$tianrun1}.v(vout) {$tianrun1}.i(vprobe) v(vout) i(vprobe)

    v1, i1: v(vout) and i(vprobe) of run 1; v2, i2: the same of run 2.
    i(vprobe) is ngspice's branch current, positive from vout through the
    source into vfbtop.  With x = 2 (i1 v2 - v1 i2) + v1 + i2,

        T = -1 / (1 - 1/x) = x / (1 - x).

    For a loop that passes through the break point alone (the controlled
    source is the only path back) T is Bode's return ratio, whatever the
    impedances on either side of the probe.  The result does not change
    when the probe is turned around (injection at vfbtop, the source
    pointing the other way).
    """
    v1, i1, v2, i2 = (np.asarray(a, dtype=complex) for a in (v1, i1, v2, i2))
    x = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        return x / (1.0 - x)


def unwrapped_phase_deg(T) -> np.ndarray:
    """Phase of T in degrees, continuous from the lowest frequency.

    The first sample lies in (-270, 90] deg, so a loop that starts near 0 deg
    and one that starts near -180 deg (conditionally stable) both unwrap
    downward from where they physically start.
    """
    phase = np.degrees(np.unwrap(np.angle(np.asarray(T, dtype=complex))))
    if phase[0] > 90.0:
        phase = phase - 360.0
    return phase


def margins(f, T) -> tuple[float | None, float | None, float | None]:
    """(pm_deg, gm_db, ugf_hz) of a loop gain T sampled at frequencies f.

    ugf: the highest crossing of |T| = 1, which must be falling (|T| < 1 at the
    top of the sweep), interpolated in log f; without it all three are None.
    pm: 180 + unwrapped phase at each crossing of |T| = 1 (rising or falling);
    the smallest.  gm: -20 log10 |T| wherever the unwrapped phase passes
    -180 + 360 n deg above the ugf; the smallest, None when there is none.
    Magnitude (in log) and phase are interpolated linearly in log f.
    """
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    logf = np.log10(f)
    loggain = np.log10(np.maximum(np.abs(T), 1e-300))
    phase = unwrapped_phase_deg(T)

    unity = crossings(logf, loggain, 0.0)
    if not unity or not unity[-1][3]:
        return None, None, None
    ugf_log = unity[-1][0]
    pm = min(180.0 + _along(phase, k, frac) for _, k, frac, _ in unity)

    gm = None
    for k in range(len(f) - 1):
        for frac in _phase_crossings(phase[k], phase[k + 1]):
            if logf[k] + frac * (logf[k + 1] - logf[k]) <= ugf_log:
                continue
            margin = -20.0 * _along(loggain, k, frac)
            gm = margin if gm is None else min(gm, margin)
    return pm, gm, 10.0 ** ugf_log


def low_phase_margin(f, T) -> float | None:
    """Least 180 + unwrapped phase (deg) at the samples below the ugf.

    Negative where the loop is only conditionally stable, i.e. its phase
    passes -180 deg while |T| > 1.  None without a ugf or with no sample
    below it.
    """
    f = np.asarray(f, dtype=float)
    _, _, ugf = margins(f, T)
    if ugf is None:
        return None
    below = f < ugf
    if not np.any(below):
        return None
    return float(np.min(180.0 + unwrapped_phase_deg(T)[below]))


def _along(y: np.ndarray, k: int, frac: float) -> float:
    return float(y[k] + frac * (y[k + 1] - y[k]))


def _phase_crossings(a: float, b: float) -> list[float]:
    """Fractions along a..b where the phase passes -180 + 360 n deg."""
    if a == b:
        return []
    low, high = min(a, b), max(a, b)
    first = math.ceil((low + 180.0) / 360.0)
    last = math.floor((high + 180.0) / 360.0)
    return [(-180.0 + 360.0 * n - a) / (b - a) for n in range(first, last + 1)]


# DC SWEEPS

def load_regulation_pct(iload, vout) -> float:
    """(max - min of vout) / vout at the lowest load current * 100."""
    iload = np.asarray(iload, dtype=float)
    vout = np.asarray(vout, dtype=float)
    return float((vout.max() - vout.min()) / vout[np.argmin(iload)] * 100.0)


def line_regulation_pct_per_v(vin, vout) -> float:
    """(max - min of vout) / vout at the highest VIN / VIN span * 100."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    span = vin.max() - vin.min()
    return float((vout.max() - vout.min()) / vout[np.argmax(vin)] / span * 100.0)


def dropout_mv(sweep, vout, vin, top: float = VIN_TOP,
               fraction: float = DROPOUT_FRACTION) -> float | None:
    """VIN - VOUT in mV where VOUT first falls to `fraction` of its value at VIN = top.

    sweep: the swept source value (either order); vin: the node voltage
    v(vin).  The curve is walked down from VIN = top, linear between samples.
    None when VOUT never falls that far or the sweep does not reach `top`.
    """
    order = np.argsort(-np.asarray(sweep, dtype=float), kind="stable")
    sweep = np.asarray(sweep, dtype=float)[order]
    vout = np.asarray(vout, dtype=float)[order]
    vin = np.asarray(vin, dtype=float)[order]
    reference = value_at(sweep, vout, top)
    if reference is None or reference <= 0:
        return None
    below = sweep < top
    vout = np.concatenate(([reference], vout[below]))
    vin = np.concatenate(([value_at(sweep, vin, top)], vin[below]))
    level = fraction * reference
    for k in range(1, len(vout)):
        if vout[k] <= level:
            frac = (level - vout[k - 1]) / (vout[k] - vout[k - 1])
            return float((vin[k - 1] + frac * (vin[k] - vin[k - 1]) - level) * 1e3)
    return None


# AC

def psrr_db(f, vout, f0: float) -> float | None:
    """-20 log10 |vout| at f0 for a 1 V AC on VIN, linear in log f."""
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(np.abs(np.asarray(vout, dtype=complex)))
    value = _log_value_at(f, level, f0)
    return None if value is None else -value


def erramp_figures(f, gm, f_ref: float = F_GM,
                   ratio: float = GM_ZERO_RATIO) -> tuple[float | None, float | None]:
    """(|Gm| at f_ref in uS, compound zero frequency in Hz) of the error amplifier.

    gm: output current for a 1 V AC input.  The zero is the highest
    frequency below f_ref where |Gm| = ratio * |Gm(f_ref)|, interpolated
    in log-log; None when there is none.
    """
    logf = np.log10(np.asarray(f, dtype=float))
    loggain = np.log10(np.maximum(np.abs(np.asarray(gm, dtype=complex)), 1e-300))
    at_ref = value_at(logf, loggain, math.log10(f_ref))
    if at_ref is None:
        return None, None
    below = [x for x, *_ in crossings(logf, loggain, at_ref + math.log10(ratio))
             if x < math.log10(f_ref)]
    zero = 10.0 ** max(below) if below else None
    return 10.0 ** at_ref * 1e6, zero


# NOISE

def _positive(values, what: str) -> np.ndarray:
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise ValueError(f"{what} is not positive everywhere")
    return values


def noise_density_at(f, density, f0: float) -> float | None:
    """Noise density at f0, interpolated linearly in log density against log f."""
    density = _positive(density, "noise density")
    value = _log_value_at(f, np.log10(density), f0)
    return None if value is None else 10.0 ** value


def band_rms(f, density, f_low: float, f_high: float) -> float | None:
    """RMS of a noise density (unit/sqrt(Hz)) integrated from f_low to f_high.

    Each segment between samples is taken as a power law of the power density,
    which is exact for white and 1/f noise; the band edges are interpolated the
    same way.  None when the sweep does not cover the band.
    """
    f = np.asarray(f, dtype=float)
    power = _positive(density, "noise density") ** 2
    if f[0] > f[-1]:
        f, power = f[::-1], power[::-1]
    if not f[0] <= f_low < f_high <= f[-1]:
        return None
    logf, logp = np.log(f), np.log(power)
    inside = (f > f_low) & (f < f_high)
    edges = np.log([f_low, f_high])
    x = np.concatenate(([edges[0]], logf[inside], [edges[1]]))
    y = np.concatenate(([np.interp(edges[0], logf, logp)], logp[inside],
                        [np.interp(edges[1], logf, logp)]))
    total = 0.0
    for k in range(len(x) - 1):
        span = x[k + 1] - x[k]
        if span <= 0:
            continue
        exponent = (y[k + 1] - y[k]) / span + 1.0     # of f in p(f) df
        start = math.exp(y[k] + x[k])                 # p(f_k) * f_k
        if abs(exponent * span) < 1e-9:
            total += start * span
        else:
            total += start * math.expm1(exponent * span) / exponent
    return math.sqrt(total)


def noise_figures(f, density, spots=F_NOISE_SPOTS,
                  band=F_NOISE_BAND) -> dict[str, float | None]:
    """vn_1k_nv, vn_10k_nv (nV/sqrt(Hz)) and vn_rms_uv (uV) of an output noise density in V/sqrt(Hz)."""
    figures = {}
    for spot in spots:
        value = noise_density_at(f, density, spot)
        figures[f"vn_{spot / 1e3:g}k_nv"] = None if value is None else value * 1e9
    rms = band_rms(f, density, *band)
    figures["vn_rms_uv"] = None if rms is None else rms * 1e6
    return figures


def rhigh_thermal_ratio(f, onoise, inoise, temp_c: float,
                        f0: float = F_RHIGH_CHECK) -> float | None:
    """Output noise power of a lone resistor over 4kTR, at f0.

    onoise: voltage noise across the resistor (V/sqrt(Hz)); inoise: the same
    referred to the current source that feeds it (A/sqrt(Hz)).  Their ratio
    is R and their product 4kT for a resistor that makes thermal noise.
    """
    onoise = noise_density_at(f, onoise, f0)
    inoise = noise_density_at(f, inoise, f0)
    if onoise is None or inoise is None:
        return None
    return onoise * inoise / (4.0 * BOLTZMANN * (temp_c + 273.15))


# TRANSIENT

def settle_time(t, v, target: float = VOUT_NOM, band: float = BAND,
                start: float = 0.0) -> float | None:
    """Time from `start` until v enters target +- band*target and stays to the end.

    The entry is interpolated on the band edge after the last sample
    outside.  None when the last sample is outside; 0 when v never leaves
    the band after `start`.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    half = band * abs(target)
    outside = np.abs(v - target) > half
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    k = int(np.nonzero(outside)[0][-1])
    edge = target + half if v[k] > target else target - half
    frac = (edge - v[k]) / (v[k + 1] - v[k])
    return max(float(t[k] + frac * (t[k + 1] - t[k])) - start, 0.0)


def mean_supply_current_ua(t, i, start_fraction: float = IQ_WINDOW_START) -> float:
    """Mean supply current in uA from start_fraction of the run to its end.

    i: ngspice's i(vin), negative while the supply delivers current, so the
    result is positive then.  Time integral by trapezoids over the time
    steps, divided by the window length.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    t0 = t[0] + start_fraction * (t[-1] - t[0])
    later = t > t0
    tw = np.concatenate(([t0], t[later]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[later]))
    charge = float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)))
    return -charge / (t[-1] - t0) * 1e6


def startup_figures(t, vout, ibias, t_zero, ibias_zero) -> dict[str, float | None]:
    """vout_v, settle_us, overshoot_mv, ibias_ua of the startup bench.

    t, vout, ibias: the supply ramp run; t_zero, ibias_zero: the run started
    from the zero-current state.  ibias_ua is the lesser of the two runs at
    T_IBIAS, None if either run ends before it.
    """
    settle = settle_time(t, vout)
    first = value_at(t, ibias, T_IBIAS)
    second = value_at(t_zero, ibias_zero, T_IBIAS)
    return {
        "vout_v": value_at(t, vout, T_VOUT),
        "settle_us": None if settle is None else settle * 1e6,
        "overshoot_mv": (float(np.max(vout)) - VOUT_NOM) * 1e3,
        "ibias_ua": None if first is None or second is None
        else min(first, second) * 1e6,
    }


def recovery_us(t, vout, step: float = T_VIN_STEP) -> float | None:
    """Time in us from the VIN step until vout is back in the band for good."""
    settle = settle_time(t, vout, start=step)
    return None if settle is None else settle * 1e6


def peak_after_mv(t, vout, step: float = T_VIN_STEP, target: float = VOUT_NOM) -> float | None:
    """Highest vout above target after the VIN step, in mV; None if the run ends before it."""
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    later = t >= step
    if not later.any():
        return None
    return (float(np.max(vout[later])) - target) * 1e3


def excursions_mv(t, v, start: float, stop: float) -> tuple[float, float]:
    """(fall, rise) in mV: how far v goes below and above its value at `start` up to `stop`."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the run's time and values differ in length or are not finite")
    if not t[0] < start < stop <= t[-1]:
        raise ValueError(f"the run ({t[0]:g} to {t[-1]:g} s) does not span {start:g} to {stop:g} s")
    window = (t >= start) & (t <= stop)
    before = float(np.interp(start, t, v))
    return (before - float(np.min(v[window]))) * 1e3, (float(np.max(v[window])) - before) * 1e3


def load_step_figures(t, vout, iload, up: float = T_STEP_UP,
                      down: float = T_STEP_DOWN) -> dict[str, float]:
    """undershoot_mv after the load rises at `up`, overshoot_mv after it falls at `down`, and the
    load current drawn before each edge (iload_low_ua, iload_high_ma)."""
    t = np.asarray(t, dtype=float)
    undershoot, _ = excursions_mv(t, vout, up, down)
    _, overshoot = excursions_mv(t, vout, down, float(t[-1]))
    return {"undershoot_mv": undershoot, "overshoot_mv": overshoot,
            "iload_low_ua": float(np.interp(up, t, iload)) * 1e6,
            "iload_high_ma": float(np.interp(down, t, iload)) * 1e3}


def supply_step_figures(t, vout, up: float = T_STEP_UP,
                        down: float = T_STEP_DOWN) -> dict[str, float]:
    """Largest move of vout from its value before each supply edge: up_mv after `up`,
    down_mv after `down`, deviation_mv the larger of the two."""
    t = np.asarray(t, dtype=float)
    up_mv = max(excursions_mv(t, vout, up, down))
    down_mv = max(excursions_mv(t, vout, down, float(t[-1])))
    return {"up_mv": up_mv, "down_mv": down_mv, "deviation_mv": max(up_mv, down_mv)}


# POWER-DOWN

PD_EDGE_FRACTION = 0.9      # PD's edge counts from where it leaves 90% of its high level
WAKE_COARSE_BAND = 0.05     # coarse band, shows the climb apart from the amplifier's recovery


def pd_edges(t, pd, fraction: float = PD_EDGE_FRACTION) -> tuple[float | None, float | None]:
    """(rise, fall): when PD last rises through (1 - fraction) and last falls through fraction
    of its highest value.  Either is None when PD has no such edge."""
    high = float(np.max(pd))
    if not high > 0:
        return None, None
    rises = [x for x, _, _, falling in crossings(t, pd, (1 - fraction) * high) if not falling]
    falls = [x for x, _, _, falling in crossings(t, pd, fraction * high) if falling]
    return (rises[-1] if rises else None), (falls[-1] if falls else None)


def first_entry(t, v, start: float, target: float = VOUT_NOM,
                band: float = WAKE_COARSE_BAND) -> float | None:
    """Time from `start` until v first comes within band*target of target; None if never."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (np.abs(v - target) <= band * abs(target)) & (t >= start)
    if not inside.any():
        return None
    return float(t[np.nonzero(inside)[0][0]]) - start


def wakeup_figures(t, vout, pd) -> dict[str, float | None]:
    """wakeup_us, coarse_us, overshoot_mv after PD falls; assert_peak_mv when PD rose in the run.

    wakeup_us runs from the start of PD's falling edge until vout is within BAND of VOUT_NOM
    for good.  assert_peak_mv is the highest vout while PD is high, above vout at its rise.
    """
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    rise, fall = pd_edges(t, pd)
    if fall is None:
        raise ValueError("PD never falls in this run")
    settle = settle_time(t, vout, start=fall)
    coarse = first_entry(t, vout, fall)
    figures = {
        "wakeup_us": None if settle is None else settle * 1e6,
        "coarse_us": None if coarse is None else coarse * 1e6,
        "overshoot_mv": peak_after_mv(t, vout, step=fall),
    }
    if rise is not None and rise < fall:
        during = (t >= rise) & (t <= fall)
        figures["assert_peak_mv"] = (float(np.max(vout[during])) - float(np.interp(rise, t, vout))) * 1e3
    return figures


def powerdown_figures(t, i, vout) -> dict[str, float]:
    """ipd_na: mean supply current over the second half of the run; vout_mv: highest |vout| there."""
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    later = t >= t[0] + IQ_WINDOW_START * (t[-1] - t[0])
    return {"ipd_na": mean_supply_current_ua(t, i) * 1e3,
            "vout_mv": float(np.max(np.abs(vout[later]))) * 1e3}
