import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jialmeas import fit
from jialmeas import measure as m
from jialmeas import model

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


def test_two_port_separates_gm_and_output_admittance():
    f = np.logspace(1, 6, 11)
    gm = compound(f)
    yo = 1 / 4e6 + 2j * np.pi * f * 0.2e-12
    va, ga = np.full_like(gm, 0.9 + 0.1j), 0.3 - 0.2j * np.ones_like(gm)
    vb, gb = np.full_like(gm, -0.05j), 2.0 + 0.5j * np.ones_like(gm)
    ia, ib = gm * va - yo * ga, gm * vb - yo * gb
    found_gm, found_yo = fit.two_port(ia, va, ga, ib, vb, gb)
    assert np.allclose(found_gm, gm, rtol=1e-9) and np.allclose(found_yo, yo, rtol=1e-9)
    with pytest.raises(ValueError):
        fit.two_port(ia, va, ga, ia, va, ga)


def test_output_admittance_reads_resistance_and_capacitance():
    f = np.logspace(1, 7, 61)
    found = fit.output_admittance(f, 1 / 4e6 + 2j * np.pi * f * 0.2e-12)
    assert found["ro"] == pytest.approx(4e6, rel=1e-6)
    assert found["co"] == pytest.approx(0.2e-12, rel=1e-6)
    with pytest.raises(ValueError):
        fit.output_admittance(f, -1 / 4e6 + 2j * np.pi * f * 0.2e-12)
    with pytest.raises(ValueError):
        fit.output_admittance(f[:20], 1 / 4e6 + 2j * np.pi * f[:20] * 0.2e-12)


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


PARAMS = {"gm": 46e-6, "fz": 14e3, "cc": 29e-12, "itail": 10e-6, "iinj": 2e-6}


@pytest.mark.parametrize("undershoot", [{"0": 280.0, "100p": 310.0}, {"0": 310.0, "100p": 280.0}])
def test_report_takes_the_worst_in_both_orders(undershoot):
    cases = [("50u", "0"), ("5m", "0")]
    for order in (cases, cases[::-1]):
        modelled = {case: (hz, 70.0) for case, hz in zip(order, (120e3, 95e3))}
        transistor = {case: (100e3, 70.0) for case in order}
        lines = dict(line.split(" = ") for line in model.report_lines(modelled, transistor, undershoot, PARAMS)
                     if not line.startswith(("ugf_hz", "ugf_trans")))
        assert float(lines["ugf_err_pct"]) == pytest.approx(20.0)
        assert float(lines["undershoot_mv"]) == pytest.approx(310.0)
    with pytest.raises(ValueError):
        model.report_lines({cases[0]: (1e5, 70.0)}, {cases[1]: (1e5, 70.0)}, undershoot, PARAMS)
    with pytest.raises(ValueError):
        model.report_lines({cases[0]: (1e5, 70.0)}, {cases[0]: (1e5, 70.0)}, {}, PARAMS)


# NETLIST AND RUNS

NETLIST = """* cells
.subckt jial_pass VIN VOUT GATE PD VSS
*.PININFO VIN:B
XMP VOUT GATE VIN VIN sg13_hv_pmos w=960u
+ l=0.5u ng=96
XMPD GATE PD VIN VIN sg13_hv_pmos w=1u l=0.5u
XCC1 GATE VOUT cap_cmim w=70u l=70u m=1
XCC2 GATE VOUT cap_cmim w=70u l=70u m=1
.ends
.subckt jial_core VIN VSS FB VREF GATE PD
.ends
"""


def test_instances_are_wired_by_port_name():
    cells = model.read_subckts(NETLIST)
    assert model.instance("xcore", cells, "jial_core") == "xcore vin 0 fb vref gate 0 jial_core"
    assert model.instance("xpass", cells, "jial_pass", VOUT="dp") == "xpass vin dp gate 0 0 jial_pass"
    with pytest.raises(model.SimulationError):
        model.instance("x", cells, "jial_cout")
    cells["jial_odd"] = ("jial_odd", ["VIN", "TRIM"], [])
    with pytest.raises(model.SimulationError):
        model.instance("x", cells, "jial_odd")


def test_split_pass_separates_cc():
    split = model.read_subckts(model.split_pass(model.read_subckts(NETLIST)))
    _, ports, device = split["jial_pass_device"]
    _, _, capacitors = split["jial_pass_cc"]
    assert ports == ["VIN", "VOUT", "GATE", "PD", "VSS"]
    assert [line.split()[0] for line in device] == ["XMP", "XMPD"]
    assert "ng=96" in device[0]
    assert [line.split()[0] for line in capacitors] == ["XCC1", "XCC2"]
    with pytest.raises(model.SimulationError):
        model.split_pass(model.read_subckts(NETLIST.replace("cap_cmim", "cap_other")))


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


TYPICAL = {"gm": 46e-6, "itail": 10e-6, "ro": 4e6, "co": 0.3e-12, "ratio": 6e4, "fz": 14e3, "iinj": 2e-6,
           "iq": 30e-6, "kp": 0.026, "vth": 0.59, "n": 1.4, "lambda": 0.065, "cgs": 1.4e-12, "cgd": 0.16e-12,
           "cc": 29e-12, "cout": 300e-12, "rtop": 64.8e3, "rbot": 60e3, "cfb": 40e-15}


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
    assert vout[np.searchsorted(t, 9e-6)] == pytest.approx(2.496, abs=1e-4)
    assert vout[np.searchsorted(t, 45e-6)] == pytest.approx(2.496, rel=0.01)
    assert m.excursions_mv(t, vout, 50e-6, t[-1])[1] > 50
