"""Tests of jialmeas: every figure on a signal whose answer is known.

The signals are built here; expected values come from closed forms or from
bisection on the continuous signal, never from the code under test.
"""

from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jialmeas import measure as m
from jialmeas import post

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------- helpers

def write_real(path: Path, scale, *vectors) -> Path:
    """A file as ngspice's wrdata writes real vectors: (scale, value) pairs."""
    columns = []
    for vector in vectors:
        columns += [np.asarray(scale, float), np.asarray(vector, float)]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")
    return path


def write_complex(path: Path, freq, *vectors) -> Path:
    """A file as ngspice's wrdata writes complex vectors: (f, re, im) triples."""
    columns = []
    for vector in vectors:
        vector = np.asarray(vector, complex)
        columns += [np.asarray(freq, float), vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")
    return path


def bisect(func, lo: float, hi: float, steps: int = 200) -> float:
    """Root of func between lo and hi, where func changes sign."""
    flo = func(lo)
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        fmid = func(mid)
        if (fmid > 0) == (flo > 0):
            lo, flo = mid, fmid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def run_post(bench: str, folder: Path | None, temp: str | None = "27") -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_TEMP", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, "-m", "jialmeas.post", bench],
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)


def parse(stdout: str) -> dict[str, float]:
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------- reading

def test_read_real_round_trip(tmp_path):
    t = np.array([0.0, 1e-6, 3e-6])
    path = write_real(tmp_path / "a.txt", t, [1.0, 2.0, 3.0], [-1e-6, -2e-6, 0.5])
    scale, (first, second) = m.read_real(path, 2)
    assert np.allclose(scale, t) and np.allclose(first, [1, 2, 3])
    assert np.allclose(second, [-1e-6, -2e-6, 0.5])


def test_read_complex_round_trip(tmp_path):
    f = np.array([1.0, 10.0, 100.0])
    a = np.array([1 + 2j, -3 - 4j, 5j])
    path = write_complex(tmp_path / "a.txt", f, a, 2 * a)
    freq, (first, second) = m.read_complex(path, 2)
    assert np.allclose(freq, f) and np.allclose(first, a) and np.allclose(second, 2 * a)


def test_read_ngspice_text(tmp_path):
    text = (" 1.00000000e+03  9.99960523e-01 -6.28293727e-03 \n"
            " 3.16227766e+03  9.99605372e-01 -1.98613356e-02 \n")
    (tmp_path / "a.txt").write_text(text)
    f, (v,) = m.read_complex(tmp_path / "a.txt", 1)
    assert f[1] == pytest.approx(3162.27766)
    assert v[0] == pytest.approx(0.999960523 - 0.00628293727j)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty"),
    ("\n  \n", "empty"),
    ("1 2\n2 3 4\n", "columns"),
    ("1 2\n2 abc\n", "not a number"),
    ("1 2\n2 nan\n", "not a number"),
    ("1 2\n2 1.0e+03x\n", "not a number"),
    ("1 2\n", "one row"),
    ("1 2\n1 3\n", "monotonic"),
    ("1 2\n2 3\n1.5 4\n", "monotonic"),
])
def test_read_real_rejects(tmp_path, text, message):
    path = tmp_path / "a.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        m.read_real(path, 1)


def test_read_wrong_column_count(tmp_path):
    f = np.array([1.0, 2.0, 3.0])
    path = write_complex(tmp_path / "a.txt", f, f, f)
    with pytest.raises(ValueError, match="columns"):
        m.read_complex(path, 1)
    with pytest.raises(ValueError, match="columns"):
        m.read_real(path, 1)
    with pytest.raises(ValueError, match="columns"):
        m.read_complex(path, 4)


def test_read_scales_must_agree(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("1 5 1 6\n2 5 2.5 6\n")
    with pytest.raises(ValueError, match="scale"):
        m.read_real(path, 2)


# ---------------------------------------------------------------- Tian probe

def solve_loop(f, inject_at_vout=True):
    """Probe readings of a known loop, from nodal analysis.

    Loop: e = -A(s) v(vfb), A(s) = A0 / ((1 + s/p1)(1 + s/p2)), drives vout
    through Ro; vout is also loaded by RL || CL; the probe sits between
    vout and vfbtop; the divider Rtop from vfbtop to vfb and Rbot || Cfb
    from vfb to ground.  Nodes: vout, vfbtop, vfb; unknown 4: the probe's
    branch current.

    inject_at_vout: Vprobe vout vfbtop, Iprobe 0 vout, readings v(vout)
    and i(vprobe).  Otherwise the probe turned around: Vprobe vfbtop vout,
    Iprobe 0 vfbtop, readings v(vfbtop) and i(vprobe).

    Returns (v1, i1, v2, i2, T) with T the known return ratio of A.
    """
    A0, p1, p2 = 2000.0, 2 * np.pi * 1e3, 2 * np.pi * 3e6
    Ro, RL, CL = 2e3, 5e3, 300e-12
    Rtop, Rbot, Cfb = 30e3, 20e3, 2e-12
    readings = {key: [] for key in ("v1", "i1", "v2", "i2")}
    known = []
    for s in 2j * np.pi * np.asarray(f, float):
        A = A0 / ((1 + s / p1) * (1 + s / p2))
        plus, minus = (0, 1) if inject_at_vout else (1, 0)
        for run, (e, j) in enumerate(((1.0, 0.0), (0.0, 1.0)), start=1):
            M = np.zeros((4, 4), complex)
            rhs = np.zeros(4, complex)
            # vout: (vout - e_A)/Ro + vout (1/RL + s CL), e_A = -A v(vfb)
            M[0, 0] += 1 / Ro + 1 / RL + s * CL
            M[0, 2] += A / Ro
            # vfbtop and vfb: divider
            M[1, 1] += 1 / Rtop
            M[1, 2] -= 1 / Rtop
            M[2, 2] += 1 / Rtop + 1 / Rbot + s * Cfb
            M[2, 1] -= 1 / Rtop
            # probe branch current leaves its plus node, enters its minus node
            M[plus, 3] += 1
            M[minus, 3] -= 1
            M[3, plus], M[3, minus] = 1, -1
            rhs[3] = e
            rhs[plus] += j
            x = np.linalg.solve(M, rhs)
            readings[f"v{run}"].append(x[plus])
            readings[f"i{run}"].append(x[3])
        Zl = Rtop + 1 / (1 / Rbot + s * Cfb)
        beta = (1 / (1 / Rbot + s * Cfb)) / Zl
        Zp = 1 / (1 / RL + s * CL + 1 / Zl)
        known.append(A * beta * Zp / (Ro + Zp))
    return (*(np.array(readings[key]) for key in ("v1", "i1", "v2", "i2")),
            np.array(known))


@pytest.mark.parametrize("inject_at_vout", [True, False])
def test_tian_equals_known_return_ratio(inject_at_vout):
    """1 Hz to 100 MHz, where |T| falls to 4e-8; far below that rounding shows."""
    f = np.logspace(0, 8, 81)
    v1, i1, v2, i2, known = solve_loop(f, inject_at_vout)
    T = m.tian_loop_gain(v1, i1, v2, i2)
    assert np.max(np.abs(T / known - 1)) < 1e-6
    # sign convention: large and positive, phase near 0 at low frequency
    assert T[0].real > 100 and abs(np.angle(T[0], deg=True)) < 1


def test_tian_is_not_the_voltage_ratio():
    """The plain voltage ratio of run 1 misses the loading; Tian does not."""
    f = np.logspace(3, 8, 51)
    v1, i1, v2, i2, known = solve_loop(f)
    naive = -v1 / (v1 - 1)            # -v(vout)/v(vfbtop) of run 1
    assert np.max(np.abs(naive / known - 1)) > 0.1


# Loop simulated with ngspice-45 (ac dec 100 1 10G, probe as in the
# tian_loop_gain docstring):
#   G1 n1 0 vfb 0 1m;  R1 n1 0 10k;  C1 n1 0 20p
#   G2 0 vout n1 0 1m; Ro vout 0 10k; CL vout 0 1n
#   Rtop vfbtop vfb 10k; Rbot vfb 0 10k; Cfb vfb 0 1p
NGSPICE_ROWS = [
    # f, run-1 v(vout), run-1 i(vprobe), run-2 v(vout), run-2 i(vprobe)
    (1.00000000e+02, 9.80582524e-01 - 1.22062233e-04j, -9.70873764e-07 - 6.10616173e-09j,
     1.94174760e+02 + 5.86327607e-04j, 9.70873802e-03 + 5.98172804e-08j),
    (5.62341325e+05, 6.71810367e-01 - 9.19755602e-01j, -1.56024131e-05 - 4.62919358e-05j,
     2.62729427e+02 - 8.54490528e+01j, 1.32160257e-02 - 4.04178296e-03j),
    (6.30957344e+05, 4.96605503e-01 - 1.01676476e+00j, -2.41722853e-05 - 5.13569262e-05j,
     2.59510209e+02 - 1.20432055e+02j, 1.30999207e-02 - 5.76686681e-03j),
    (1.00000000e+07, -5.67564739e-03 + 4.72633144e-04j, -5.48075399e-05 - 1.43523041e-05j,
     1.79518262e-02 - 1.60057965e+01j, 2.29811724e-04 - 8.71923333e-04j),
]
NGSPICE_MARGINS = (52.9132, 32.52319, 625055.5)   # pm_deg, gm_db, ugf_hz printed


def gs_loop(f):
    """Return ratio of the ngspice loop above, by hand."""
    s = 2j * np.pi * np.asarray(f, float)
    Zb = 1 / (1 / 10e3 + s * 1e-12)
    Zl = 10e3 + Zb
    Zp = 1 / (1 / 10e3 + s * 1e-9 + 1 / Zl)
    Z1 = 1 / (1 / 10e3 + s * 20e-12)
    return 1e-3 * Z1 * 1e-3 * Zp * Zb / Zl


def test_tian_on_ngspice_rows():
    f, v1, i1, v2, i2 = (np.array(column) for column in zip(*NGSPICE_ROWS))
    T = m.tian_loop_gain(v1, i1, v2, i2)
    assert np.max(np.abs(T / gs_loop(f) - 1)) < 1e-6


def test_ngspice_margins_match_hand():
    f = np.logspace(0, 10, 100001)
    pm, gm, ugf = m.margins(f, gs_loop(f))
    assert pm == pytest.approx(52.9129, abs=1e-3)
    assert abs(NGSPICE_MARGINS[0] - pm) < 0.5
    assert gm == pytest.approx(NGSPICE_MARGINS[1], abs=0.01)
    assert ugf == pytest.approx(NGSPICE_MARGINS[2], rel=1e-4)


# ---------------------------------------------------------------- margins

def two_pole(f, A0=1000.0, f1=1e3, f2=1e6):
    s = 1j * np.asarray(f, float)
    return A0 / ((1 + s / f1) * (1 + s / f2))


def test_margins_two_pole_analytic():
    A0, f1, f2 = 1000.0, 1e3, 1e6
    # |T| = 1: (1 + x/f1^2)(1 + x/f2^2) = A0^2 with x = f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - A0 ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm_known = 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))
    f = np.logspace(0, 9, 1801)
    pm, gm, ugf = m.margins(f, two_pole(f, A0, f1, f2))
    assert ugf == pytest.approx(fu, rel=1e-4)
    assert pm == pytest.approx(pm_known, abs=0.01)
    assert 40 < pm_known < 60
    assert gm is None                # two poles never reach -180 deg


def test_margins_three_poles_gain_margin():
    A0, fp = 4.0, 1e5
    f = np.logspace(2, 8, 1201)
    T = A0 / (1 + 1j * f / fp) ** 3
    pm, gm, ugf = m.margins(f, T)
    fu = fp * math.sqrt(A0 ** (2 / 3) - 1)
    assert ugf == pytest.approx(fu, rel=1e-4)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(fu / fp)), abs=0.01)
    # -180 deg at f = fp tan(60 deg), where |T| = A0 / 8
    assert gm == pytest.approx(20 * math.log10(8 / A0), abs=1e-3)


def test_margins_positive_feedback_is_negative():
    f = np.logspace(0, 9, 1801)
    pm, _, _ = m.margins(f, -two_pole(f))
    assert pm < 0


def conditional(f, rotate_deg=0.0):
    """|T| >> 1 with phase near -180 deg at low frequency, then one crossing."""
    s = 1j * np.asarray(f, float)
    T = 1e3 * (1 + s / 1e4) ** 2 / ((s / 1e3) ** 2 * (1 + s / 1e6)
                                    * (1 + s / 1e7) * (1 + s / 1e8))
    return T * np.exp(-1j * math.radians(rotate_deg))


@pytest.mark.parametrize("rotate_deg", [0.0, 1.0])
def test_margins_conditionally_stable(rotate_deg):
    """Phase starts at -179.99 deg (or -181 deg, which np.angle calls +179)."""
    def lgain(lf):
        return math.log10(abs(conditional(10 ** lf, rotate_deg)))

    def phase(lf):
        f = 10 ** lf
        return (-180 - rotate_deg + 2 * math.degrees(math.atan(f / 1e4))
                - sum(math.degrees(math.atan(f / p)) for p in (1e6, 1e7, 1e8)))

    lu = bisect(lgain, 6.0, 8.0)
    l180 = bisect(lambda lf: phase(lf) + 180, lu, 10.0)
    f = np.logspace(0, 10, 4001)
    pm, gm, ugf = m.margins(f, conditional(f, rotate_deg))
    assert ugf == pytest.approx(10 ** lu, rel=1e-4)
    assert pm == pytest.approx(180 + phase(lu), abs=0.01)
    assert gm == pytest.approx(-20 * lgain(l180), abs=1e-3)
    assert 20 < pm < 60 and gm > 0


def banded(first_pm, second_pm):
    """|T| < 1 at low frequency, above 1 between 1 kHz and 100 kHz.

    20 log|T| = 20 (1 - (log f - 4)^2); phase linear in log f, with the
    given margins at the rising (1 kHz) and falling (100 kHz) crossings.
    """
    lf = np.linspace(1.0123, 7.0, 6001)
    db = 20 * (1 - (lf - 4) ** 2)
    phase = -180 + first_pm + (second_pm - first_pm) * (lf - 3) / 2
    return 10 ** lf, 10 ** (db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_pm, second_pm", [(90, 50), (50, 90)])
def test_margins_two_crossings_worst(first_pm, second_pm):
    pm, gm, ugf = m.margins(*banded(first_pm, second_pm))
    assert ugf == pytest.approx(1e5, rel=1e-4)
    assert pm == pytest.approx(50, abs=1e-3)


def bumped(bump_45, bump_55):
    """|T| falls 20 dB/dec through 1 at 10 kHz; phase -180 + 50 cos(pi (log f - 4)).

    The phase passes -180 deg at log f = 2.5 and 3.5 (below the ugf, |T| > 1,
    must not count) and at 4.5, 5.5, 6.5, 7.5.  Narrow bumps lift |T| at
    4.5 and 5.5 by the given dB.
    """
    lf = np.linspace(2.0123, 8.0, 6001)
    db = (-20 * (lf - 4) + bump_45 * np.exp(-0.5 * ((lf - 4.5) / 0.1) ** 2)
          + bump_55 * np.exp(-0.5 * ((lf - 5.5) / 0.1) ** 2))
    phase = -180 + 50 * np.cos(np.pi * (lf - 4))
    return 10 ** lf, 10 ** (db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("bump_45, bump_55", [(0, 25), (5, 20)])
def test_margins_gain_margin_worst(bump_45, bump_55):
    """Margins 10 dB then 5 dB, or 5 dB then 10 dB: 5 dB either way."""
    pm, gm, ugf = m.margins(*bumped(bump_45, bump_55))
    assert ugf == pytest.approx(1e4, rel=1e-4)
    assert pm == pytest.approx(50, abs=1e-3)
    assert gm == pytest.approx(5, abs=1e-3)


def dipped(first_deg, second_deg):
    """|T| falls 20 dB/dec through 1 at 100 kHz; two phase dips below it.

    Phase -90 deg, less Gaussian dips in log f at 100 Hz and 3 kHz whose
    depths bring it to -180 - first_deg and -180 - second_deg.
    """
    lf = np.linspace(0.0123, 8.0, 8001)
    db = -20 * (lf - 5)
    phase = (-90 - (90 + first_deg) * np.exp(-0.5 * ((lf - 2) / 0.2) ** 2)
             - (90 + second_deg) * np.exp(-0.5 * ((lf - 3.477) / 0.2) ** 2))
    return 10 ** lf, 10 ** (db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_deg, second_deg, least", [
    (10.0, -3.0, -10.0),     # below -180 deg at 100 Hz: conditionally stable
    (-3.0, 10.0, -10.0),
    (-3.0, -7.0, 3.0),       # stays 3 deg above at its closest
    (-7.0, -3.0, 3.0),
])
def test_low_phase_margin(first_deg, second_deg, least):
    f, T = dipped(first_deg, second_deg)
    assert m.margins(f, T)[2] == pytest.approx(1e5, rel=1e-4)
    assert m.margins(f, T)[0] == pytest.approx(90, abs=1e-3)
    assert m.low_phase_margin(f, T) == pytest.approx(least, abs=0.01)


def test_low_phase_margin_ignores_phase_above_the_ugf():
    """A dip to -200 deg above the ugf, where |T| < 1, is the gain margin's."""
    lf = np.linspace(0.0123, 8.0, 8001)
    phase = -90 - 110 * np.exp(-0.5 * ((lf - 6) / 0.2) ** 2)
    T = 10 ** (-(lf - 5)) * np.exp(1j * np.radians(phase))
    assert m.low_phase_margin(10 ** lf, T) == pytest.approx(90, abs=0.01)


def test_low_phase_margin_none():
    f = np.logspace(0, 6, 601)
    assert m.low_phase_margin(f, 0.5 / (1 + 1j * f / 1e3)) is None


def test_margins_none():
    f = np.logspace(0, 6, 601)
    assert m.margins(f, 0.5 / (1 + 1j * f / 1e3)) == (None, None, None)
    # above 1 all along, or back above 1 at the top of the sweep after a
    # falling crossing at 100 Hz: the last crossing is not in the sweep
    assert m.margins(f, 1e6 / (1 + 1j * f / 1e3)) == (None, None, None)
    rising = 10 / (1 + 1j * f / 10) * (1 + 1j * f / 1e4) ** 2
    assert abs(rising[0]) > 1 and abs(rising[300]) < 1 and abs(rising[-1]) > 1
    assert m.margins(f, rising) == (None, None, None)
    assert m.margins(*banded(90, 50))[0] is not None


# ---------------------------------------------------------------- regulation

@pytest.mark.parametrize("reverse", [False, True])
def test_load_regulation(reverse):
    iload = np.array([50e-6, 1e-3, 3e-3, 5e-3])
    vout = np.array([2.500, 2.503, 2.499, 2.400])
    if reverse:
        iload, vout = iload[::-1], vout[::-1]
    assert m.load_regulation_pct(iload, vout) == pytest.approx(0.103 / 2.5 * 100, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_line_regulation(reverse):
    vin = np.array([3.0, 3.1, 3.2, 3.3])
    vout = np.array([2.40, 2.45, 2.52, 2.50])
    if reverse:
        vin, vout = vin[::-1], vout[::-1]
    assert m.line_regulation_pct_per_v(vin, vout) == pytest.approx(
        0.12 / 2.50 / 0.3 * 100, rel=1e-9)


def dropout_curve(vin):
    """2.5 V at 3.3 V, 1 mV/V slope, falling 2 V/V below 2.8 V.

    99% of 2.5 V is 2.475 V, reached at VIN = 2.8 - 0.0245/2 = 2.78775 V:
    dropout 312.75 mV.
    """
    vin = np.asarray(vin, float)
    flat = 2.5 + 1e-3 * (vin - 3.3)
    return np.where(vin >= 2.8, flat, 2.4995 - 2 * (2.8 - vin))


@pytest.mark.parametrize("reverse", [False, True])
def test_dropout_piecewise(reverse):
    sweep = np.linspace(3.3, 2.6, 71)
    if reverse:
        sweep = sweep[::-1]
    vout = dropout_curve(sweep)
    assert m.dropout_mv(sweep, vout, sweep) == pytest.approx(312.75, abs=1e-6)
    # VIN - VOUT uses the node voltage v(vin), here 50 mV below the source
    assert m.dropout_mv(sweep, vout, sweep - 0.05) == pytest.approx(262.75, abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_dropout_first_crossing(reverse):
    sweep = np.array([3.3, 3.2, 3.1, 3.0, 2.9])
    vout = np.array([2.5, 2.5, 2.45, 2.5, 2.3])
    if reverse:
        sweep, vout = sweep[::-1], vout[::-1]
    # first from 3.3 V down: halfway from 3.2 to 3.1 V
    assert m.dropout_mv(sweep, vout, sweep) == pytest.approx(675.0, abs=1e-6)


def test_dropout_none():
    sweep = np.linspace(3.3, 2.6, 71)
    assert m.dropout_mv(sweep, np.full(71, 2.5), sweep) is None
    low = np.linspace(3.2, 2.6, 61)
    assert m.dropout_mv(low, dropout_curve(low), low) is None


# ---------------------------------------------------------------- PSRR

def test_psrr_power_law_exact():
    f = np.logspace(0.137, 6.137, 61)          # no point at 1 kHz or 100 kHz
    vout = 1e-3 * (f / 1e3) * np.exp(0.7j)
    assert m.psrr_db(f, vout, 1e3) == pytest.approx(60.0, abs=1e-9)
    assert m.psrr_db(f, vout, 1e5) == pytest.approx(20.0, abs=1e-9)
    assert m.psrr_db(f, vout, 1e6) == pytest.approx(0.0, abs=1e-9)


def test_psrr_first_order():
    f = np.logspace(0.05, 7.05, 701)
    vout = 1e-3 * (1 + 1j * f / 1e4)
    assert m.psrr_db(f, vout, 1e3) == pytest.approx(60 - 10 * math.log10(1.01), abs=1e-3)
    assert m.psrr_db(f, vout, 1e5) == pytest.approx(60 - 10 * math.log10(101), abs=1e-3)


def test_psrr_outside_sweep():
    f = np.logspace(1, math.log10(5e4), 50)
    vout = np.full(50, 1e-3 + 0j)
    assert m.psrr_db(f, vout, 1e3) == pytest.approx(60.0)
    assert m.psrr_db(f, vout, 1e5) is None


# ---------------------------------------------------------------- error amplifier

def test_erramp_pole_zero():
    gm, fz, fp, F = 50e-6, 2e3, 20.0, 1e5
    f = np.logspace(0.03, 7.03, 1401)
    G = gm * (1j * f + fz) / (1j * f + fp)
    g_ref = gm * math.sqrt((F ** 2 + fz ** 2) / (F ** 2 + fp ** 2))
    k = 2 * g_ref ** 2 / gm ** 2
    f_known = math.sqrt((fz ** 2 - k * fp ** 2) / (k - 1))
    gm_us, zero = m.erramp_figures(f, G)
    assert gm_us == pytest.approx(g_ref * 1e6, rel=1e-6)
    assert zero == pytest.approx(f_known, rel=1e-4)
    assert zero == pytest.approx(fz, rel=0.01)


def test_erramp_highest_crossing():
    lf = np.linspace(1.0, 6.0, 5001)
    G = 40e-6 * (1 + 3 * np.exp(-0.5 * ((lf - 3.5) / 0.2) ** 2))
    u = math.sqrt(2 * math.log(3 / (math.sqrt(2) - 1)))
    gm_us, zero = m.erramp_figures(10 ** lf, G)
    assert gm_us == pytest.approx(40.0, rel=1e-9)
    assert zero == pytest.approx(10 ** (3.5 + 0.2 * u), rel=1e-4)


def test_erramp_none():
    f = np.logspace(1, 6, 51)
    gm_us, zero = m.erramp_figures(f, np.full(51, 40e-6))
    assert gm_us == pytest.approx(40.0) and zero is None
    assert m.erramp_figures(f[:30], np.full(30, 40e-6)) == (None, None)


# ---------------------------------------------------------------- noise

K_BOLTZMANN = 1.380649e-23


def test_noise_white_known_integral():
    f = np.logspace(0, 7, 141)
    density = np.full_like(f, 100e-9)
    figures = m.noise_figures(f, density)
    assert figures["vn_1k_nv"] == pytest.approx(100.0, rel=1e-9)
    assert figures["vn_10k_nv"] == pytest.approx(100.0, rel=1e-9)
    assert figures["vn_rms_uv"] == pytest.approx(100e-3 * math.sqrt(1e5 - 10), rel=1e-9)


def test_noise_flicker_known_integral():
    f = np.logspace(0.13, 6.13, 121)              # no sample on the band edges or the spots
    power_at_1hz = (2e-6) ** 2
    density = np.sqrt(power_at_1hz / f)
    figures = m.noise_figures(f, density)
    assert figures["vn_1k_nv"] == pytest.approx(2e3 / math.sqrt(1e3), rel=1e-9)
    assert figures["vn_10k_nv"] == pytest.approx(2e3 / math.sqrt(1e4), rel=1e-9)
    known = math.sqrt(power_at_1hz * math.log(1e5 / 10)) * 1e6
    assert figures["vn_rms_uv"] == pytest.approx(known, rel=1e-9)


def test_noise_white_and_flicker():
    f = np.logspace(0, 7, 141)
    white, corner = 150e-9, 2e3
    density = white * np.sqrt(1 + corner / f)
    known = white * math.sqrt((1e5 - 10) + corner * math.log(1e4)) * 1e6
    figures = m.noise_figures(f, density)
    assert figures["vn_rms_uv"] == pytest.approx(known, rel=1e-3)
    assert figures["vn_1k_nv"] == pytest.approx(150 * math.sqrt(3), rel=1e-3)


def test_noise_factor_of_two_fails():
    f = np.logspace(0, 7, 141)
    density = 150e-9 * np.sqrt(1 + 2e3 / f)
    known = 150e-9 * math.sqrt((1e5 - 10) + 2e3 * math.log(1e4)) * 1e6
    for scale in (2.0, math.sqrt(2.0), 0.5):
        figures = m.noise_figures(f, scale * density)
        assert figures["vn_rms_uv"] != pytest.approx(known, rel=0.05)
        assert figures["vn_10k_nv"] != pytest.approx(150 * math.sqrt(1.2), rel=0.05)
    # the density integrated as if it were a power density is far off too
    assert m.band_rms(f, np.sqrt(density), 10, 1e5) != pytest.approx(known * 1e-6, rel=0.5)


def test_noise_band_outside_sweep():
    f = np.logspace(2, 7, 101)
    figures = m.noise_figures(f, np.full_like(f, 100e-9))
    assert figures["vn_rms_uv"] is None and figures["vn_1k_nv"] == pytest.approx(100.0)
    f = np.logspace(0, 4.5, 91)
    figures = m.noise_figures(f, np.full_like(f, 100e-9))
    assert figures["vn_rms_uv"] is None and figures["vn_10k_nv"] == pytest.approx(100.0)


def test_noise_rejects_non_positive_density():
    f = np.logspace(0, 7, 8)
    with pytest.raises(ValueError, match="not positive"):
        m.noise_figures(f, np.array([1e-7] * 7 + [-1e-9]))


def test_rhigh_thermal_ratio():
    resistance, temp = 2356.0, 85.0
    thermal = 4 * K_BOLTZMANN * (temp + 273.15) * resistance
    f = np.logspace(4, 6, 11)
    onoise = np.full_like(f, math.sqrt(thermal))
    inoise = onoise / resistance
    assert m.rhigh_thermal_ratio(f, onoise, inoise, temp) == pytest.approx(1.0, rel=1e-9)
    assert m.rhigh_thermal_ratio(f, onoise, inoise, 27.0) == pytest.approx(
        358.15 / 300.15, rel=1e-9)
    assert m.rhigh_thermal_ratio(f, onoise / 2, inoise / 2, temp) == pytest.approx(0.25)
    assert m.rhigh_thermal_ratio(f[:3], onoise[:3], inoise[:3], temp) is None


def test_rhigh_makes_thermal_noise_in_ngspice(tmp_path):
    """One kit rhigh unit in ngspice's .noise against 4kTR, at tt and 27 C."""
    import shutil
    assert shutil.which("ngspice"), "ngspice is missing"
    kit = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / "models" / "cornerRES.lib").is_file(), "the IHP kit is missing under PDK_ROOT"
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    assert osdi, "the kit's OSDI models are missing"
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    deck = (ROOT / "tests" / "cases" / "rhigh_noise.sp").read_text()
    deck = deck.replace("KIT_MODELS", str(kit / "models"))
    (tmp_path / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    f, (onoise, inoise) = m.read_real(tmp_path / "rhigh.txt", 2)
    resistance = onoise[-1] / inoise[-1]
    assert 2000 < resistance < 2700          # 24 um over 14 um of 1360 Ohm/sq, plus the heads
    assert m.rhigh_thermal_ratio(f, onoise, inoise, 27.0) == pytest.approx(1.0, abs=0.02)


# ---------------------------------------------------------------- transient

def test_iq_time_integral():
    """Piecewise-linear current, dense steps where it is low.

    Window 0.5..1 ms: 0.5-0.6 ms averages 32.5 uA, 0.6-0.8 ms 10 uA,
    0.8-0.9 and 0.9-1.0 ms 20 uA: 9.25 uA ms / 0.5 ms = 18.5 uA.
    """
    knots_t = [0, 0.4e-3, 0.6e-3, 0.8e-3, 0.9e-3, 1e-3]
    knots_i = [-100e-6, -100e-6, -10e-6, -10e-6, -30e-6, -10e-6]
    t = np.concatenate(([0, 0.2e-3, 0.4e-3, 0.47e-3],
                        np.linspace(0.6e-3, 0.8e-3, 2001), [0.9e-3, 1e-3]))
    i = np.interp(t, knots_t, knots_i)
    assert m.mean_supply_current_ua(t, i) == pytest.approx(18.5, rel=1e-9)
    assert m.mean_supply_current_ua(t, -i) == pytest.approx(-18.5, rel=1e-9)
    window = t >= 0.5e-3
    assert abs(-np.mean(i[window]) * 1e6 - 18.5) > 5     # a sample mean is wrong


def ringing(t):
    return m.VOUT_NOM + 0.3 * np.exp(-t / 5e-6) * np.cos(2 * np.pi * 1e6 * t)


def test_settle_ringing():
    """The last excursion follows the 24th half-period peak (12 us).

    The envelope 0.3 exp(-t/5us) falls below 24.96 mV at 12.43 us, so the
    output leaves the band for the last time between 12 and 12.25 us.
    """
    half = m.BAND * m.VOUT_NOM
    known = bisect(lambda x: abs(ringing(x) - m.VOUT_NOM) - half, 12.0e-6, 12.25e-6)
    rng = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5e-9, 1.5e-9, 40000))))
    assert m.settle_time(t, ringing(t)) == pytest.approx(known, abs=1e-10)
    assert 12.0e-6 < known < 12.25e-6


def test_settle_exponential_from_below():
    t = np.linspace(0, 50e-6, 50001)
    v = m.VOUT_NOM * (1 - np.exp(-t / 5e-6))
    assert m.settle_time(t, v) == pytest.approx(5e-6 * math.log(100), abs=1e-10)


def test_settle_rides_high_gives_none():
    """At VIN = 3.0 V an output that settles at 2.6 V never enters the band."""
    t = np.linspace(0, 100e-6, 1001)
    v = 2.6 * (1 - np.exp(-t / 5e-6))
    assert m.settle_time(t, v) is None
    # the band is entered on the way up but left again: still none
    assert m.settle_time(t, np.minimum(v, 2.6)) is None


def test_settle_inside_all_along():
    t = np.linspace(0, 10e-6, 11)
    assert m.settle_time(t, np.full(11, 2.5)) == 0.0


def recovery_wave(t):
    return np.where(t < 20e-6, m.VOUT_NOM,
                    m.VOUT_NOM + 0.104 * np.exp(-(t - 20e-6) / 5e-6))


def test_recovery():
    t = np.linspace(0, 80e-6, 80001)
    known = 5.0 * math.log(0.104 / (m.BAND * m.VOUT_NOM))      # us
    assert m.recovery_us(t, recovery_wave(t)) == pytest.approx(known, abs=1e-6)
    assert m.recovery_us(t, recovery_wave(t) + 0.2) is None


def test_recovery_peak_after_step_only():
    t = np.linspace(0, 80e-6, 8001)
    wave = recovery_wave(t) + np.where(t < 10e-6, 0.5, 0.0)
    assert m.peak_after_mv(t, wave) == pytest.approx(104.0, abs=1e-9)
    assert m.peak_after_mv(t, wave - 0.2) == pytest.approx(-96.0, abs=1e-9)
    assert m.peak_after_mv(t[t < 15e-6], wave[t < 15e-6]) is None


def bump(t, start, height, tau=2e-6):
    """A pulse that starts at `start` and peaks at `height` tau later."""
    x = np.clip(t - start, 0, None) / tau
    return height * x * np.exp(1 - x)


def load_step_wave(t):
    """2.5 V, a 240 mV dip after the load rises at 10 us with a 30 mV bump after it, and a
    280 mV rise after the load falls at 50 us with a 50 mV dip after it."""
    up, down = m.T_STEP_UP, m.T_STEP_DOWN
    return (2.5 + bump(t, up, -0.24) + bump(t, up + 12e-6, 0.03)
            + bump(t, down, 0.28) + bump(t, down + 12e-6, -0.05))


def load_current(t):
    return np.interp(t, [0, m.T_STEP_UP, m.T_STEP_UP + 1e-6, m.T_STEP_DOWN,
                         m.T_STEP_DOWN + 1e-6, 1.0], [50e-6, 50e-6, 5e-3, 5e-3, 50e-6, 50e-6])


def supply_step_wave(t, after_up, after_down):
    return 2.5 + bump(t, m.T_STEP_UP, after_up) + bump(t, m.T_STEP_DOWN, after_down)


def test_load_step_figures():
    t = np.linspace(0, 90e-6, 18001)
    figures = m.load_step_figures(t, load_step_wave(t), load_current(t))
    assert figures["undershoot_mv"] == pytest.approx(240.0, abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(280.0, abs=0.05)
    assert figures["iload_low_ua"] == pytest.approx(50.0)
    assert figures["iload_high_ma"] == pytest.approx(5.0)


def test_load_step_needs_both_edges():
    t = np.linspace(0, 45e-6, 4501)
    with pytest.raises(ValueError, match="does not span"):
        m.load_step_figures(t, load_step_wave(t), load_current(t))


@pytest.mark.parametrize("after_up, after_down, up, down", [
    (0.21, -0.25, 210.0, 250.0),
    (-0.25, 0.21, 250.0, 210.0),
    (0.04, 0.0, 40.0, 0.0),
])
def test_supply_step_figures(after_up, after_down, up, down):
    t = np.linspace(0, 90e-6, 18001)
    figures = m.supply_step_figures(t, supply_step_wave(t, after_up, after_down))
    assert figures["up_mv"] == pytest.approx(up, abs=0.05)
    assert figures["down_mv"] == pytest.approx(down, abs=0.05)
    assert figures["deviation_mv"] == pytest.approx(max(up, down), abs=0.05)


def test_excursions_against_the_value_at_the_edge():
    t = np.linspace(0, 10.0, 1001)
    v = np.where(t < 4.0, 1.0, 1.0 + 0.003 * np.sin(t - 4.0))
    fall, rise = m.excursions_mv(t, v + np.where(t < 2.0, 5.0, 0.0), 3.0, 10.0)
    assert fall == pytest.approx(3.0, abs=1e-3) and rise == pytest.approx(3.0, abs=1e-3)
    with pytest.raises(ValueError):
        m.excursions_mv(t, v, 0.0, 10.0)


def startup_wave(t):
    """0 to 2.6 V in 10 us, back to 2.5 V at 20 us, then flat.

    Enters 2.496 V + 1% (2.52096 V) at 10 + 7.904 us; overshoot 104 mV.
    """
    return np.interp(t, [0, 10e-6, 20e-6, 1.0], [0, 2.6, 2.5, 2.5])


@pytest.mark.parametrize("ramp_lower", [True, False])
def test_startup_figures(ramp_lower):
    t = np.linspace(0, 120e-6, 1201)
    ramp = 5e-6 * t / 120e-6                 # 2.5 uA at 60 us
    flat = np.full_like(t, 3e-6)
    ibias, ibias_zero = (ramp, flat) if ramp_lower else (flat, ramp)
    got = m.startup_figures(t, startup_wave(t), ibias, t, ibias_zero)
    assert got["vout_v"] == pytest.approx(2.5, abs=1e-12)
    assert got["settle_us"] == pytest.approx(17.904, abs=1e-9)
    assert got["overshoot_mv"] == pytest.approx(104.0, abs=1e-9)
    assert got["ibias_ua"] == pytest.approx(2.5, abs=1e-9)


def test_startup_short_runs_and_low_output():
    t = np.linspace(0, 90e-6, 901)
    t_zero = np.linspace(0, 50e-6, 501)
    v = np.interp(t, [0, 10e-6, 1.0], [0, 2.4, 2.4])
    got = m.startup_figures(t, v, np.full_like(t, 2e-6), t_zero, np.full_like(t_zero, 3e-6))
    assert got["vout_v"] is None
    assert got["ibias_ua"] is None
    assert got["settle_us"] is None
    assert got["overshoot_mv"] == pytest.approx(-96.0, abs=1e-9)
    got = m.startup_figures(t, v, np.full_like(t, 2e-6), t, np.full_like(t, 3e-6))
    assert got["ibias_ua"] == pytest.approx(2.0)


# ---------------------------------------------------------------- power-down

T_FALL = 52.1e-6    # PD leaves 90% of its high level: falls from 2 us + 50 us, 1 us edge


def pd_wave(t):
    """PD rising 2 to 3 us, falling 52 to 53 us, 3.3 V high."""
    return np.interp(t, [0, 2e-6, 3e-6, 52e-6, 53e-6, 1], [0, 0, 3.3, 3.3, 0, 0])


def wakeup_wave(t):
    """2.496 V, a 20 mV bump while PD is high, 0 V until 62.1 us, then 2.6 V falling back
    to 2.496 V with 5 us: the 5% band is entered at 62.1 us, 10 us after PD falls."""
    v = np.full_like(t, m.VOUT_NOM)
    v[(t > 3e-6) & (t < 4e-6)] += 0.020
    v[(t >= 4e-6) & (t < 62.1e-6)] = 0.0
    late = t >= 62.1e-6
    v[late] = m.VOUT_NOM + 0.104 * np.exp(-(t[late] - 62.1e-6) / 5e-6)
    return v


def test_pd_edges_both_orders():
    t = np.linspace(0, 100e-6, 1001)
    rise, fall = m.pd_edges(t, pd_wave(t))
    assert rise == pytest.approx(2.1e-6, abs=1e-9)
    assert fall == pytest.approx(T_FALL, abs=1e-9)
    low_high = np.interp(t, [0, 10e-6, 11e-6, 1], [3.3, 3.3, 0, 0])
    assert m.pd_edges(t, low_high) == (None, pytest.approx(10.1e-6, abs=1e-9))
    assert m.pd_edges(t, np.zeros_like(t)) == (None, None)


def test_wakeup_figures_known_wave():
    t = np.linspace(0, 160e-6, 16001)
    got = m.wakeup_figures(t, wakeup_wave(t), pd_wave(t))
    assert got["coarse_us"] == pytest.approx(10.0, abs=0.02)
    assert got["wakeup_us"] == pytest.approx(10.0 + 5.0 * math.log(0.104 / 0.02496), abs=0.02)
    assert got["overshoot_mv"] == pytest.approx(104.0, abs=0.1)
    assert got["assert_peak_mv"] == pytest.approx(20.0, abs=0.1)


def test_wakeup_counts_from_the_falling_edge_not_the_run():
    t = np.linspace(0, 160e-6, 16001)
    later = np.interp(t, [0, 2e-6, 3e-6, 62e-6, 63e-6, 1], [0, 0, 3.3, 3.3, 0, 0])
    got = m.wakeup_figures(t, wakeup_wave(t), later)
    assert got["wakeup_us"] == pytest.approx(10.0 + 5.0 * math.log(0.104 / 0.02496) - 10.0, abs=0.02)


def test_wakeup_output_that_never_settles_gives_none():
    t = np.linspace(0, 160e-6, 1601)
    got = m.wakeup_figures(t, np.full_like(t, 3.0), pd_wave(t))
    assert got["wakeup_us"] is None and got["coarse_us"] is None


def test_wakeup_without_falling_pd_fails():
    t = np.linspace(0, 160e-6, 1601)
    with pytest.raises(ValueError):
        m.wakeup_figures(t, wakeup_wave(t), np.zeros_like(t))


def test_powerdown_figures_second_half_only():
    t = np.linspace(0, 200e-6, 201)
    current = np.where(t < 90e-6, -50e-6, -40e-9)
    got = m.powerdown_figures(t, current, np.where(t < 90e-6, 2.5, -3e-3))
    assert got["ipd_na"] == pytest.approx(40.0, rel=1e-6)
    assert got["vout_mv"] == pytest.approx(3.0)


# ---------------------------------------------------------------- command line

def test_format_number():
    assert post.format_number(61.23) == "61.23"
    assert post.format_number(2.4961234) == "2.496123"
    assert post.format_number(1e-9) == "0.000000001"
    assert post.format_number(-96.0) == "-96"
    assert post.report({"a": 1.5, "b": None, "c": float("nan")}) == "a = 1.5\n"


def write_bench(folder: Path, bench: str) -> dict[str, float]:
    """Files of one bench and the figures they must give."""
    if bench == "loop":
        f = np.logspace(0, 9, 901)
        v1, i1, v2, i2, known = solve_loop(f)
        write_complex(folder / "tian.txt", f, v1, i1, v2, i2)
        figures = dict(zip(("pm_deg", "gm_db", "ugf_hz"), m.margins(f, known)))
        below = f < figures["ugf_hz"]
        figures["pm_low_deg"] = 180 + np.min(np.angle(known[below], deg=True))
        assert None not in figures.values()
        return figures
    if bench == "load":
        write_real(folder / "load.txt", [50e-6, 1e-3, 3e-3, 5e-3],
                   [2.500, 2.503, 2.499, 2.400])
        return {"reg_pct": 4.12}
    if bench == "line":
        write_real(folder / "line.txt", [3.3, 3.2, 3.1, 3.0], [2.50, 2.52, 2.45, 2.40])
        return {"reg_pct_per_v": 16.0}
    if bench == "dropout":
        sweep = np.linspace(3.3, 2.6, 71)
        write_real(folder / "dropout.txt", sweep, dropout_curve(sweep), sweep)
        return {"vdo_mv": 312.75}
    if bench == "psrr":
        f = np.logspace(0.137, 6.137, 61)
        write_complex(folder / "psrr.txt", f, 1e-3 * (f / 1e3) + 0j)
        return {"psrr_1k_db": 60.0, "psrr_100k_db": 20.0, "psrr_1m_db": 0.0}
    if bench == "iq":
        t = np.array([0, 0.5e-3, 0.6e-3, 1e-3])
        write_real(folder / "iq.txt", t, [-1e-3, -10e-6, -10e-6, -30e-6])
        return {"iq_ua": 18.0}
    if bench == "startup":
        t = np.linspace(0, 120e-6, 1201)
        write_real(folder / "startup.txt", t, startup_wave(t), np.full_like(t, 4e-6))
        write_real(folder / "zero.txt", t, np.full_like(t, 3e-6))
        return {"vout_v": 2.5, "settle_us": 17.904, "overshoot_mv": 104.0,
                "ibias_ua": 3.0}
    if bench == "erramp":
        f = np.logspace(0, 7, 701)
        write_complex(folder / "gm.txt", f, 50e-6 * (1 + 2e3 / (1j * f)))
        g_ref = 50e-6 * math.sqrt(1 + (2e3 / 1e5) ** 2)
        k = 2 * g_ref ** 2 / 50e-6 ** 2
        return {"gm_fu_us": g_ref * 1e6, "fz_hz": 2e3 / math.sqrt(k - 1)}
    if bench == "recovery":
        t = np.linspace(0, 80e-6, 8001)
        write_real(folder / "recovery.txt", t, recovery_wave(t))
        return {"recover_us": 5.0 * math.log(0.104 / (m.BAND * m.VOUT_NOM)), "peak_mv": 104.0}
    if bench == "loadstep":
        t = np.linspace(0, 90e-6, 9001)
        write_real(folder / "loadstep.txt", t, load_step_wave(t), load_current(t))
        return {"undershoot_mv": 240.0, "overshoot_mv": 280.0,
                "iload_low_ua": 50.0, "iload_high_ma": 5.0}
    if bench == "vinstep":
        t = np.linspace(0, 90e-6, 9001)
        write_real(folder / "vinstep.txt", t, supply_step_wave(t, 0.21, -0.25), 3.0 + 0 * t)
        return {"up_mv": 210.0, "down_mv": 250.0, "deviation_mv": 250.0}
    if bench == "wakeup":
        t = np.linspace(0, 160e-6, 16001)
        write_real(folder / "wakeup.txt", t, wakeup_wave(t), pd_wave(t))
        return {"wakeup_us": 5.0 * math.log(0.104 / (m.BAND * m.VOUT_NOM)) + 10.0,
                "coarse_us": 10.0, "overshoot_mv": 104.0, "assert_peak_mv": 20.0}
    if bench == "pd":
        t = np.linspace(0, 200e-6, 201)
        current = np.where(t < 90e-6, -50e-6, -40e-9)
        write_real(folder / "pd.txt", t, current, np.where(t < 90e-6, 2.5, 3e-3))
        return {"ipd_na": 40.0, "vout_mv": 3.0}
    if bench == "noise":
        f = np.logspace(0, 7, 141)
        write_real(folder / "noise.txt", f, np.full_like(f, 200e-9))
        f_rhigh = np.logspace(4, 6, 11)
        onoise = np.full_like(f_rhigh, math.sqrt(4 * K_BOLTZMANN * 300.15 * 2356.0))
        write_real(folder / "rhigh.txt", f_rhigh, onoise, onoise / 2356.0)
        return {"vn_1k_nv": 200.0, "vn_10k_nv": 200.0,
                "vn_rms_uv": 0.2 * math.sqrt(1e5 - 10), "rhigh_noise_ratio": 1.0}
    raise AssertionError(bench)


@pytest.mark.parametrize("bench", list(post.BENCHES))
def test_post_prints_figures(tmp_path, bench):
    expected = write_bench(tmp_path, bench)
    done = run_post(bench, tmp_path)
    assert done.returncode == 0, done.stderr
    got = parse(done.stdout)
    assert list(got) == list(expected)
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, rel=2e-4, abs=1e-6), name


def test_post_missing_file(tmp_path):
    done = run_post("loop", tmp_path)
    assert done.returncode != 0 and "tian.txt" in done.stderr and done.stdout == ""


def test_post_startup_needs_both_files(tmp_path):
    write_bench(tmp_path, "startup")
    (tmp_path / "zero.txt").unlink()
    done = run_post("startup", tmp_path)
    assert done.returncode != 0 and "zero.txt" in done.stderr and done.stdout == ""


def test_post_garbled_line(tmp_path):
    write_bench(tmp_path, "load")
    path = tmp_path / "load.txt"
    path.write_text(path.read_text() + " 6.0e-03  2.4#0e+00\n")
    done = run_post("load", tmp_path)
    assert done.returncode != 0 and "not a number" in done.stderr and done.stdout == ""


def test_post_wrong_column_count(tmp_path):
    t = np.linspace(0, 1e-3, 11)
    write_real(tmp_path / "iq.txt", t, -1e-6 * np.ones(11), t)     # two vectors
    done = run_post("iq", tmp_path)
    assert done.returncode != 0 and "columns" in done.stderr and done.stdout == ""


def test_post_prints_nothing_for_missing_figures(tmp_path):
    sweep = np.linspace(3.3, 2.6, 71)
    write_real(tmp_path / "dropout.txt", sweep, np.full(71, 2.5), sweep)
    f = np.logspace(1, math.log10(5e4), 50)
    write_complex(tmp_path / "psrr.txt", f, np.full(50, 1e-3 + 0j))
    done = run_post("dropout", tmp_path)
    assert done.returncode == 0 and done.stdout == ""
    done = run_post("psrr", tmp_path)
    assert done.returncode == 0 and parse(done.stdout) == pytest.approx({"psrr_1k_db": 60.0})


def test_post_noise_needs_both_files_and_temperature(tmp_path):
    write_bench(tmp_path, "noise")
    done = run_post("noise", tmp_path, temp=None)
    assert done.returncode != 0 and "SIGNOFF_TEMP" in done.stderr and done.stdout == ""
    done = run_post("noise", tmp_path, temp="warm")
    assert done.returncode != 0 and done.stdout == ""
    (tmp_path / "rhigh.txt").unlink()
    done = run_post("noise", tmp_path)
    assert done.returncode != 0 and "rhigh.txt" in done.stderr and done.stdout == ""


def test_post_noise_garbled_or_missing_spectrum(tmp_path):
    write_bench(tmp_path, "noise")
    path = tmp_path / "noise.txt"
    path.write_text(path.read_text().replace("2.00000000e-07", "2.0000000#e-07", 1))
    done = run_post("noise", tmp_path)
    assert done.returncode != 0 and "not a number" in done.stderr and done.stdout == ""
    path.unlink()
    done = run_post("noise", tmp_path)
    assert done.returncode != 0 and "noise.txt" in done.stderr and done.stdout == ""


def test_post_wrong_use(tmp_path):
    assert run_post("nokit", tmp_path).returncode == 2
    assert run_post("loop", None).returncode == 2
