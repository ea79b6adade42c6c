from __future__ import annotations

import concurrent.futures
import csv
import io
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from jialmeas import measure as m
from jialmeas import model as bench

ROOT = bench.ROOT
WORK = ROOT / "build" / "sweeps"
DOC = ROOT / "doc"
LOADS = ("50u", "100u", "200u", "500u", "1m", "2m", "5m")
COLUMN_LOADS = ("0", "100p")
STEP_FROM = "50u"
T_STEP_BACK = bench.T_LOAD_STEP + 40e-6
CHECK_LOAD = "5m"
CHECK_PSRR_LOADS = ("50u", "5m")
CHECK_COLUMN = "0"

# figure: (unit, largest difference of the model from the transistors, taken relative to them)
CHECK_BOUNDS = {
    "psrr_1k_db": ("dB", 2.0, False),
    "psrr_100k_db": ("dB", 2.0, False),
    "undershoot_mv": ("mV", 0.10, True),
    "overshoot_mv": ("mV", 0.10, True),
    "settle_us": ("us", 0.10, True),
}
STEP_FIGURES = ("undershoot_mv", "overshoot_mv", "settle_us")
PSRR_FIGURES = ("psrr_1k_db", "psrr_100k_db")


class SweepError(RuntimeError):
    pass


def amps(text: str) -> float:
    scale = {"u": 1e-6, "m": 1e-3, "p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def run_name() -> str:
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True, check=True)
        return done.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def environment() -> dict:
    """ngspice start-up as signoff gives it: one thread and the kit's compiled devices."""
    kit = os.environ.get("PDK_ROOT")
    osdi = sorted(Path(kit, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi")) if kit else []
    if not osdi:
        raise SweepError("PDK_ROOT names no kit with compiled devices under ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (WORK / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ) | {"SPICE_USERINIT_DIR": str(WORK)}


def plotting():
    """pyplot, drawing to files; raises SweepError before anything is simulated when it is missing."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as problem:
        raise SweepError(f"make sweeps needs matplotlib ({problem})") from None
    return plt


def load_fit(folder: Path) -> dict:
    """The model bench's record of one corner and the header and cells that it ran with."""
    record = json.loads((folder / "params.json").read_text())
    header, netlist = folder / "header.spice", folder / "cells.spice"
    return {"corner": str(record["corner"]), "vdd": float(record["vdd"]), "temp": float(record["temp"]),
            "params": {key: float(value) for key, value in record["params"].items()},
            "header": str(header), "netlist": str(netlist),
            "cells": bench.read_subckts(netlist.read_text(errors="replace"))}


# TRANSISTOR DECK

def transistor_step_deck(header, netlist, cells, vdd, ccol, output) -> str:
    edge = bench.T_LOAD_STEP + 1e-6
    load = (f"pwl(0 {STEP_FROM} {bench.T_LOAD_STEP:g} {STEP_FROM} {edge:g} {CHECK_LOAD} "
            f"{T_STEP_BACK:g} {CHECK_LOAD} {T_STEP_BACK + 1e-6:g} {STEP_FROM})")
    lines = bench._head("Jial transistor load step for the model check", header, netlist)
    lines += bench._supplies() + bench.regulator(cells, load, ccol) + [""]
    lines += bench._settle(vdd) + ["save v(vout)", f"tran 5n {T_STEP_BACK + 40e-6:g}",
                                   f"wrdata {output} v(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES

def step_figures(path: Path) -> dict[str, float | None]:
    t, (vout,) = m.read_real(path, 1)
    rising = t < T_STEP_BACK
    settle = m.settle_time(t[rising], vout[rising], start=bench.T_LOAD_STEP)
    return {"undershoot_mv": m.excursions_mv(t, vout, bench.T_LOAD_STEP, float(t[-1]))[0],
            "overshoot_mv": m.excursions_mv(t, vout, T_STEP_BACK, float(t[-1]))[1],
            "settle_us": None if settle is None else settle * 1e6}


def psrr_figures(path: Path) -> dict[str, float | None]:
    f, (vout,) = m.read_complex(path, 1)
    return {"psrr_1k_db": m.psrr_db(f, vout, m.F_PSRR_LOW), "psrr_100k_db": m.psrr_db(f, vout, m.F_PSRR_HIGH)}


def guarded(function, *args) -> tuple[dict, str]:
    try:
        return function(*args), "ok"
    except (ValueError, OSError) as problem:
        return {}, f"failed: {problem}"


# CHECK AGAINST THE TRANSISTORS

def check(figure: str, model: float | None, transistors: float | None) -> dict:
    """Difference, bound and status of one figure of the model against the transistors'."""
    unit, limit, relative = CHECK_BOUNDS[figure]
    row = {"unit": unit, "model": model, "transistors": transistors, "difference": None,
           "bound": f"{limit:.0%} of the transistors'" if relative else f"{limit:g} {unit}"}
    if model is None or transistors is None or not (math.isfinite(model) and math.isfinite(transistors)):
        return row | {"status": "failed: a figure is missing"}
    if relative and transistors <= 0:
        return row | {"status": "failed: the transistors' figure is not positive"}
    row["difference"] = model - transistors
    allowed = limit * transistors if relative else limit
    return row | {"status": "ok" if abs(row["difference"]) <= allowed else "missed"}


def check_rows(corner: str, model: dict, transistors: dict) -> list[dict]:
    """The check's rows at one corner.

    model and transistors map ("psrr", load) and ("step", load) to a (figures, status) pair of
    one run. A run that failed fails each of its rows.
    """
    rows = []
    cases = [("psrr", load, PSRR_FIGURES) for load in CHECK_PSRR_LOADS] + [("step", CHECK_LOAD, STEP_FIGURES)]
    for kind, load, figures in cases:
        model_figures, model_status = model[kind, load]
        transistor_figures, transistor_status = transistors[kind, load]
        where = f"{STEP_FROM} to {load}" if kind == "step" else load
        for figure in figures:
            row = {"corner": corner, "figure": figure, "iload_a": where,
                   **check(figure, model_figures.get(figure), transistor_figures.get(figure))}
            for side, status in (("model", model_status), ("transistors", transistor_status)):
                if status != "ok":
                    row["status"] = f"failed: {side} {status.removeprefix('failed: ')}"
            rows.append(row)
    return rows


# FILES

def csv_text(notes: list[str], columns: list[str], rows: list[dict]) -> str:
    handle = io.StringIO(newline="")
    for note in notes:
        handle.write(f"# {note}\n")
    writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: "" if row.get(key) is None else
                         (f"{row[key]:.6g}" if isinstance(row[key], float) else row[key]) for key in columns})
    return handle.getvalue()


def plot(plt, rows, figures, labels, ylabel, title, path) -> None:
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    for ccol in COLUMN_LOADS:
        chosen = [row for row in rows if row["ccol_f"] == ccol and row["status"] == "ok"]
        for name, label in zip(figures, labels):
            points = [(amps(row["iload_a"]), row[name]) for row in chosen if row.get(name) is not None]
            if points:
                x, y = zip(*points)
                axis.semilogx(np.array(x) * 1e3, y, marker="o", label=f"{label}, {300 + 1e12 * amps(ccol):.0f} pF")
    axis.set_xlabel("load (mA)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# SWEEPS

def decks_of(fits: list[dict]) -> dict[str, str]:
    """Every run: the sweeps on the first corner's fit, and the check's points on each corner."""
    swept = fits[0]
    decks = {}
    for ccol in COLUMN_LOADS:
        for load in LOADS:
            name = f"{swept['corner']}_step_{load}_{ccol}"
            if load != STEP_FROM:
                decks[name] = bench.model_step_deck(swept["header"], swept["params"], ccol, f"{name}.txt", high=load)
            name = f"{swept['corner']}_psrr_{load}_{ccol}"
            decks[name] = bench.model_psrr_deck(swept["header"], swept["params"], load, ccol, f"{name}.txt")
    for fit in fits:
        corner, header, netlist, cells, vdd = fit["corner"], fit["header"], fit["netlist"], fit["cells"], fit["vdd"]
        name = f"{corner}_step_{CHECK_LOAD}_{CHECK_COLUMN}"
        decks.setdefault(name, bench.model_step_deck(header, fit["params"], CHECK_COLUMN, f"{name}.txt",
                                                     high=CHECK_LOAD))
        for load in CHECK_PSRR_LOADS:
            name = f"{corner}_psrr_{load}_{CHECK_COLUMN}"
            decks.setdefault(name, bench.model_psrr_deck(header, fit["params"], load, CHECK_COLUMN, f"{name}.txt"))
            name = f"{corner}_transistor_psrr_{load}"
            decks[name] = bench.psrr_deck(header, netlist, cells, vdd, load, CHECK_COLUMN, f"{name}.txt")
        name = f"{corner}_transistor_step"
        decks[name] = transistor_step_deck(header, netlist, cells, vdd, CHECK_COLUMN, f"{name}.txt")
    return decks


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("usage: python3 -m jialmeas.sweeps MODEL_RUN_FOLDER [MODEL_RUN_FOLDER ...]\n"
              "the first folder's fit is swept, and each is checked against the transistors", file=sys.stderr)
        return 2
    try:
        plt = plotting()
        fits = [load_fit(Path(folder).resolve()) for folder in args]
        corners = [fit["corner"] for fit in fits]
        if len(set(corners)) != len(corners):
            raise SweepError(f"two fits of one corner: {', '.join(corners)}")
        bench.check_model_build()
        WORK.mkdir(parents=True, exist_ok=True)
        env = environment()
    except (OSError, ValueError, KeyError, bench.SimulationError, SweepError) as problem:
        print(f"jialmeas.sweeps: {problem}", file=sys.stderr)
        return 1

    decks = decks_of(fits)
    failed = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        jobs = {name: pool.submit(bench.simulate, WORK, name, deck, env) for name, deck in decks.items()}
        for name, job in jobs.items():
            try:
                job.result()
            except (bench.SimulationError, OSError) as problem:
                failed[name] = f"failed: {problem}"

    def measured(name, function):
        if name in failed:
            return {}, failed[name]
        return guarded(function, WORK / f"{name}.txt")

    # named before the first write, which would make the tree read as dirty
    made_at = run_name()
    swept = fits[0]
    notes = [f"made by make sweeps (python3 -m jialmeas.sweeps) at {made_at}",
             "Verilog-A model with the parameters that the model bench (signoff sim signoff/jial.toml model) "
             "fitted on the extracted core at each corner"]
    sweep_notes = notes + [f"fitted at {swept['corner']}, VIN {swept['vdd']:g} V, {swept['temp']:g} C, load steps "
                           f"from {STEP_FROM}A with 1 us edges, back after 40 us"]

    step_rows, psrr_rows = [], []
    for ccol in COLUMN_LOADS:
        for load in LOADS:
            if load != STEP_FROM:
                figures, status = measured(f"{swept['corner']}_step_{load}_{ccol}", step_figures)
                step_rows.append({"iload_a": load, "ccol_f": ccol, **figures, "status": status})
            figures, status = measured(f"{swept['corner']}_psrr_{load}_{ccol}", psrr_figures)
            psrr_rows.append({"iload_a": load, "ccol_f": ccol, **figures, "status": status})

    checked = []
    for fit in fits:
        corner = fit["corner"]
        model = {("step", CHECK_LOAD): measured(f"{corner}_step_{CHECK_LOAD}_{CHECK_COLUMN}", step_figures)}
        transistors = {("step", CHECK_LOAD): measured(f"{corner}_transistor_step", step_figures)}
        for load in CHECK_PSRR_LOADS:
            model["psrr", load] = measured(f"{corner}_psrr_{load}_{CHECK_COLUMN}", psrr_figures)
            transistors["psrr", load] = measured(f"{corner}_transistor_psrr_{load}", psrr_figures)
        checked += check_rows(corner, model, transistors)
    check_notes = notes + [
        f"the model against the extracted regulator at the same corner: PSRR at {' and '.join(CHECK_PSRR_LOADS)}A "
        f"and the {STEP_FROM}A to {CHECK_LOAD}A step, {CHECK_COLUMN} F of column load; difference is model less "
        "transistors, ok within the bound and missed outside it"]

    # every file is drawn in the work folder first, so that doc/ gets all of them or none
    staged = WORK / "out"
    staged.mkdir(exist_ok=True)
    title = f"Verilog-A model, parameters fitted at {swept['corner']}, make sweeps at {made_at}"
    files = {
        "model_loadstep.csv": csv_text(sweep_notes, ["iload_a", "ccol_f", "undershoot_mv", "overshoot_mv",
                                                     "settle_us", "status"], step_rows),
        "model_psrr.csv": csv_text(sweep_notes, ["iload_a", "ccol_f", "psrr_1k_db", "psrr_100k_db", "status"],
                                   psrr_rows),
        "model_check.csv": csv_text(check_notes, ["corner", "figure", "iload_a", "unit", "model", "transistors",
                                                  "difference", "bound", "status"], checked),
    }
    try:
        for name, text in files.items():
            (staged / name).write_text(text)
        plot(plt, step_rows, ["undershoot_mv", "overshoot_mv"], ["undershoot", "overshoot"], "output step (mV)",
             title, staged / "model_loadstep.png")
        plot(plt, psrr_rows, ["psrr_1k_db", "psrr_100k_db"], ["1 kHz", "100 kHz"], "PSRR (dB)", title,
             staged / "model_psrr.png")
    except (OSError, ValueError) as problem:
        print(f"jialmeas.sweeps: nothing written to doc/: {problem}", file=sys.stderr)
        return 1
    made = [*files, "model_loadstep.png", "model_psrr.png"]
    for name in made:
        os.replace(staged / name, DOC / name)

    failures = [row for row in step_rows + psrr_rows + checked if row["status"] not in ("ok", "missed")]
    misses = [row for row in checked if row["status"] == "missed"]
    for row in checked:
        if row["status"] != "ok":
            print(f"{row['corner']} {row['figure']} at {row['iload_a']}A: {row['status']}")
    print(f"wrote {', '.join('doc/' + name for name in made)}; {len(failures)} failed points, "
          f"{len(misses)} checks missed")
    return 1 if failures or misses else 0


if __name__ == "__main__":
    sys.exit(main())
