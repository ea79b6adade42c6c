from __future__ import annotations

import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
F_GM_MAX = 300e3                    # Hz, top of the compound amplifier fit
F_YO_LOW = 1e3                      # Hz, where the output resistance is read
F_YO_HIGH = 100e3                   # Hz, where the output capacitance is read
F_FF_BAND = (1e3, 100e3)            # Hz, band of the feedforward fit, up to the PSRR row's frequency
FIT_TOLERANCE = 0.1                 # rms relative misfit allowed in a fit
PASS_WEIGHTS = (3.0, 1.0, 0.3)      # current, gm and gds in the pass device fit


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def _finite(name: str, *arrays) -> None:
    for array in arrays:
        if np.size(array) == 0 or not np.all(np.isfinite(array)):
            raise ValueError(f"{name}: missing or non-finite input")


# COMPOUND AMPLIFIER

def amplifier_port(runs) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(Gm, Yo, Ys) of i = Gm v - Yo g + Ys s from three runs (i, v, g, s) of the closed-loop amplifier.

    v is its FB input, g its output GATE and s the supply VIN.
    """
    runs = [[np.asarray(x, dtype=complex) for x in run] for run in runs]
    if len(runs) != 3 or any(len(run) != 4 for run in runs):
        raise ValueError("amplifier port: needs three runs of current, FB, GATE and VIN")
    vectors = [x for run in runs for x in run]
    _finite("amplifier port", *vectors)
    if any(x.shape != vectors[0].shape for x in vectors):
        raise ValueError("amplifier port: the runs differ in length")
    drives = np.stack([np.stack([v, -g, s], axis=-1) for _, v, g, s in runs], axis=-2)
    currents = np.stack([run[0] for run in runs], axis=-1)

    # judge the runs' independence with every drive on the same scale
    scale = np.max(np.abs(drives), axis=-2, keepdims=True)
    if np.any(scale == 0) or np.any(np.linalg.cond(drives / scale) > 1e9):
        raise ValueError("amplifier port: the three runs are not independent")
    solved = np.linalg.solve(drives, currents[..., None])[..., 0]
    return solved[:, 0], solved[:, 1], solved[:, 2]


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


def admittance(f, y, f_low: float = F_YO_LOW, f_high: float = F_YO_HIGH) -> tuple[float, float]:
    """(conductance, capacitance) of an admittance y(f): Re(y) at f_low and Im(y) / omega at f_high."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    _finite("admittance", f, y)
    if f.shape != y.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("admittance: frequency and values differ in length, or the sweep does not rise")
    logf = np.log10(f)
    if not (logf[0] <= math.log10(f_low) and math.log10(f_high) <= logf[-1]):
        raise ValueError("admittance: the sweep does not cover the read points")
    conductance = float(np.interp(math.log10(f_low), logf, y.real))
    susceptance = float(np.interp(math.log10(f_high), logf, y.imag))
    return conductance, susceptance / (2.0 * math.pi * f_high)


def output_admittance(f, yo, f_low: float = F_YO_LOW, f_high: float = F_YO_HIGH) -> dict[str, float]:
    """Output resistance from Re(Yo) at f_low and capacitance from Im(Yo) at f_high."""
    conductance, capacitance = admittance(f, yo, f_low, f_high)
    if conductance <= 0 or capacitance <= 0:
        raise ValueError("output admittance: not a positive conductance and capacitance")
    return {"ro": 1.0 / conductance, "co": capacitance}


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


# ADMITTANCE AT GATE AND SUPPLY FEEDFORWARD

def gate_admittance(output, supply, feedforward_g: float, feedforward_self, wire: float) -> dict[str, float]:
    """ro, cvin, gvss and co of the model's GATE from the amplifier's and the feedforward's two-ports.

    output and supply are the amplifier's Yo and Ys, and feedforward_self the feedforward's
    admittance at GATE, each as (conductance, capacitance). feedforward_g is the feedforward's
    conductance from VIN; its capacitive current is the model's cff term. What reaches GATE from
    VIN is put between GATE and VIN, and the rest of each admittance between GATE and VSS.
    """
    values = [*output, *supply, feedforward_g, *feedforward_self, wire]
    _finite("GATE admittance", np.array(values, dtype=float))
    to_vin = supply[0] + feedforward_g
    co = output[1] + feedforward_self[1] - supply[1] + wire
    if not (to_vin > 0 and co > 0):
        raise ValueError("GATE admittance: no positive conductance to VIN or capacitance to VSS")
    return {"ro": 1.0 / to_vin, "cvin": float(supply[1]), "gvss": float(output[0] + feedforward_self[0] - to_vin),
            "co": float(co)}


def gate_loads(heavy: dict[str, float], light: dict[str, float], vsg_heavy: float, vsg_light: float,
               vdd: float) -> dict[str, float]:
    """The model's GATE conductances at heavy and light load, with the voltages where each holds.

    heavy and light are gate_admittance's figures at the two loads, and vsg_heavy and vsg_light
    the pass device's VSG there. Each conductance runs between its two values in the model, so
    GATE keeps a positive conductance for any pair of them.
    """
    values = [heavy["ro"], light["ro"], heavy["gvss"], light["gvss"], vsg_heavy, vsg_light, vdd]
    _finite("GATE conductances", np.array(values, dtype=float))
    if not (0 < vsg_light < vsg_heavy < vdd):
        raise ValueError("GATE conductances: VSG does not rise from light to heavy load within the supply")
    if not min(1.0 / heavy["ro"], 1.0 / light["ro"]) + min(heavy["gvss"], light["gvss"]) > 0:
        raise ValueError("GATE conductances: GATE's conductance can turn negative between the loads")
    return {"ro": float(heavy["ro"]), "rol": float(light["ro"]), "gvss": float(heavy["gvss"]),
            "gvssl": float(light["gvss"]), "vsgh": float(vsg_heavy), "vsgl": float(vsg_light),
            "vgh": float(vdd - vsg_heavy), "vgl": float(vdd - vsg_light)}


def fb_input(f, from_fb, from_vin, f0: float = F_YO_LOW) -> dict[str, float]:
    """Capacitances of the amplifier's FB input at f0: to VSS, and from VIN.

    from_fb and from_vin are the current out of the FB pin for 1 V on FB and for 1 V on VIN,
    so a capacitance from VIN gives from_vin = j omega cfbvin and takes as much from from_fb.
    """
    _, from_vin_c = admittance(f, from_vin, f0, f0)
    _, from_fb_c = admittance(f, from_fb, f0, f0)
    cin = -from_fb_c - from_vin_c
    if not cin > 0:
        raise ValueError("FB input: no positive capacitance at the input")
    return {"cfbvin": from_vin_c, "cin": cin}


def feedforward(f, y, band: tuple[float, float] = F_FF_BAND, f_low: float = F_YO_LOW) -> dict[str, float]:
    """cff and fff of y = g + j 2 pi f cff / (1 + j f / fff), the current into GATE for 1 V on VIN.

    g is Re(y) at f_low less the pole's share there. It is taken off before the fit, which runs
    on the complex logarithm of the rest within band, and the fit is run twice so that g loses
    the pole's share found by the first.
    """
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    read, _ = admittance(f, y, f_low, f_low)
    keep = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    f, y = f[keep], y[keep]
    if len(f) < 8:
        raise ValueError(f"feedforward: {len(f)} points from {band[0]:g} to {band[1]:g} Hz, a fit needs 8")

    def model(x, freq):
        cff, fff = np.exp(x)
        return 2j * np.pi * freq * cff / (1.0 + 1j * freq / fff)

    conductance, x = read, None
    for _ in range(2):
        if x is not None:
            conductance = read - float(model(x, f_low).real)
        current = y - conductance
        if np.any(current.imag <= 0):
            raise ValueError("feedforward: the current into GATE does not lead VIN as a capacitor's does")

        # start from the inverse, whose real part is 1 / (2 pi fff cff) and imaginary part -1 / (2 pi f cff)
        inverse = 1.0 / current
        cff0 = float(np.median(-1.0 / (2.0 * math.pi * f * inverse.imag)))
        lag = float(np.median(inverse.real))
        fff0 = 1.0 / (2.0 * math.pi * cff0 * lag) if lag > 0 else 10.0 * band[1]

        def residual(trial):
            error = np.log(model(trial, f) / current)
            return np.concatenate([error.real, error.imag])

        with np.errstate(all="ignore"):
            x, _ = _least_squares(residual, [math.log(cff0), math.log(fff0)])
            misfit = math.sqrt(float(np.mean(np.abs(model(x, f) / current - 1.0) ** 2)))
        if not misfit <= FIT_TOLERANCE:
            raise ValueError(f"feedforward: fit misses the data by {misfit:.0%} rms")
    cff, fff = (float(v) for v in np.exp(x))
    if fff > 1e3 * band[1]:
        raise ValueError("feedforward: no pole shows within the band")
    return {"cff": cff, "fff": fff, "g": conductance, "misfit": misfit}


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

def _pairs(name: str, model, reference) -> tuple[np.ndarray, np.ndarray]:
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    _finite(name, model, reference)
    if model.shape != reference.shape:
        raise ValueError(f"{name}: model and reference differ in length")
    return model, reference


def worst_difference(model, reference) -> float:
    """Largest |model - reference| over pairs in the same order, in the figures' own unit."""
    model, reference = _pairs("difference", model, reference)
    return float(np.max(np.abs(model - reference)))


def worst_error_pct(model, reference) -> float:
    """Largest |model - reference| / reference in %, over pairs in the same order."""
    model, reference = _pairs("error", model, reference)
    if np.any(reference <= 0):
        raise ValueError("error: a reference is not positive")
    return float(np.max(np.abs(model - reference) / reference) * 100.0)


