from __future__ import annotations

import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from jialmeas import fit
from jialmeas import measure as m
from jialmeas.post import format_number

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "jial_ldo.osdi"

VOUT_NOM = 2.496
PASS_LOADS = (50e-6, 500e-6, 5e-3)            # A
LOOP_LOADS = ("50u", "5m")
COLUMN_LOADS = ("0", "100p")
ERRAMP_LOAD = "5m"
LIGHT_LOAD = "50u"
GATE_LOADS = {LIGHT_LOAD: 0, ERRAMP_LOAD: -1}  # where GATE's admittance is read, and the load's index in PASS_LOADS
WIRE_GATE = 300e-15                           # F, the wire loads of jial_ldo
WIRE_FB = 40e-15                              # F, at FB and at VREF
WIRE_NB = 60e-15                              # F
PSRR_LOAD = "5m"
PSRR_COLUMN = "0"
STEP_SMALL = 10e-3                            # V, amplifier bound steps
STEP_LARGE = 0.6
PLATEAU = 50e-6                               # s
T_LOAD_STEP = 10e-6                           # s, start of the 1 us load edge
WORKERS = 3

# Nets of the regulator's blocks by port name. PD stays low, so the regulator is on.
NETS = {"VIN": "vin", "VSS": "0", "VREF": "vref", "VOUT": "vout", "FB": "fb", "GATE": "gate", "NB": "nb",
        "PD": "0"}

_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|is not a valid|Unable to open|Too (few|many) parameters|"
                    r"Warning from checkvalid|is not available|Undefined parameter", re.M)
_ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


# NETLIST

def read_subckts(text: str) -> dict[str, tuple[str, list[str], list[str]]]:
    """{lower-case name: (name, ports, body lines)} of every .subckt in a netlist's text."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends" and current:
            found[current[0].lower()] = current
            current = None
        elif current:
            current[2].append(line)
    return found


def instance(label: str, cells, cell: str, **nets: str) -> str:
    """An instance line with the cell's ports wired by name, NETS unless given here."""
    if cell.lower() not in cells:
        raise SimulationError(f"the netlist holds no .subckt {cell}")
    name, ports, _ = cells[cell.lower()]
    wiring = NETS | {port.upper(): net for port, net in nets.items()}
    unknown = [port for port in ports if port.upper() not in wiring]
    if unknown:
        raise SimulationError(f"{cell} has ports {unknown} that the model bench does not wire")
    return " ".join([label, *(wiring[port.upper()] for port in ports), name])


def _model_name(line: str) -> str:
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower()


def _is_capacitor(line: str) -> bool:
    return line.split()[0][0].lower() == "c" or _model_name(line).startswith("cap_")


def _nodes(line: str) -> list[str]:
    words = [word.lower() for word in line.split() if "=" not in word]
    return words[1:3] if words[0].startswith("c") else words[1:-1]


def split_pass(cells) -> str:
    """jial_pass as three cells of its ports: jial_pass_device, jial_pass_cc and jial_pass_ff.

    Cc is every capacitor between GATE and VOUT, the pass device every other line with a
    terminal on VOUT (the pass transistor and the discharge device), and the supply feedforward
    the rest.
    """
    if "jial_pass" not in cells:
        raise SimulationError("the netlist holds no .subckt jial_pass")
    _, ports, body = cells["jial_pass"]
    named = {port.upper(): port.lower() for port in ports}
    if "GATE" not in named or "VOUT" not in named:
        raise SimulationError("jial_pass has no GATE or no VOUT port")
    gate, vout = named["GATE"], named["VOUT"]

    parts = {"jial_pass_device": [], "jial_pass_cc": [], "jial_pass_ff": []}
    for line in body:
        if _is_capacitor(line) and sorted(_nodes(line)) == sorted([gate, vout]):
            parts["jial_pass_cc"].append(line)
        elif vout in _nodes(line):
            parts["jial_pass_device"].append(line)
        else:
            parts["jial_pass_ff"].append(line)
    if empty := [name for name, lines in parts.items() if not lines]:
        raise SimulationError(f"jial_pass splits into no {', '.join(empty)}")
    text = []
    for name, lines in parts.items():
        text += [f".subckt {name} {' '.join(ports)}", *lines, ".ends"]
    return "\n".join(text) + "\n"


# RUNNING

def _check_log(name: str, text: str, code: int) -> None:
    found = _ERROR.search(text)
    if code != 0 or found:
        cause = found.group(0) if found else f"exit code {code}"
        raise SimulationError(f"{name}: ngspice failed ({cause.strip()})")


def simulate(folder: Path, name: str, deck: str, env: dict | None = None) -> str:
    """Write NAME.sp into folder, run it with ngspice there and return its log."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with (folder / f"{name}.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=env)
    text = (folder / f"{name}.log").read_text(errors="replace")
    _check_log(name, text, done.returncode)
    return text


def simulate_all(folder: Path, decks: dict[str, str], env: dict | None = None) -> dict[str, str]:
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(simulate, folder, name, deck, env) for name, deck in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


def echoed(text: str, name: str) -> float:
    values = [value for key, value in _ECHO.findall(text) if key == name]
    if len(values) != 1:
        raise SimulationError(f"the log has {len(values)} values of {name}")
    try:
        value = float(values[0])
    except ValueError:
        raise SimulationError(f"{name} is not a number: {values[0]}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


def _head(title: str, header: str, netlist: str | None) -> list[str]:
    lines = [title, f'.include "{header}"']
    return lines + [f'.include "{netlist}"'] if netlist else lines


# TRANSISTOR DECKS

def _supplies(ac: int | None = None) -> list[str]:
    supply = "vsup vsrc 0 {vdd}" if ac is None else f"vsup vsrc 0 dc {{vdd}} ac {ac}"
    return ["* SUPPLY AND REFERENCE", supply, "rsup vsrc vin 1", "vrefsrc vrsrc 0 {vref}", "rref vrsrc vref 1k"]


def _wires() -> list[str]:
    return [f"cw_gate gate 0 {WIRE_GATE:g}", f"cw_fb fb 0 {WIRE_FB:g}", f"cw_vref vref 0 {WIRE_FB:g}",
            f"cw_nb nb 0 {WIRE_NB:g}"]


def regulator(cells, iload: str, ccol: str) -> list[str]:
    return [instance("xcore", cells, "jial_core"), instance("xpass", cells, "jial_pass"),
            instance("xdivider", cells, "jial_divider"), instance("xcout", cells, "jial_cout"),
            *_wires(), f"iload vout 0 {iload}", f"ccol vout 0 {ccol}"]


def _settle(vdd: float) -> list[str]:
    # Operating point from a 1 ms transient from rest, as the regulator benches take it.
    return [f".ic v(vin)={vdd}", ".control", "optran 0 0 0 100n 1m 0"]


def blocks_deck(header, netlist, cells, vdd) -> str:
    lines = _head("Jial model fit: pass device sweep, capacitors and divider", header, netlist)
    lines += [".include pass_split.spice", "",
              "* PASS DEVICE WITHOUT CC",
              "vsource vin 0 {vdd}", "vsg vin gp dc 0", f"vdrain dp 0 dc {VOUT_NOM}",
              instance("xdevice", cells, "jial_pass_device", VOUT="dp", GATE="gp"), "",
              "* CC, OUTPUT CAPACITOR AND DIVIDER",
              "vcc cg 0 dc 0 ac 1", instance("xcc", cells, "jial_pass_cc", VOUT="0", GATE="cg"),
              "vcout co 0 dc 0 ac 1", instance("xcout", cells, "jial_cout", VOUT="co"),
              f"vdiv dt 0 dc {VOUT_NOM}", instance("xdivider", cells, "jial_divider", VOUT="dt", FB="ft"),
              "", ".control", "op",
              "let idiv = i(vdiv)", 'echo "divider_i = $&idiv"',
              "let vtap = v(ft)", 'echo "divider_tap = $&vtap"',
              "ac dec 1 10k 100k", "wrdata caps.txt i(vcc) i(vcout)",
              f"dc vsg 0 {vdd} 2m", "wrdata pass_dc.txt i(vdrain)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pass_deck(header, netlist, cells, vsg) -> str:
    lines = _head("Jial model fit: pass device at the three loads", header, netlist)
    lines.append(".include pass_split.spice")
    for k, volts in enumerate(vsg):
        lines += ["", f"vsource{k} s{k} 0 {{vdd}}", f"vsg{k} s{k} g{k} dc {volts:.9g} ac 1",
                  f"vdrain{k} d{k} 0 dc {VOUT_NOM} ac 0",
                  instance(f"xdevice{k}", cells, "jial_pass_device", VIN=f"s{k}", VOUT=f"d{k}", GATE=f"g{k}")]
    vectors = " ".join(f"i(vdrain{k}) i(vsg{k})" for k in range(len(vsg)))
    lines += ["", ".control", "op"]
    for k in range(len(vsg)):
        lines += [f"let id{k} = i(vdrain{k})", f'echo "ids{k} = $&id{k}"']
    lines += ["ac dec 1 10 1meg", f"wrdata pass_gate.txt {vectors}"]
    for k in range(len(vsg)):
        lines += [f"alter @vsg{k}[acmag] = 0", f"alter @vdrain{k}[acmag] = 1"]
    lines += ["ac dec 1 10 1meg", f"wrdata pass_drain.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def erramp_deck(header, netlist, cells, vdd, iload: str = ERRAMP_LOAD, output: str = "erramp.txt") -> str:
    lines = _head("Jial model fit: compound amplifier transconductance and supply admittance", header, netlist)
    lines += _supplies(ac=0)
    lines += ["", "* REGULATOR, AMPLIFIER OUTPUT THROUGH VSENSE",
              instance("xcore", cells, "jial_core", FB="fbin", GATE="gout"), "vsense gout gate 0",
              instance("xpass", cells, "jial_pass"), instance("xdivider", cells, "jial_divider"),
              instance("xcout", cells, "jial_cout"), *_wires(), f"iload vout 0 {iload}",
              "vinj fbin fb dc 0 ac 1", "iinj 0 gate dc 0 ac 0", ""]
    lines += _settle(vdd)
    vectors = "i(vsense) v(fbin) v(gate) v(vin) i(vinj)"
    lines += [f"save {vectors}", "ac dec 20 10m 10meg", "set first = $curplot",
              "alter @vinj[acmag] = 0", "alter @iinj[acmag] = 1", "ac dec 20 10m 10meg", "set second = $curplot",
              "alter @iinj[acmag] = 0", "alter @vsup[acmag] = 1", "ac dec 20 10m 10meg",
              f"wrdata {output} " + " ".join(f"{{${run}}}.{vector}" for run in ("first", "second")
                                               for vector in vectors.split()) + f" {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def feedforward_deck(header, netlist, cells, vdd, vgate, suffix: str = "") -> str:
    lines = _head("Jial model fit: supply feedforward into GATE", header, netlist)
    lines += [".include pass_split.spice", "",
              "* SUPPLY, REFERENCE AND THE CORE FOR NB, ITS OWN GATE HELD APART",
              "vsup vin 0 dc {vdd} ac 1", "vrefsrc vref 0 {vref}",
              instance("xcore", cells, "jial_core", FB="vref", GATE="gcore"), f"vcore gcore 0 {vgate:.6g}",
              f"cw_nb nb 0 {WIRE_NB:g}", "",
              "* FEEDFORWARD WITH GATE AND VOUT HELD",
              f"vgate gate 0 dc {vgate:.6g} ac 0", f"vdrain dp 0 {VOUT_NOM}",
              instance("xfeedforward", cells, "jial_pass_ff", VOUT="dp"), ""]
    lines += _settle(vdd)
    lines += ["save i(vgate)", "ac dec 20 100 10meg", f"wrdata ff_vin{suffix}.txt i(vgate)",
              "alter @vsup[acmag] = 0", "alter @vgate[acmag] = 1", "ac dec 20 100 10meg",
              f"wrdata ff_gate{suffix}.txt i(vgate)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bounds_steps() -> list[float]:
    # Each small step follows a large one of its sign, so the OpAmp is already at its rail.
    # Reached from the other side, it would take longer than a plateau to slew there.
    return [0.0, STEP_LARGE, STEP_SMALL, -STEP_LARGE, -STEP_SMALL]


def bounds_deck(header, netlist, cells, vdd, vgate) -> str:
    points = []
    for k, step in enumerate(bounds_steps()):
        start = k * PLATEAU
        points += [f"{start + (100e-9 if k else 0):.9g} {step:g}", f"{start + PLATEAU:.9g} {step:g}"]
    lines = _head("Jial model fit: amplifier output current with FB stepped about VREF", header, netlist)
    lines += ["vsup vin 0 {vdd}", "vrefsrc vref 0 {vref}", f"vstep fbin vref pwl({' '.join(points)})",
              f"vgate gate 0 {vgate:.6g}",
              instance("xcore", cells, "jial_core", FB="fbin"), ""]
    lines += _settle(vdd)
    lines += [f"tran 50n {len(bounds_steps()) * PLATEAU:.9g}", "let vid = v(fbin) - v(vref)",
              "wrdata bounds.txt vid i(vgate) i(vsup)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, cells, vdd, iload, ccol, output) -> str:
    lines = _head(f"Jial model check: transistor loop gain at {iload}A and {ccol}F", header, netlist)
    lines += _supplies()
    lines += ["", "* REGULATOR, OPENED AT THE TOP OF THE DIVIDER",
              instance("xcore", cells, "jial_core"), instance("xpass", cells, "jial_pass"),
              instance("xdivider", cells, "jial_divider", VOUT="vfbtop"), instance("xcout", cells, "jial_cout"),
              *_wires(), f"iload vout 0 {iload}", f"ccol vout 0 {ccol}", "",
              "* TIAN PROBE", "vprobe vout vfbtop dc 0 ac 1", "iprobe 0 vout dc 0 ac 0", ""]
    lines += _settle(vdd)
    lines += _tian_control(output)
    return "\n".join(lines) + "\n"


def psrr_deck(header, netlist, cells, vdd, iload, ccol, output) -> str:
    lines = _head(f"Jial model check: transistor supply rejection at {iload}A and {ccol}F", header, netlist)
    lines += _supplies(ac=1) + ["", "* REGULATOR", *regulator(cells, iload, ccol), ""]
    lines += _settle(vdd) + _psrr_control(output)
    return "\n".join(lines) + "\n"


def _psrr_control(output: str) -> list[str]:
    return ["save v(vout)", "ac dec 20 10 10meg", f"wrdata {output} v(vout)", ".endc", ".end"]


def _tian_control(output: str) -> list[str]:
    return ["save v(vout) i(vprobe)", "ac dec 40 1 1g", "set first = $curplot",
            "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1", "ac dec 40 1 1g",
            f"wrdata {output} {{$first}}.v(vout) {{$first}}.i(vprobe) v(vout) i(vprobe)", ".endc", ".end"]


# MODEL DECKS

def model_card(params: dict[str, float]) -> str:
    return ".model jial_model jial_ldo " + " ".join(f"{key}={value:.9g}" for key, value in params.items())


def _model_head(title, header, params) -> list[str]:
    return _head(title, header, None) + [model_card(params)]


def _model_control() -> list[str]:
    # Newton fails on the model at 5 mA, and ngspice's short fallback transient leaves the OpAmp
    # path unsettled there, so the model settles by the transistors' 1 ms transient.
    return [".control", f"pre_osdi {OSDI}", "optran 0 0 0 100n 1m 0"]


def model_loop_deck(header, params, iload, ccol, output) -> str:
    lines = _model_head(f"Jial model loop gain at {iload}A and {ccol}F", header, params)
    lines += _supplies() + ["vpd pd 0 0", "nreg vin 0 vref vout pd vfbtop jial_model",
                             f"iload vout 0 {iload}", f"ccol vout 0 {ccol}",
                             "vprobe vout vfbtop dc 0 ac 1", "iprobe 0 vout dc 0 ac 0"]
    lines += _model_control() + _tian_control(output)
    return "\n".join(lines) + "\n"


def model_step_deck(header, params, ccol, output, high: str = "5m", low: str = "50u") -> str:
    lines = _model_head(f"Jial model load step from {low}A to {high}A at {ccol}F", header, params)
    edge = T_LOAD_STEP + 1e-6
    back = T_LOAD_STEP + 40e-6
    lines += _supplies() + ["vpd pd 0 0", "nreg vin 0 vref vout pd jial_model",
                             f"iload vout 0 pwl(0 {low} {T_LOAD_STEP:g} {low} {edge:g} {high} "
                             f"{back:g} {high} {back + 1e-6:g} {low})",
                             f"ccol vout 0 {ccol}"]
    lines += _model_control() + [f"tran 5n {back + 40e-6:g}", f"wrdata {output} v(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_psrr_deck(header, params, iload, ccol, output) -> str:
    lines = _model_head(f"Jial model supply rejection at {iload}A and {ccol}F", header, params)
    lines += _supplies(ac=1) + ["vpd pd 0 0", "nreg vin 0 vref vout pd jial_model", f"iload vout 0 {iload}",
                                 f"ccol vout 0 {ccol}"]
    lines += _model_control() + _psrr_control(output)
    return "\n".join(lines) + "\n"


# FITTING

def fit_blocks(folder: Path, blocks_log: str, pass_log: str, vdd: float,
               temp: float) -> tuple[dict[str, float], dict[str, float]]:
    """(model parameters, side figures) from the block runs in folder."""
    divider = fit.divider(VOUT_NOM, echoed(blocks_log, "divider_i"), echoed(blocks_log, "divider_tap"))
    f, (icc, icout) = m.read_complex(folder / "caps.txt", 2)
    cc = fit.capacitance(f, icc, 100e3)
    cout = fit.capacitance(f, icout, 100e3)

    vsg_sweep, (ids_sweep,) = m.read_real(folder / "pass_dc.txt", 1)
    vsg = fit.gate_vsg(vsg_sweep, ids_sweep, PASS_LOADS)
    f, gate_run = m.read_complex(folder / "pass_gate.txt", 2 * len(PASS_LOADS))
    _, drain_run = m.read_complex(folder / "pass_drain.txt", 2 * len(PASS_LOADS))
    low, high = int(np.argmin(f)), int(np.argmax(f))
    omega = 2 * math.pi * f[high]
    ids, gm, gds, cgd, cgg = [], [], [], [], []
    for k in range(len(PASS_LOADS)):
        drain_a, gate_a = gate_run[2 * k], gate_run[2 * k + 1]
        drain_b, gate_b = drain_run[2 * k], drain_run[2 * k + 1]
        ids.append(echoed(pass_log, f"ids{k}"))
        gm.append(drain_a[low].real)
        gds.append(-drain_b[low].real)
        cgg.append(-gate_a[high].imag / omega)
        cgd.append(-gate_b[high].imag / omega)
    vsd = [vdd - VOUT_NOM] * len(PASS_LOADS)
    device = fit.fit_pass_device(vsg, vsd, ids, gm, gds, temp)
    cgd_mean = float(np.mean(cgd))
    cgs_mean = float(np.mean(np.array(cgg) - np.array(cgd)))
    if not (cgd_mean > 0 and cgs_mean > 0):
        raise ValueError("pass device: gate capacitances are not positive")

    # each run holds i(vsense), v(fbin), v(gate), v(vin) and i(vinj), the current out of the FB pin
    gate, amplifier, fb, feedforward = {}, None, None, None
    for load in GATE_LOADS:
        f, vectors = m.read_complex(folder / f"erramp_{load}.txt", 15)
        runs = [vectors[5 * k:5 * k + 5] for k in range(3)]
        gm_f, yo_f, ys_f = fit.amplifier_port([run[:4] for run in runs])
        output = fit.output_admittance(f, yo_f)
        supply = fit.admittance(f, ys_f)
        if load == ERRAMP_LOAD:
            amplifier = fit.compound_gm(f, gm_f)
            pin_fb, _, pin_vin = fit.amplifier_port([[run[4], *run[1:4]] for run in runs])
            fb = fit.fb_input(f, pin_fb, pin_vin)

        # i(vgate) is the current that the feedforward drives into GATE
        f, (from_vin,) = m.read_complex(folder / f"ff_vin_{load}.txt", 1)
        through = fit.feedforward(f, from_vin)
        f, (from_gate,) = m.read_complex(folder / f"ff_gate_{load}.txt", 1)
        gate[load] = fit.gate_admittance((1.0 / output["ro"], output["co"]), supply, through["g"],
                                         fit.admittance(f, -from_gate), WIRE_GATE)
        if load == ERRAMP_LOAD:
            feedforward = through
    conductances = fit.gate_loads(gate[ERRAMP_LOAD], gate[LIGHT_LOAD], vsg[GATE_LOADS[ERRAMP_LOAD]],
                                  vsg[GATE_LOADS[LIGHT_LOAD]], vdd)

    t, (vid, igate, isup) = m.read_real(folder / "bounds.txt", 3)
    plateau = []
    for k in range(len(bounds_steps())):
        window = (t > (k + 0.8) * PLATEAU) & (t < (k + 1) * PLATEAU)
        if window.sum() < 2:
            raise ValueError("bounds: a plateau has no samples")
        plateau.append((float(np.mean(vid[window])), float(np.mean(igate[window])), float(np.mean(isup[window]))))
    for (volts, *_), step in zip(plateau, bounds_steps()):
        if abs(volts - step) > 1e-6:
            raise ValueError("bounds: FB does not follow its steps")
    bounds = fit.amplifier_bounds((plateau[2][1], plateau[4][1]), (plateau[1][1], plateau[3][1]),
                                  STEP_SMALL, STEP_LARGE, amplifier["gm"])
    iq = -plateau[0][2] - plateau[0][1]
    if iq <= 0:
        raise ValueError("bounds: the core draws no supply current")

    params = {
        "gm": amplifier["gm"], "itail": bounds["itail"], "ratio": amplifier["ratio"], "fz": amplifier["fz"],
        "iinj": bounds["iinj"], "iq": iq, **gate[ERRAMP_LOAD], **conductances,
        "kp": device["kp"], "vth": device["vth"], "n": device["n"], "lambda": device["lambda"],
        "cgs": cgs_mean, "cgd": cgd_mean, "cc": cc, "cout": cout,
        "rtop": divider["rtop"], "rbot": divider["rbot"], "cfb": WIRE_FB + fb["cin"], "cfbvin": fb["cfbvin"],
        "cff": feedforward["cff"], "fff": feedforward["fff"],
    }
    params = {key: float(value) for key, value in params.items()}
    side = {"gm_misfit": amplifier["misfit"], "pass_misfit": device["misfit"], "ff_misfit": feedforward["misfit"],
            **{f"vsg_{k}": value for k, value in enumerate(vsg)}}
    return params, side


def psrr_pair(path: Path) -> tuple[float, float]:
    """Supply rejection in dB at 1 kHz and 100 kHz from a run's v(vout) for 1 V on VIN."""
    f, (vout,) = m.read_complex(path, 1)
    pair = (m.psrr_db(f, vout, m.F_PSRR_LOW), m.psrr_db(f, vout, m.F_PSRR_HIGH))
    if None in pair or not all(map(math.isfinite, pair)):
        raise ValueError(f"{path}: the sweep gives no supply rejection at 1 kHz and 100 kHz")
    return pair


def loop_ugf(path: Path) -> tuple[float, float]:
    """(ugf in Hz, phase margin in deg) of a Tian probe's tian.txt."""
    f, (v1, i1, v2, i2) = m.read_complex(path, 4)
    pm, _, ugf = m.margins(f, m.tian_loop_gain(v1, i1, v2, i2))
    if ugf is None or pm is None:
        raise ValueError(f"{path}: the loop gain has no crossover")
    return ugf, pm


# BENCH

def transistor_fit(folder: Path, header: str, netlist: str, vdd: float, temp: float,
                   loops: list[tuple[str, str]]) -> tuple[dict[str, float], dict[str, float], dict, tuple]:
    """Block runs, the fitted parameters, the transistors' loop crossover of each case and their PSRR."""
    cells = read_subckts(Path(netlist).read_text(errors="replace"))
    split = split_pass(cells)
    (folder / "pass_split.spice").write_text(split)
    cells.update(read_subckts(split))

    blocks_log = simulate(folder, "blocks", blocks_deck(header, netlist, cells, vdd))
    vsg_sweep, (ids_sweep,) = m.read_real(folder / "pass_dc.txt", 1)
    vsg = fit.gate_vsg(vsg_sweep, ids_sweep, PASS_LOADS)

    decks = {"pass": pass_deck(header, netlist, cells, vsg),
             "bounds": bounds_deck(header, netlist, cells, vdd, vdd - vsg[-1]),
             "psrr": psrr_deck(header, netlist, cells, vdd, PSRR_LOAD, PSRR_COLUMN, "psrr.txt")}
    for load, index in GATE_LOADS.items():
        decks[f"erramp_{load}"] = erramp_deck(header, netlist, cells, vdd, load, f"erramp_{load}.txt")
        decks[f"feedforward_{load}"] = feedforward_deck(header, netlist, cells, vdd, vdd - vsg[index], f"_{load}")
    for iload, ccol in loops:
        decks[f"loop_{iload}_{ccol}"] = loop_deck(header, netlist, cells, vdd, iload, ccol,
                                                  f"tian_{iload}_{ccol}.txt")
    logs = simulate_all(folder, decks)

    params, side = fit_blocks(folder, blocks_log, logs["pass"], vdd, temp)
    crossover = {case: loop_ugf(folder / f"tian_{case[0]}_{case[1]}.txt") for case in loops}
    return params, side, crossover, psrr_pair(folder / "psrr.txt")


def model_runs(folder: Path, header: str, params: dict[str, float], loops: list[tuple[str, str]],
               steps: list[str]) -> tuple[dict, dict, tuple]:
    """(crossover and margin of each loop case, undershoot in mV of each step, PSRR) of the model."""
    decks = {f"model_loop_{iload}_{ccol}": model_loop_deck(header, params, iload, ccol,
                                                           f"model_tian_{iload}_{ccol}.txt")
             for iload, ccol in loops}
    decks |= {f"model_step_{ccol}": model_step_deck(header, params, ccol, f"model_step_{ccol}.txt")
              for ccol in steps}
    decks["model_psrr"] = model_psrr_deck(header, params, PSRR_LOAD, PSRR_COLUMN, "model_psrr.txt")
    simulate_all(folder, decks)
    crossover = {case: loop_ugf(folder / f"model_tian_{case[0]}_{case[1]}.txt") for case in loops}
    undershoot = {}
    for ccol in steps:
        t, (vout,) = m.read_real(folder / f"model_step_{ccol}.txt", 1)
        undershoot[ccol], _ = m.excursions_mv(t, vout, T_LOAD_STEP, float(t[-1]))
    return crossover, undershoot, psrr_pair(folder / "model_psrr.txt")


def report_lines(model: dict, transistor: dict, undershoot: dict, params: dict[str, float],
                 psrr_model: tuple[float, float], psrr_transistors: tuple[float, float]) -> list[str]:
    """The bench's figures: the worst crossover error, PSRR error and undershoot, then each case."""
    cases = list(model)
    if set(cases) != set(transistor) or not cases or not undershoot:
        raise ValueError("report: the model and transistor cases differ, or a set is empty")
    if len(psrr_model) != 2 or len(psrr_transistors) != 2:
        raise ValueError("report: the PSRR needs its 1 kHz and 100 kHz figures on both sides")
    error = fit.worst_error_pct([model[case][0] for case in cases], [transistor[case][0] for case in cases])
    lines = [f"ugf_err_pct = {format_number(error)}",
             f"psrr_err_db = {format_number(fit.worst_difference(psrr_model, psrr_transistors))}",
             f"undershoot_mv = {format_number(max(undershoot.values()))}"]
    lines += [f"ugf_hz = {format_number(model[case][0])}" for case in cases]
    lines += [f"ugf_transistors_hz = {format_number(transistor[case][0])}" for case in cases]
    lines += [f"psrr_1k_db = {format_number(psrr_model[0])}", f"psrr_100k_db = {format_number(psrr_model[1])}",
              f"psrr_transistors_1k_db = {format_number(psrr_transistors[0])}",
              f"psrr_transistors_100k_db = {format_number(psrr_transistors[1])}"]
    lines += [f"gm_us = {format_number(params['gm'] * 1e6)}", f"fz_hz = {format_number(params['fz'])}",
              f"cc_pf = {format_number(params['cc'] * 1e12)}", f"itail_ua = {format_number(params['itail'] * 1e6)}",
              f"iinj_ua = {format_number(params['iinj'] * 1e6)}", f"cff_pf = {format_number(params['cff'] * 1e12)}",
              f"fff_mhz = {format_number(params['fff'] * 1e-6)}"]
    return lines


def check_model_build() -> None:
    # Only its presence is checked, since a copied tree need not keep the files' times.
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI.relative_to(ROOT)} is missing; run make model")


def _environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; the model bench runs under signoff")
    return value


def main() -> int:
    try:
        check_model_build()
        folder = Path(_environment("SIGNOFF_DIR"))
        header = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        vdd = float(_environment("SIGNOFF_VDD"))
        temp = float(_environment("SIGNOFF_TEMP"))
        loops = [(iload, ccol) for iload in LOOP_LOADS for ccol in COLUMN_LOADS]

        params, side, transistor, psrr_transistors = transistor_fit(folder, header, netlist, vdd, temp, loops)
        model, undershoot, psrr_model = model_runs(folder, header, params, loops, list(COLUMN_LOADS))
        lines = report_lines(model, transistor, undershoot, params, psrr_model, psrr_transistors)
    except (SimulationError, ValueError, OSError) as problem:
        print(f"jialmeas.model: {problem}", file=sys.stderr)
        return 1

    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp, "params": params,
              "fit": side,
              "loops": [{"iload": iload, "ccol": ccol,
                         "ugf_model_hz": model[(iload, ccol)][0], "pm_model_deg": model[(iload, ccol)][1],
                         "ugf_transistors_hz": transistor[(iload, ccol)][0],
                         "pm_transistors_deg": transistor[(iload, ccol)][1]} for iload, ccol in loops],
              "undershoot_mv": undershoot,
              "psrr": {"iload": PSRR_LOAD, "ccol": PSRR_COLUMN, "model_db": psrr_model,
                       "transistors_db": psrr_transistors}}
    (folder / "params.json").write_text(json.dumps(record, indent=1) + "\n")

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
