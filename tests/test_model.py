import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jialmeas import fit
from jialmeas import measure as m
from jialmeas import model
from jialmeas import sweeps

ROOT = Path(__file__).resolve().parents[1]
UT = fit.thermal_voltage(27.0)


# COMPOUND AMPLIFIER

def compound(f, g=46e-6, ratio=6e4, fz=14e3):
    return g * (1 + ratio / (1 + 1j * f * (1 + ratio) / fz))


@pytest.mark.parametrize("g, ratio, fz", [(46e-6, 6e4, 14e3), (23e-6, 3e3, 28e3), (60e-6, 1e5, 9e3)])
def test_compound_gm_recovers_known_amplifier(g, ratio, fz):
    f = np.logspace(-2, 7, 181)
    found = fit.compound_gm(f, compound(f, g, ratio, fz))
    assert found["gm"] == pytest.approx(g, rel=1e-6)
    assert found["fz"] == pytest.approx(fz, rel=1e-6)
    assert found["ratio"] == pytest.approx(ratio, rel=1e-4)


def test_compound_gm_with_an_ota_pole_above_the_fit():
    f = np.logspace(-2, 7, 181)
    found = fit.compound_gm(f, compound(f) / (1 + 1j * f / 3e6))
    assert found["gm"] == pytest.approx(46e-6, rel=0.01)
    assert found["fz"] == pytest.approx(14e3, rel=0.01)


def test_compound_gm_sweep_from_10_hz_still_finds_the_zero():
    f = np.logspace(1, 7, 121)
    found = fit.compound_gm(f, compound(f))
    assert found["fz"] == pytest.approx(14e3, rel=1e-4)
    assert found["gm"] == pytest.approx(46e-6, rel=1e-4)


@pytest.mark.parametrize("damage", ["inverted", "nan", "short", "flat", "length"])
def test_compound_gm_rejects_bad_input(damage):
    f = np.logspace(-2, 7, 181)
    gm = compound(f)
    if damage == "inverted":
        gm = -gm
    elif damage == "nan":
        gm[40] = np.nan
    elif damage == "short":
        f, gm = f[-60:], gm[-60:]
    elif damage == "flat":
        gm = np.full_like(gm, 46e-6)
    elif damage == "length":
        gm = gm[:-1]
    with pytest.raises(ValueError):
        fit.compound_gm(f, gm)


def port_runs(f):
    gm = compound(f)
    yo = 1 / 4e6 + 2j * np.pi * f * 0.2e-12
    ys = 3e-7 + 2j * np.pi * f * 0.25e-12
    drives = [(0.9 + 0.1j, 0.3 - 0.2j, 2e-4), (-0.05j, 2.0 + 0.5j, -1e-4j), (1e-4, 1.007, 1.0)]
    runs = []
    for v, g, supply in drives:
        v, g, supply = (np.full(f.shape, x, dtype=complex) for x in (v, g, supply))
        runs.append((gm * v - yo * g + ys * supply, v, g, supply))
    return runs, gm, yo, ys


def test_amplifier_port_separates_gm_output_and_supply_admittance():
    f = np.logspace(1, 6, 11)
    runs, gm, yo, ys = port_runs(f)
    found = fit.amplifier_port(runs)
    for value, expected in zip(found, (gm, yo, ys)):
        assert np.allclose(value, expected, rtol=1e-9)
    found = fit.amplifier_port([runs[1], runs[2], runs[0]])
    assert np.allclose(found[2], ys, rtol=1e-9)


@pytest.mark.parametrize("damage", ["repeated", "nan", "two runs", "length", "no supply"])
def test_amplifier_port_rejects_dependent_or_garbled_runs(damage):
    f = np.logspace(1, 6, 11)
    runs, *_ = port_runs(f)
    if damage == "repeated":
        runs[2] = runs[0]
    elif damage == "nan":
        runs[1][0][3] = np.nan
    elif damage == "two runs":
        runs = runs[:2]
    elif damage == "length":
        runs[0] = tuple(x[:-1] for x in runs[0])
    elif damage == "no supply":
        runs = [(i, v, g, np.zeros_like(s)) for i, v, g, s in runs]
    with pytest.raises(ValueError):
        fit.amplifier_port(runs)


def test_admittance_keeps_its_sign():
    f = np.logspace(1, 7, 61)
    assert fit.admittance(f, -2e-8 + 2j * np.pi * f * 0.5e-12) == pytest.approx((-2e-8, 0.5e-12), rel=1e-6)
    assert fit.admittance(f, 3e-7 - 2j * np.pi * f * 0.2e-12) == pytest.approx((3e-7, -0.2e-12), rel=1e-6)
    with pytest.raises(ValueError):
        fit.admittance(f[30:], 3e-7 + 0j * f[30:])
    with pytest.raises(ValueError):
        fit.admittance(f, np.where(f > 1e5, np.nan, 1.0))
    with pytest.raises(ValueError):
        fit.admittance(f[::-1], 3e-7 + 0j * f)


def test_output_admittance_reads_resistance_and_capacitance():
    f = np.logspace(1, 7, 61)
    found = fit.output_admittance(f, 1 / 4e6 + 2j * np.pi * f * 0.2e-12)
    assert found["ro"] == pytest.approx(4e6, rel=1e-6)
    assert found["co"] == pytest.approx(0.2e-12, rel=1e-6)
    with pytest.raises(ValueError):
        fit.output_admittance(f, -1 / 4e6 + 2j * np.pi * f * 0.2e-12)
    with pytest.raises(ValueError):
        fit.output_admittance(f[:20], 1 / 4e6 + 2j * np.pi * f[:20] * 0.2e-12)


# SUPPLY FEEDFORWARD

def feedforward_current(f, cff=30.3e-12, fff=1.5e6, g=2.2e-8):
    return g + 2j * np.pi * f * cff / (1 + 1j * f / fff)


@pytest.mark.parametrize("cff, fff, g", [(30.3e-12, 1.5e6, 2.2e-8), (15e-12, 3e6, 0.0), (60e-12, 0.7e6, 5e-8)])
def test_feedforward_recovers_known_capacitance_and_pole(cff, fff, g):
    f = np.logspace(2, 7, 101)
    found = fit.feedforward(f, feedforward_current(f, cff, fff, g))
    assert found["cff"] == pytest.approx(cff, rel=1e-4)
    assert found["fff"] == pytest.approx(fff, rel=1e-3)
    assert found["g"] == pytest.approx(g, rel=1e-3, abs=1e-12)


def test_feedforward_sees_a_doubled_capacitance():
    f = np.logspace(2, 7, 101)
    found = fit.feedforward(f, 2 * feedforward_current(f))
    assert found["cff"] == pytest.approx(60.6e-12, rel=1e-3)
    assert found["fff"] == pytest.approx(1.5e6, rel=1e-3)


@pytest.mark.parametrize("damage", ["inverted", "nan", "length", "short", "resistor", "no pole", "two poles"])
def test_feedforward_rejects_garbled_input(damage):
    f = np.logspace(2, 7, 101)
    y = feedforward_current(f)
    if damage == "inverted":
        y = -y
    elif damage == "nan":
        y[50] = np.nan
    elif damage == "length":
        y = y[:-1]
    elif damage == "short":
        f, y = f[:22], y[:22]
    elif damage == "resistor":
        y = np.full_like(y, 1e-6)
    elif damage == "no pole":
        y = 2j * np.pi * f * 30e-12
    elif damage == "two poles":
        y = feedforward_current(f) / (1 + 1j * f / 40e3) ** 2
    with pytest.raises(ValueError):
        fit.feedforward(f, y)


HEAVY = {"ro": 3.07e6, "gvss": -1.35e-8}
LIGHT = {"ro": 2.51e6, "gvss": -5.5e-9}


@pytest.mark.parametrize("heavy, light", [(HEAVY, LIGHT), (LIGHT, HEAVY)])
def test_gate_loads_keep_each_load_apart(heavy, light):
    found = fit.gate_loads(heavy, light, 0.893, 0.544, 3.3)
    assert (found["ro"], found["rol"]) == (heavy["ro"], light["ro"])
    assert (found["gvss"], found["gvssl"]) == (heavy["gvss"], light["gvss"])
    assert (found["vsgh"], found["vsgl"]) == (0.893, 0.544)
    assert found["vgh"] == pytest.approx(2.407) and found["vgl"] == pytest.approx(2.756)


@pytest.mark.parametrize("light, vsg_light", [({"ro": 2.51e6, "gvss": -5e-7}, 0.544), (LIGHT, 0.95),
                                              ({"ro": np.nan, "gvss": -5.5e-9}, 0.544), (LIGHT, -0.1)])
def test_gate_loads_reject_a_negative_gate_or_garbled_loads(light, vsg_light):
    with pytest.raises(ValueError):
        fit.gate_loads(HEAVY, light, 0.893, vsg_light, 3.3)


@pytest.mark.parametrize("cfbvin, cin", [(9.6e-15, 374e-15), (19.2e-15, 374e-15), (-2e-15, 100e-15)])
def test_fb_input_capacitances(cfbvin, cin):
    f = np.logspace(1, 7, 61)
    omega = 2j * np.pi * f
    found = fit.fb_input(f, 5e-10 - omega * (cfbvin + cin), -1e-12 + omega * cfbvin)
    assert found["cfbvin"] == pytest.approx(cfbvin, rel=1e-6)
    assert found["cin"] == pytest.approx(cin, rel=1e-6)


def test_fb_input_rejects_garbled_runs():
    f = np.logspace(1, 7, 61)
    omega = 2j * np.pi * f
    with pytest.raises(ValueError):
        fit.fb_input(f, omega * 384e-15, omega * 9.6e-15)
    with pytest.raises(ValueError):
        fit.fb_input(f, np.where(f > 500, np.nan, -omega * 384e-15), omega * 9.6e-15)
    with pytest.raises(ValueError):
        fit.fb_input(f[40:], -omega[40:] * 384e-15, omega[40:] * 9.6e-15)


def test_gate_admittance_splits_between_vin_and_vss():
    found = fit.gate_admittance((2.57e-7, 0.02e-12), (3.0e-7, 0.24e-12), 2.2e-8, (4.8e-8, 0.53e-12), 0.3e-12)
    assert found["ro"] == pytest.approx(1 / 3.22e-7, rel=1e-9)
    assert found["gvss"] == pytest.approx(2.57e-7 + 4.8e-8 - 3.22e-7, rel=1e-9)
    assert found["cvin"] == pytest.approx(0.24e-12, rel=1e-9)
    assert found["co"] == pytest.approx(0.61e-12, rel=1e-9)
    with pytest.raises(ValueError):
        fit.gate_admittance((2.57e-7, 0.02e-12), (-3.0e-7, 0.24e-12), 2.2e-8, (4.8e-8, 0.53e-12), 0.3e-12)
    with pytest.raises(ValueError):
        fit.gate_admittance((2.57e-7, 0.02e-12), (3.0e-7, 2.4e-12), 2.2e-8, (4.8e-8, 0.53e-12), 0.3e-12)
    with pytest.raises(ValueError):
        fit.gate_admittance((2.57e-7, np.nan), (3.0e-7, 0.24e-12), 2.2e-8, (4.8e-8, 0.53e-12), 0.3e-12)


def bounded(step, itail, iinj, gm=46e-6):
    return iinj * np.sign(step) + itail * math.tanh(gm * step / itail)


@pytest.mark.parametrize("itail, iinj", [(10e-6, 2e-6), (6e-6, 1.2e-6), (19e-6, 3.7e-6)])
def test_amplifier_bounds_known_currents(itail, iinj):
    small = (bounded(0.01, itail, iinj), bounded(-0.01, itail, iinj))
    large = (bounded(0.6, itail, iinj), bounded(-0.6, itail, iinj))
    found = fit.amplifier_bounds(small, large, 0.01, 0.6, 46e-6)
    assert found["itail"] == pytest.approx(itail, rel=1e-4)
    assert found["iinj"] == pytest.approx(iinj, rel=1e-4)


def test_amplifier_bounds_reject_inverted_or_garbled_currents():
    small, large = (2.4e-6, -2.4e-6), (12e-6, -12e-6)
    assert fit.amplifier_bounds(small, large, 0.01, 0.6, 46e-6)["itail"] > 0
    with pytest.raises(ValueError):
        fit.amplifier_bounds((-2.4e-6, 2.4e-6), (-12e-6, 12e-6), 0.01, 0.6, 46e-6)
    with pytest.raises(ValueError):
        fit.amplifier_bounds(large, small, 0.01, 0.6, 46e-6)
    with pytest.raises(ValueError):
        fit.amplifier_bounds(small, (float("nan"), -12e-6), 0.01, 0.6, 46e-6)
    with pytest.raises(ValueError):
        fit.amplifier_bounds(small, large, 0.6, 0.01, 46e-6)


# PASS DEVICE

def small_signal(vsg, vsd, kp, vth, n, lam):
    return fit._pass_small_signal(np.asarray(vsg, float), np.asarray(vsd, float), (kp, vth, n, lam), UT)


def test_pass_law_is_a_square_law_in_strong_inversion():
    current = fit.pass_current(1.6, 2.0, 0.05, 0.6, 1.3, 0.1, UT)
    assert current == pytest.approx(0.05 * 1.0 ** 2 * 1.2, rel=1e-6)
    assert fit.pass_current(1.6, 0.0, 0.05, 0.6, 1.3, 0.1, UT) == 0
    assert fit.pass_current(1.6, -0.2, 0.05, 0.6, 1.3, 0.1, UT) < 0


@pytest.mark.parametrize("kp, vth, n, lam", [(0.08, 0.65, 1.35, 0.08), (0.025, 0.46, 1.6, 0.05)])
def test_pass_fit_recovers_its_own_law(kp, vth, n, lam):
    sweep = np.linspace(0, 3.3, 3301)
    vsg = fit.gate_vsg(sweep, fit.pass_current(sweep, 0.8, kp, vth, n, lam, UT), (50e-6, 500e-6, 5e-3))
    current, gm, gds = small_signal(vsg, [0.8] * 3, kp, vth, n, lam)
    found = fit.fit_pass_device(vsg, [0.8] * 3, current, gm, gds, 27.0)
    assert found["kp"] == pytest.approx(kp, rel=1e-3)
    assert found["vth"] == pytest.approx(vth, abs=1e-3)
    assert found["n"] == pytest.approx(n, rel=1e-3)
    assert found["lambda"] == pytest.approx(lam, rel=1e-3)


def test_pass_fit_of_a_square_law():
    k, vt, lam = 0.05, 0.7, 0.1
    vsg, vsd = np.array([1.0, 1.2, 1.5]), np.full(3, 0.8)
    current = k * (vsg - vt) ** 2 * (1 + lam * vsd)
    found = fit.fit_pass_device(vsg, vsd, current, 2 * k * (vsg - vt) * (1 + lam * vsd),
                                k * (vsg - vt) ** 2 * lam, 27.0)
    assert found["kp"] == pytest.approx(k, rel=0.02)
    assert found["vth"] == pytest.approx(vt, abs=0.01)
    assert found["lambda"] == pytest.approx(lam, rel=0.02)


def test_pass_fit_sees_a_doubled_current():
    vsg, vsd = np.array([1.0, 1.2, 1.5]), np.full(3, 0.8)
    current, gm, gds = small_signal(vsg, vsd, 0.05, 0.7, 1.3, 0.1)
    found = fit.fit_pass_device(vsg, vsd, 2 * current, 2 * gm, 2 * gds, 27.0)
    assert found["kp"] == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("damage", ["negative", "nan", "length", "falling"])
def test_pass_fit_rejects_bad_input(damage):
    vsg, vsd = np.array([1.0, 1.2, 1.5]), np.full(3, 0.8)
    current, gm, gds = small_signal(vsg, vsd, 0.05, 0.7, 1.3, 0.1)
    if damage == "negative":
        current[1] = -current[1]
    elif damage == "nan":
        gm[0] = np.nan
    elif damage == "length":
        gds = gds[:2]
    elif damage == "falling":
        vsg = vsg[::-1]
    with pytest.raises(ValueError):
        fit.fit_pass_device(vsg, vsd, current, gm, gds, 27.0)


def test_gate_vsg_of_a_square_law():
    sweep = np.linspace(0, 3.3, 3301)
    current = 0.05 * np.maximum(sweep - 0.7, 0) ** 2
    found = fit.gate_vsg(sweep, current, (5e-4, 5e-3))
    assert found == pytest.approx([0.7 + math.sqrt(0.01), 0.7 + math.sqrt(0.1)], abs=1e-3)
    with pytest.raises(ValueError):
        fit.gate_vsg(sweep, current, (1.0,))
    with pytest.raises(ValueError):
        fit.gate_vsg(sweep, current[::-1], (5e-3,))


# PASSIVES

def test_capacitance_from_a_source_current():
    f = np.array([1e4, 1e5])
    current = -2j * np.pi * f * 29e-12
    assert fit.capacitance(f, current, 1e5) == pytest.approx(29e-12, rel=1e-9)
    with pytest.raises(ValueError):
        fit.capacitance(f, -current, 1e5)
    with pytest.raises(ValueError):
        fit.capacitance(f, current, 3e5)


def test_divider_resistances():
    current = 2.496 / 125e3
    found = fit.divider(2.496, -current, 2.496 * 60e3 / 125e3)
    assert found["rtop"] == pytest.approx(65e3) and found["rbot"] == pytest.approx(60e3)
    with pytest.raises(ValueError):
        fit.divider(2.496, current, 3.0)
    with pytest.raises(ValueError):
        fit.divider(2.496, 0.0, 1.2)


# MODEL AGAINST TRANSISTORS

@pytest.mark.parametrize("model_hz", [[110e3, 120e3], [120e3, 110e3]])
def test_worst_error_in_both_orders(model_hz):
    assert fit.worst_error_pct(model_hz, [100e3, 100e3]) == pytest.approx(20.0)
    assert fit.worst_error_pct(model_hz, [110e3, 100e3][::1 if model_hz[0] == 110e3 else -1]) == pytest.approx(20.0)
    assert fit.worst_error_pct([90e3, 100e3], [100e3, 100e3]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        fit.worst_error_pct(model_hz, [0.0, 100e3])
    with pytest.raises(ValueError):
        fit.worst_error_pct(model_hz, [100e3])


@pytest.mark.parametrize("model_db", [[88.0, 24.0], [24.0, 88.0]])
def test_worst_difference_in_both_orders(model_db):
    reference = [87.0, 27.0] if model_db[0] == 88.0 else [27.0, 87.0]
    assert fit.worst_difference(model_db, reference) == pytest.approx(3.0)
    assert fit.worst_difference(reference, model_db) == pytest.approx(3.0)
    assert fit.worst_difference([3.0, 88.0], [25.0, 87.0]) == pytest.approx(22.0)
    with pytest.raises(ValueError):
        fit.worst_difference(model_db, [87.0])
    with pytest.raises(ValueError):
        fit.worst_difference(model_db, [np.nan, 27.0])
    with pytest.raises(ValueError):
        fit.worst_difference([], [])


def step_wave(dip, peak):
    t = np.linspace(0, 100e-6, 10001)
    v = 2.496 - dip * np.maximum(0, 1 - np.abs(t - 12e-6) / 2e-6) + peak * np.maximum(0, 1 - np.abs(t - 52e-6) / 2e-6)
    return t, v


@pytest.mark.parametrize("dip, peak", [(0.3, 0.2), (0.15, 0.4)])
def test_undershoot_and_overshoot_of_a_known_step(dip, peak):
    t, v = step_wave(dip, peak)
    assert m.excursions_mv(t, v, 10e-6, t[-1])[0] == pytest.approx(dip * 1e3, rel=1e-6)
    assert m.excursions_mv(t, v, 50e-6, t[-1])[1] == pytest.approx(peak * 1e3, rel=1e-6)
    with pytest.raises(ValueError):
        m.excursions_mv(t, v, 200e-6, 300e-6)
    with pytest.raises(ValueError):
        m.excursions_mv(t[:1], v[:1], 0.0, 0.0)
    with pytest.raises(ValueError):
        m.excursions_mv(t, np.where(t > 20e-6, np.nan, v), 10e-6, t[-1])


PARAMS = {"gm": 46e-6, "fz": 14e3, "cc": 29e-12, "itail": 10e-6, "iinj": 2e-6, "cff": 30e-12, "fff": 1.5e6}


@pytest.mark.parametrize("undershoot, psrr", [({"0": 280.0, "100p": 310.0}, ((86.0, 24.0), (88.5, 27.0))),
                                              ({"0": 310.0, "100p": 280.0}, ((91.0, 26.0), (88.0, 27.0)))])
def test_report_takes_the_worst_in_both_orders(undershoot, psrr):
    cases = [("50u", "0"), ("5m", "0")]
    for order in (cases, cases[::-1]):
        modelled = {case: (hz, 70.0) for case, hz in zip(order, (120e3, 95e3))}
        transistor = {case: (100e3, 70.0) for case in order}
        lines = dict(line.split(" = ") for line in model.report_lines(modelled, transistor, undershoot, PARAMS, *psrr)
                     if not line.startswith(("ugf_hz", "ugf_trans")))
        assert float(lines["ugf_err_pct"]) == pytest.approx(20.0)
        assert float(lines["undershoot_mv"]) == pytest.approx(310.0)
        assert float(lines["psrr_err_db"]) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        model.report_lines({cases[0]: (1e5, 70.0)}, {cases[1]: (1e5, 70.0)}, undershoot, PARAMS, *psrr)
    with pytest.raises(ValueError):
        model.report_lines({cases[0]: (1e5, 70.0)}, {cases[0]: (1e5, 70.0)}, {}, PARAMS, *psrr)
    with pytest.raises(ValueError):
        model.report_lines({cases[0]: (1e5, 70.0)}, {cases[0]: (1e5, 70.0)}, undershoot, PARAMS, (86.0,), psrr[1])


def write_psrr(path, f, vout):
    path.write_text("".join(f"{x:.9e} {v.real:.9e} {v.imag:.9e}\n" for x, v in zip(f, vout)))


def test_psrr_pair_reads_both_frequencies(tmp_path):
    f = np.logspace(1, 7, 121)
    vout = 10 ** (-(90 - 30 * np.log10(f / 1e3)) / 20) + 0j
    write_psrr(tmp_path / "psrr.txt", f, vout)
    assert model.psrr_pair(tmp_path / "psrr.txt") == pytest.approx((90.0, 30.0), abs=1e-6)
    write_psrr(tmp_path / "short.txt", f[:60], vout[:60])
    with pytest.raises(ValueError):
        model.psrr_pair(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("1e3 nan 0\n1e5 0.1 0\n")
    with pytest.raises(ValueError):
        model.psrr_pair(tmp_path / "garbled.txt")
    with pytest.raises(ValueError):
        model.psrr_pair(tmp_path / "missing.txt")


# NETLIST AND RUNS

NETLIST = """* cells
.subckt jial_pass VIN VOUT GATE PD NB VSS
*.PININFO VIN:B
XMND VOUT PD VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMP VOUT GATE VIN VIN sg13_hv_pmos w=1920u
+ l=0.5u ng=192
XCC1 GATE VOUT cap_cmim w=70u l=70u m=1
XCC2 VOUT GATE cap_cmim w=70u l=70u m=1
XMPD PF PF VIN VIN sg13_hv_pmos w=8u l=8u ng=1 m=1
XMNG PF NB VSS VSS sg13_hv_nmos w=8u l=4u ng=1 m=1
XMSRC GATE PF VIN VIN sg13_hv_pmos w=56u l=8u ng=7 m=1
XMC GATE VC S VSS sg13_hv_nmos w=140u l=0.6u ng=14 m=1
XCX1 S VIN cap_cmim w=70u l=70u m=1
XCXT S VIN cap_cmim w=28u l=28u m=1
.ends
.subckt jial_core VIN VSS FB VREF GATE PD NB
.ends
"""


def test_instances_are_wired_by_port_name():
    cells = model.read_subckts(NETLIST)
    assert model.instance("xcore", cells, "jial_core") == "xcore vin 0 fb vref gate 0 nb jial_core"
    assert model.instance("xpass", cells, "jial_pass", VOUT="dp") == "xpass vin dp gate 0 nb 0 jial_pass"
    with pytest.raises(model.SimulationError):
        model.instance("x", cells, "jial_cout")
    cells["jial_odd"] = ("jial_odd", ["VIN", "TRIM"], [])
    with pytest.raises(model.SimulationError):
        model.instance("x", cells, "jial_odd")


def split_names(netlist):
    split = model.read_subckts(model.split_pass(model.read_subckts(netlist)))
    return {name: [line.split()[0] for line in split[name][2]] for name in split}, split


def test_split_pass_picks_cc_by_its_nets():
    names, split = split_names(NETLIST)
    assert all(split[name][1] == ["VIN", "VOUT", "GATE", "PD", "NB", "VSS"] for name in split)
    assert names["jial_pass_device"] == ["XMND", "XMP"]
    assert "ng=192" in split["jial_pass_device"][2][1]
    assert names["jial_pass_cc"] == ["XCC1", "XCC2"]
    assert names["jial_pass_ff"] == ["XMPD", "XMNG", "XMSRC", "XMC", "XCX1", "XCXT"]

    # another capacitor model between the same nets is still Cc, and CX is not
    names, _ = split_names(NETLIST.replace("XCC2 VOUT GATE cap_cmim", "XCC2 VOUT GATE cap_rfcmim"))
    assert names["jial_pass_cc"] == ["XCC1", "XCC2"]
    names, _ = split_names(NETLIST.replace("XCX1 S VIN", "XCX1 S GATE"))
    assert "XCX1" in names["jial_pass_ff"]


def without(netlist, *names):
    return "\n".join(line for line in netlist.splitlines() if line.split()[:1] not in [[name] for name in names])


@pytest.mark.parametrize("netlist", [without(NETLIST, "XCC1", "XCC2"), without(NETLIST, "XMND", "XMP", "+"),
                                     without(NETLIST, "XMPD", "XMNG", "XMSRC", "XMC", "XCX1", "XCXT"),
                                     NETLIST.replace("jial_pass VIN VOUT", "jial_pass VIN OUT")])
def test_split_pass_needs_all_three_parts(netlist):
    with pytest.raises(model.SimulationError):
        model.split_pass(model.read_subckts(netlist))


@pytest.mark.parametrize("text, code", [("Error: unknown subckt\n", 0), ("done\n", 1),
                                        ("doAnalyses: TRAN:  Timestep too small\n", 0),
                                        ("Warning from checkvalid: vector x is not available\n", 0)])
def test_failed_runs_are_caught(text, code):
    with pytest.raises(model.SimulationError):
        model._check_log("deck", text, code)
    model._check_log("deck", "Note: Simulation executed from .control section\n", 0)


def test_echoed_values():
    assert model.echoed("a = 1.5\nb = 2\n", "a") == 1.5
    for text in ("b = 2\n", "a = 1\na = 2\n", "a = nan\n", "a = abc\n"):
        with pytest.raises(model.SimulationError):
            model.echoed(text, "a")


# COMPILED MODEL

def run_model(tmp_path, deck):
    assert shutil.which("ngspice"), "ngspice is missing"
    assert model.OSDI.is_file(), "run make model first"
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    model._check_log("run", done.stdout + done.stderr, done.returncode)
    return done.stdout


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n.param vdd=3.3\n.param vref=1.2\n")
    return str(path)


TYPICAL = {"gm": 46e-6, "itail": 10e-6, "ratio": 6e4, "fz": 14e3, "iinj": 2e-6, "iq": 30e-6,
           "ro": 3.07e6, "rol": 2.51e6, "gvss": -1.35e-8, "gvssl": -5.5e-9, "vsgh": 0.893, "vsgl": 0.544,
           "vgh": 2.407, "vgl": 2.756, "cvin": 0.25e-12, "co": 0.64e-12,
           "kp": 0.049, "vth": 0.58, "n": 1.33, "lambda": 0.066, "cgs": 2.6e-12, "cgd": 0.32e-12,
           "cc": 29.4e-12, "cout": 300e-12, "rtop": 63.6e3, "rbot": 58.9e3, "cfb": 0.41e-12, "cfbvin": 9.6e-15,
           "cff": 30.3e-12, "fff": 1.6e6}


def test_compiled_model_crossover_follows_gm_over_cc(tmp_path, header):
    for params, iload in ((TYPICAL, "5m"), (TYPICAL | {"cc": 14.5e-12}, "5m"), (TYPICAL | {"gm": 92e-6}, "50u")):
        run_model(tmp_path, model.model_loop_deck(header, params, iload, "0", "tian.txt"))
        ugf, pm = model.loop_ugf(tmp_path / "tian.txt")
        beta = params["rbot"] / (params["rtop"] + params["rbot"])
        expected = beta * params["gm"] / (2 * math.pi * (params["cc"] + params["cgd"]))
        assert ugf == pytest.approx(expected, rel=0.1)
        assert pm > 30


def test_compiled_model_regulates_and_powers_down(tmp_path, header):
    deck = "\n".join([
        "model regulation", f'.include "{header}"', model.model_card(TYPICAL),
        "vsup vin 0 3.3", "vref vref 0 1.2", "vpd pd 0 0", "nreg vin 0 vref vout pd jial_model",
        "iload vout 0 500u", ".control", f"pre_osdi {model.OSDI}", "op",
        "let on = v(vout)", 'echo "on = $&on"', "let idd = -i(vsup)", 'echo "idd = $&idd"',
        "alter vpd dc = 3.3", "alter iload dc = 0", "op", "let off = v(vout)", 'echo "off = $&off"',
        "let iddoff = -i(vsup)", 'echo "iddoff = $&iddoff"', ".endc", ".end", ""])
    log = run_model(tmp_path, deck)
    gain = 1 + TYPICAL["rtop"] / TYPICAL["rbot"]
    assert model.echoed(log, "on") == pytest.approx(1.2 * gain, abs=1e-4)
    divider = 1.2 * gain / (TYPICAL["rtop"] + TYPICAL["rbot"])
    assert model.echoed(log, "idd") == pytest.approx(500e-6 + TYPICAL["iq"] + divider, rel=0.01)
    assert abs(model.echoed(log, "off")) < 1e-3
    assert abs(model.echoed(log, "iddoff")) < 1e-7


def test_compiled_model_load_step_dips_and_recovers(tmp_path, header):
    run_model(tmp_path, model.model_step_deck(header, TYPICAL, "0", "step.txt"))
    t, (vout,) = m.read_real(tmp_path / "step.txt", 1)
    assert 50 < m.excursions_mv(t, vout, model.T_LOAD_STEP, t[-1])[0] < 1000
    target = 1.2 * (1 + TYPICAL["rtop"] / TYPICAL["rbot"])
    assert vout[np.searchsorted(t, 9e-6)] == pytest.approx(target, abs=1e-4)
    assert vout[np.searchsorted(t, 45e-6)] == pytest.approx(target, rel=0.01)
    assert m.excursions_mv(t, vout, 50e-6, t[-1])[1] > 50


# SWEEPS CHECK

@pytest.mark.parametrize("model_value, transistors, status", [
    (26.9, 25.0, "ok"), (23.1, 25.0, "ok"), (27.0, 25.0, "ok"), (27.2, 25.0, "missed"), (22.8, 25.0, "missed"),
    (3.0, 25.0, "missed"), (25.0, 3.0, "missed")])
def test_check_holds_the_psrr_within_2_db_either_way(model_value, transistors, status):
    row = sweeps.check("psrr_100k_db", model_value, transistors)
    assert row["status"] == status
    assert row["difference"] == pytest.approx(model_value - transistors)
    assert sweeps.check("psrr_1k_db", model_value + 60, transistors + 60)["status"] == status


@pytest.mark.parametrize("figure", ["undershoot_mv", "overshoot_mv", "settle_us"])
@pytest.mark.parametrize("share, status", [(1.09, "ok"), (0.91, "ok"), (1.12, "missed"), (0.88, "missed"),
                                           (2.0, "missed"), (0.5, "missed")])
def test_check_holds_the_step_within_10_percent_either_way(figure, share, status):
    assert sweeps.check(figure, 240.0 * share, 240.0)["status"] == status


@pytest.mark.parametrize("model_value, transistors", [(None, 25.0), (25.0, None), (float("nan"), 25.0)])
def test_check_fails_a_missing_figure(model_value, transistors):
    assert sweeps.check("psrr_100k_db", model_value, transistors)["status"].startswith("failed")
    assert sweeps.check("undershoot_mv", model_value, transistors)["status"].startswith("failed")
    assert sweeps.check("undershoot_mv", 240.0, 0.0)["status"].startswith("failed")


def check_runs(psrr_100k_5m=26.5, step_status="ok"):
    step = {"undershoot_mv": 240.0, "overshoot_mv": 270.0, "settle_us": 9.8}
    transistors = {("psrr", "50u"): ({"psrr_1k_db": 90.0, "psrr_100k_db": 30.0}, "ok"),
                   ("psrr", "5m"): ({"psrr_1k_db": 88.0, "psrr_100k_db": 25.0}, "ok"),
                   ("step", "5m"): (step, step_status)}
    model = {("psrr", "50u"): ({"psrr_1k_db": 89.0, "psrr_100k_db": 30.5}, "ok"),
             ("psrr", "5m"): ({"psrr_1k_db": 87.0, "psrr_100k_db": psrr_100k_5m}, "ok"),
             ("step", "5m"): ({key: value * 1.05 for key, value in step.items()}, "ok")}
    return model, transistors


def test_check_rows_miss_a_model_without_the_feedforward():
    rows = sweeps.check_rows("tt", *check_runs())
    assert len(rows) == 7 and all(row["status"] == "ok" for row in rows)
    rows = sweeps.check_rows("tt", *check_runs(psrr_100k_5m=3.0))
    missed = [(row["figure"], row["iload_a"]) for row in rows if row["status"] == "missed"]
    assert missed == [("psrr_100k_db", "5m")]
    rows = sweeps.check_rows("slow", *check_runs(step_status="failed: ngspice failed (exit code 1)"))
    assert [row["status"].startswith("failed") for row in rows] == [False] * 4 + [True] * 3


def test_csv_text_leaves_missing_figures_empty():
    text = sweeps.csv_text(["made by a test"], ["figure", "model", "status"],
                           [{"figure": "psrr_1k_db", "model": 88.123456789, "status": "ok"},
                            {"figure": "settle_us", "model": None, "status": "failed: a figure is missing"}])
    assert text.splitlines() == ["# made by a test", "figure,model,status", "psrr_1k_db,88.1235,ok",
                                 "settle_us,,failed: a figure is missing"]


def test_sweeps_write_nothing_without_matplotlib(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    monkeypatch.setattr(sweeps, "DOC", tmp_path)
    monkeypatch.setattr(model, "simulate", lambda *args: pytest.fail("simulated without matplotlib"))
    with pytest.raises(sweeps.SweepError):
        sweeps.plotting()
    assert sweeps.main([str(tmp_path)]) == 1
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("record", [None, "{}", '{"corner": "tt", "vdd": 3.3, "temp": 27}', "not json"])
def test_sweeps_fail_without_a_whole_fit(monkeypatch, tmp_path, record):
    doc = tmp_path / "doc"
    doc.mkdir()
    monkeypatch.setattr(sweeps, "DOC", doc)
    monkeypatch.setattr(sweeps, "plotting", lambda: None)
    monkeypatch.setattr(model, "simulate", lambda *args: pytest.fail("simulated without a fit"))
    if record is not None:
        (tmp_path / "params.json").write_text(record)
        (tmp_path / "cells.spice").write_text(NETLIST)
    assert sweeps.main([str(tmp_path)]) == 1
    assert list(doc.iterdir()) == []


def test_compiled_model_without_the_feedforward_misses_the_check(tmp_path, header):
    transistors_100k = 26.8  # dB, the extracted regulator at tt and 5 mA
    figures = {}
    for name, params in (("with", TYPICAL), ("without", TYPICAL | {"cff": 0.0})):
        run_model(tmp_path, model.model_psrr_deck(header, params, "5m", "0", f"{name}.txt"))
        figures[name] = sweeps.psrr_figures(tmp_path / f"{name}.txt")
    assert figures["without"]["psrr_100k_db"] < 6
    assert sweeps.check("psrr_100k_db", figures["without"]["psrr_100k_db"], transistors_100k)["status"] == "missed"
    assert sweeps.check("psrr_100k_db", figures["with"]["psrr_100k_db"], transistors_100k)["status"] == "ok"
    assert figures["with"]["psrr_1k_db"] > figures["without"]["psrr_1k_db"] + 15


def test_compiled_model_takes_the_light_load_conductances_at_light_load_only(tmp_path, header):
    figures = {}
    for name, params in (("typical", TYPICAL), ("changed", TYPICAL | {"gvssl": -1e-7})):
        for load in ("50u", "5m"):
            run_model(tmp_path, model.model_psrr_deck(header, params, load, "0", f"{name}_{load}.txt"))
            figures[name, load] = sweeps.psrr_figures(tmp_path / f"{name}_{load}.txt")["psrr_1k_db"]
    assert figures["typical", "5m"] == pytest.approx(figures["changed", "5m"], abs=0.1)
    assert figures["typical", "50u"] > figures["changed", "50u"] + 6
