from __future__ import annotations

import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
F_GM_MAX = 300e3                    # Hz, top of the compound amplifier fit
F_YO_LOW = 1e3                      # Hz, where the output resistance is read
F_YO_HIGH = 100e3                   # Hz, where the output capacitance is read
FIT_TOLERANCE = 0.1                 # rms relative misfit allowed in a fit
PASS_WEIGHTS = (3.0, 1.0, 0.3)      # current, gm and gds in the pass device fit


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def _finite(name: str, *arrays) -> None:
    for array in arrays:
        if np.size(array) == 0 or not np.all(np.isfinite(array)):
            raise ValueError(f"{name}: missing or non-finite input")


# COMPOUND AMPLIFIER

def two_port(ia, va, ga, ib, vb, gb) -> tuple[np.ndarray, np.ndarray]:
    """(Gm, Yo) of i = Gm v - Yo g from two runs a and b of the closed-loop amplifier."""
    ia, va, ga, ib, vb, gb = (np.asarray(x, dtype=complex) for x in (ia, va, ga, ib, vb, gb))
    _finite("two-port", ia, va, ga, ib, vb, gb)
    det = va * gb - vb * ga
    if np.any(np.abs(det) == 0):
        raise ValueError("two-port: the two runs are not independent")
    gm = (ia * gb - ib * ga) / det
    yo = (ia * vb - ib * va) / det
    return gm, yo


def _least_squares(residual, guess, iterations: int = 300) -> tuple[np.ndarray, float]:
    """Minimise the sum of squares of residual(x) by damped Gauss-Newton (Levenberg-Marquardt)."""
    x = np.asarray(guess, dtype=float)
    r = residual(x)
    cost, damping = float(np.sum(r ** 2)), 1e-3
    for _ in range(iterations):
        jacobian = np.column_stack([(residual(x + dx) - r) / 1e-7 for dx in np.eye(len(x)) * 1e-7])
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ r)
        trial_r = residual(x + step)
        trial = float(np.sum(trial_r ** 2))
        if trial < cost:
            x, r, cost, damping = x + step, trial_r, trial, damping / 3
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            damping *= 4
            if damping > 1e10:
                break
    return x, cost


def compound_gm(f, gm, f_max: float = F_GM_MAX) -> dict[str, float]:
    """OTA transconductance, OpAmp-path gain ratio and compound zero of a measured Gm(f).

    The amplifier is taken as Gm(f) = G (1 + ratio / (1 + j f / fp)), whose zero lies at
    fz = fp (1 + ratio). G, ratio and fz are fitted to the complex logarithm of Gm up to
    f_max.
    """
    f = np.asarray(f, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    _finite("compound Gm", f, gm)
    if f.shape != gm.shape:
        raise ValueError("compound Gm: frequency and Gm differ in length")
    keep = (f > 0) & (f <= f_max)
    f, gm = f[keep], gm[keep]
    if len(f) < 8:
        raise ValueError(f"compound Gm: {len(f)} points up to {f_max:g} Hz, a fit needs 8")
    if np.any(gm == 0):
        raise ValueError("compound Gm: a point is zero")

    # start from the top of the sweep, where the OTA alone is left
    g0 = abs(gm[np.argmax(f)])
    boosted = f[np.abs(gm) > 2.0 * g0]
    if g0 <= 0 or len(boosted) == 0:
        raise ValueError("compound Gm: no OpAmp boost below f_max")
    guess = [math.log(g0), math.log(max(abs(gm[np.argmin(f)]) / g0, 2.0)), math.log(boosted.max() * math.sqrt(3))]

    def model(x):
        g, ratio, fz = np.exp(x)
        return g * (1.0 + ratio / (1.0 + 1j * f * (1.0 + ratio) / fz))

    def residual(x):
        error = np.log(model(x) / gm)
        return np.concatenate([error.real, error.imag])

    with np.errstate(all="ignore"):
        x, _ = _least_squares(residual, guess)
        misfit = math.sqrt(float(np.mean(np.abs(model(x) / gm - 1.0) ** 2)))
    if not misfit <= FIT_TOLERANCE:
        raise ValueError(f"compound Gm: fit misses the data by {misfit:.0%} rms")
    g, ratio, fz = (float(v) for v in np.exp(x))
    return {"gm": g, "ratio": ratio, "fz": fz, "misfit": misfit}


def output_admittance(f, yo, f_low: float = F_YO_LOW, f_high: float = F_YO_HIGH) -> dict[str, float]:
    """Output resistance from Re(Yo) at f_low and capacitance from Im(Yo) at f_high."""
    f = np.asarray(f, dtype=float)
    yo = np.asarray(yo, dtype=complex)
    _finite("output admittance", f, yo)
    logf = np.log10(f)
    if not (logf[0] <= math.log10(f_low) and math.log10(f_high) <= logf[-1]):
        raise ValueError("output admittance: the sweep does not cover the read points")
    conductance = float(np.interp(math.log10(f_low), logf, yo.real))
    susceptance = float(np.interp(math.log10(f_high), logf, yo.imag))
    if conductance <= 0 or susceptance <= 0:
        raise ValueError("output admittance: not a positive conductance and capacitance")
    return {"ro": 1.0 / conductance, "co": susceptance / (2.0 * math.pi * f_high)}


def amplifier_bounds(small: tuple[float, float], large: tuple[float, float],
                     step_small: float, step_large: float, gm: float) -> dict[str, float]:
    """Tail and injector bounds from the amplifier's output current at +-step_small and +-step_large.

    small and large hold the current into GATE at +step and -step. The OpAmp saturates
    within microvolts, so at both steps the injector gives its whole bound, and the OTA
    adds itail * tanh(gm * step / itail).
    """
    values = [*small, *large, step_small, step_large, gm]
    _finite("amplifier bounds", np.array(values))
    if not 0 < step_small < step_large or gm <= 0:
        raise ValueError("amplifier bounds: steps or Gm out of order")
    if not (large[0] > small[0] > 0 > small[1] > large[1]):
        raise ValueError("amplifier bounds: the currents do not rise with FB above VREF")
    half_small = 0.5 * (small[0] - small[1])
    half_large = 0.5 * (large[0] - large[1])

    def ota(itail: float, step: float) -> float:
        return itail * math.tanh(gm * step / itail)

    # the OTA's share at the large step rises with itail, so bisect on it
    low, high = 1e-12, 1.0
    for _ in range(200):
        itail = math.sqrt(low * high)
        injector = half_small - ota(itail, step_small)
        if ota(itail, step_large) + injector > half_large:
            high = itail
        else:
            low = itail
    injector = half_small - ota(itail, step_small)
    if injector <= 0 or itail >= 0.5:
        raise ValueError("amplifier bounds: no positive tail and injector currents fit")
    return {"itail": itail, "iinj": injector}


# PASS DEVICE

def pass_current(vsg, vsd, kp: float, vth: float, n: float, lam: float, ut: float):
    """Drain current of the model's pass device (the law in the Verilog-A model)."""
    vsg = np.asarray(vsg, dtype=float)
    vsd = np.asarray(vsd, dtype=float)
    forward = np.logaddexp(0.0, (vsg - vth) / (2.0 * n * ut))
    reverse = np.logaddexp(0.0, (vsg - vth - n * vsd) / (2.0 * n * ut))
    return kp * (2.0 * n * ut) ** 2 * (forward ** 2 - reverse ** 2) * (1.0 + lam * np.abs(vsd))


def _pass_small_signal(vsg, vsd, params, ut):
    step = 1e-5
    current = pass_current(vsg, vsd, *params, ut)
    gm = (pass_current(vsg + step, vsd, *params, ut) - pass_current(vsg - step, vsd, *params, ut)) / (2 * step)
    gds = (pass_current(vsg, vsd + step, *params, ut) - pass_current(vsg, vsd - step, *params, ut)) / (2 * step)
    return current, gm, gds


def fit_pass_device(vsg, vsd, ids, gm, gds, temp_c: float) -> dict[str, float]:
    """kp, vth, n and lambda of the pass device law from its current, gm and gds at a few loads.

    Least squares on the logarithms of all three, started from a square law through the two
    heaviest loads. The current weighs most because a load step follows it, and gds least
    because one lambda cannot follow it over a hundredfold current.
    """
    vsg, vsd, ids, gm, gds = (np.asarray(x, dtype=float) for x in (vsg, vsd, ids, gm, gds))
    _finite("pass device", vsg, vsd, ids, gm, gds)
    if not (len(vsg) == len(vsd) == len(ids) == len(gm) == len(gds) >= 2):
        raise ValueError("pass device: needs the same number of points, at least two, of each")
    if np.any(ids <= 0) or np.any(gm <= 0) or np.any(gds <= 0):
        raise ValueError("pass device: current, gm and gds must be positive")
    ut = thermal_voltage(temp_c)

    order = np.argsort(ids)[-2:]
    root = np.sqrt(ids[order])
    slope = (root[1] - root[0]) / (vsg[order][1] - vsg[order][0])
    if slope <= 0:
        raise ValueError("pass device: current does not rise with VSG")
    lam0 = float(np.median(gds / (ids - gds * vsd)))
    vth0 = float(vsg[order][0] - root[0] / slope)
    guess = np.array([math.log(slope ** 2), vth0, math.log(0.3), math.log(max(lam0, 1e-3))])

    def unpack(x):
        return math.exp(x[0]), x[1], 1.0 + math.exp(x[2]), math.exp(x[3])

    def residual(x):
        current, transconductance, output = _pass_small_signal(vsg, vsd, unpack(x), ut)
        if np.any(current <= 0) or np.any(transconductance <= 0) or np.any(output <= 0):
            return np.full(3 * len(vsg), 1e3)
        return np.concatenate([PASS_WEIGHTS[0] * np.log(current / ids),
                               PASS_WEIGHTS[1] * np.log(transconductance / gm),
                               PASS_WEIGHTS[2] * np.log(output / gds)])

    x, cost = _least_squares(residual, guess)
    kp, vth, n, lam = unpack(x)
    misfit = math.sqrt(cost / (3 * len(vsg)))
    if not misfit <= FIT_TOLERANCE:
        raise ValueError(f"pass device: fit misses the data by {misfit:.0%} rms")
    return {"kp": kp, "vth": float(vth), "n": n, "lambda": lam, "misfit": misfit}


def gate_vsg(vsg_sweep, ids_sweep, loads) -> list[float]:
    """VSG at which the swept drain current reaches each load, linear in log current."""
    vsg_sweep = np.asarray(vsg_sweep, dtype=float)
    ids_sweep = np.asarray(ids_sweep, dtype=float)
    _finite("pass sweep", vsg_sweep, ids_sweep)
    positive = ids_sweep > 0
    vsg_sweep, current = vsg_sweep[positive], ids_sweep[positive]
    if len(current) < 2 or np.any(np.diff(current) <= 0):
        raise ValueError("pass sweep: current does not rise steadily with VSG")
    found = []
    for load in loads:
        if not current[0] <= load <= current[-1]:
            raise ValueError(f"pass sweep: {load:g} A lies outside the swept current")
        found.append(float(np.interp(math.log(load), np.log(current), vsg_sweep)))
    return found


# PASSIVES

def capacitance(f, current, f0: float, volts: float = 1.0) -> float:
    """C from the current into a capacitor driven by an AC source of `volts` at f0.

    current: ngspice's branch current of that source, which flows out of the capacitor
    side, so its imaginary part is negative for a capacitor.
    """
    f = np.asarray(f, dtype=float)
    current = np.asarray(current, dtype=complex)
    _finite("capacitance", f, current)
    index = np.nonzero(np.isclose(f, f0, rtol=1e-6))[0]
    if len(index) != 1:
        raise ValueError(f"capacitance: no single point at {f0:g} Hz")
    value = -current[index[0]].imag / (2.0 * math.pi * f0 * volts)
    if value <= 0:
        raise ValueError("capacitance: not a capacitor")
    return value


def divider(volts: float, current: float, tap: float) -> dict[str, float]:
    """rtop and rbot from the divider's current and tap voltage with `volts` across it."""
    _finite("divider", np.array([volts, current, tap]))
    current = abs(current)
    if not (current > 0 and 0 < tap < volts):
        raise ValueError("divider: tap or current out of range")
    return {"rtop": (volts - tap) / current, "rbot": tap / current}


# MODEL AGAINST TRANSISTORS

def worst_error_pct(model, reference) -> float:
    """Largest |model - reference| / reference in %, over pairs in the same order."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    _finite("error", model, reference)
    if model.shape != reference.shape:
        raise ValueError("error: model and reference differ in length")
    if np.any(reference <= 0):
        raise ValueError("error: a reference is not positive")
    return float(np.max(np.abs(model - reference) / reference) * 100.0)


