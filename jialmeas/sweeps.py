from __future__ import annotations

import concurrent.futures
import csv
import json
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
CHECK_COLUMN = "0"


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
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (WORK / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ) | {"SPICE_USERINIT_DIR": str(WORK)}


# TRANSISTOR DECKS

def transistor_regulator(cells, iload: str, ccol: str) -> list[str]:
    return [bench.instance("xcore", cells, "jial_core"), bench.instance("xpass", cells, "jial_pass"),
            bench.instance("xdivider", cells, "jial_divider"), bench.instance("xcout", cells, "jial_cout"),
            *bench._wires(), f"iload vout 0 {iload}", f"ccol vout 0 {ccol}"]


def transistor_step_deck(header, netlist, cells, vdd, ccol, output) -> str:
    edge = bench.T_LOAD_STEP + 1e-6
    load = (f"pwl(0 {STEP_FROM} {bench.T_LOAD_STEP:g} {STEP_FROM} {edge:g} {CHECK_LOAD} "
            f"{T_STEP_BACK:g} {CHECK_LOAD} {T_STEP_BACK + 1e-6:g} {STEP_FROM})")
    lines = bench._head("Jial transistor load step for the model check", header, netlist)
    lines += bench._supplies() + transistor_regulator(cells, load, ccol) + [""]
    lines += bench._settle(vdd) + ["save v(vout)", f"tran 5n {T_STEP_BACK + 40e-6:g}",
                                   f"wrdata {output} v(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_psrr_deck(header, netlist, cells, vdd, ccol, output) -> str:
    lines = bench._head("Jial transistor supply rejection for the model check", header, netlist)
    lines += ["vsup vsrc 0 dc {vdd} ac 1", "rsup vsrc vin 1", "vrefsrc vrsrc 0 {vref}", "rref vrsrc vref 1k"]
    lines += transistor_regulator(cells, CHECK_LOAD, ccol) + [""]
    lines += bench._settle(vdd) + ["save v(vout)", "ac dec 20 10 10meg", f"wrdata {output} v(vout)",
                                   ".endc", ".end"]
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


def write_csv(path: Path, notes: list[str], columns: list[str], rows: list[dict]) -> None:
    with path.open("w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "" if row.get(key) is None else
                             (f"{row[key]:.6g}" if isinstance(row[key], float) else row[key]) for key in columns})


def plot(rows, figures, labels, ylabel, title, path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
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

def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m jialmeas.sweeps MODEL_RUN_FOLDER", file=sys.stderr)
        return 2
    source = Path(args[0]).resolve()
    try:
        record = json.loads((source / "params.json").read_text())
        params = {key: float(value) for key, value in record["params"].items()}
        vdd = float(record["vdd"])
        header, netlist = source / "header.spice", source / "cells.spice"
        cells = bench.read_subckts(netlist.read_text(errors="replace"))
        bench.check_model_build()
    except (OSError, ValueError, KeyError, bench.SimulationError) as problem:
        print(f"jialmeas.sweeps: {problem}", file=sys.stderr)
        return 1
    WORK.mkdir(parents=True, exist_ok=True)
    env = environment()

    decks, made = {}, []
    for ccol in COLUMN_LOADS:
        for load in LOADS:
            if load != STEP_FROM:
                decks[f"step_{load}_{ccol}"] = bench.model_step_deck(str(header), params, ccol,
                                                                     f"step_{load}_{ccol}.txt", high=load)
            decks[f"psrr_{load}_{ccol}"] = bench.model_psrr_deck(str(header), params, load, ccol,
                                                                  f"psrr_{load}_{ccol}.txt")
    decks["transistor_step"] = transistor_step_deck(str(header), str(netlist), cells, vdd, CHECK_COLUMN,
                                                    "transistor_step.txt")
    decks["transistor_psrr"] = transistor_psrr_deck(str(header), str(netlist), cells, vdd, CHECK_COLUMN,
                                                    "transistor_psrr.txt")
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
    notes = [f"made by make sweeps (python3 -m jialmeas.sweeps) at {made_at}",
             f"Verilog-A model with the parameters that the model bench fitted at {record.get('corner', '?')} "
             f"on the extracted core (signoff sim signoff/jial.toml model --corner tt)",
             f"VIN {vdd:g} V, {record.get('temp', '?')} C, load steps from {STEP_FROM}A with 1 us edges, "
             f"back after 40 us"]

    step_rows, psrr_rows = [], []
    for ccol in COLUMN_LOADS:
        for load in LOADS:
            if load != STEP_FROM:
                figures, status = measured(f"step_{load}_{ccol}", step_figures)
                step_rows.append({"iload_a": load, "ccol_f": ccol, **figures, "status": status})
            figures, status = measured(f"psrr_{load}_{ccol}", psrr_figures)
            psrr_rows.append({"iload_a": load, "ccol_f": ccol, **figures, "status": status})
    write_csv(DOC / "model_loadstep.csv", notes,
              ["iload_a", "ccol_f", "undershoot_mv", "overshoot_mv", "settle_us", "status"], step_rows)
    write_csv(DOC / "model_psrr.csv", notes, ["iload_a", "ccol_f", "psrr_1k_db", "psrr_100k_db", "status"],
              psrr_rows)
    made += ["doc/model_loadstep.csv", "doc/model_psrr.csv"]

    title = f"Verilog-A model, parameters fitted at {record.get('corner', '?')}, make sweeps at {made_at}"
    plot(step_rows, ["undershoot_mv", "overshoot_mv"], ["undershoot", "overshoot"], "output step (mV)",
         title, DOC / "model_loadstep.png")
    plot(psrr_rows, ["psrr_1k_db", "psrr_100k_db"], ["1 kHz", "100 kHz"], "PSRR (dB)", title,
         DOC / "model_psrr.png")
    made += ["doc/model_loadstep.png", "doc/model_psrr.png"]

    # one point of each sweep against the extracted regulator at the same corner
    transistor_step, step_status = measured("transistor_step", step_figures)
    transistor_psrr, psrr_status = measured("transistor_psrr", psrr_figures)
    model_step = next(row for row in step_rows if row["iload_a"] == CHECK_LOAD and row["ccol_f"] == CHECK_COLUMN)
    model_psrr = next(row for row in psrr_rows if row["iload_a"] == CHECK_LOAD and row["ccol_f"] == CHECK_COLUMN)
    check_rows = []
    for name, unit, model_row, reference, status in (
            ("undershoot_mv", "mV", model_step, transistor_step, step_status),
            ("overshoot_mv", "mV", model_step, transistor_step, step_status),
            ("settle_us", "us", model_step, transistor_step, step_status),
            ("psrr_1k_db", "dB", model_psrr, transistor_psrr, psrr_status),
            ("psrr_100k_db", "dB", model_psrr, transistor_psrr, psrr_status)):
        model_value, transistor_value = model_row.get(name), reference.get(name)
        both = model_value is not None and transistor_value is not None
        check_rows.append({"figure": name, "unit": unit, "model": model_value,
                           "transistors": transistor_value,
                           "difference": model_value - transistor_value if both else None,
                           "status": status if both or status != "ok" else "failed: a figure is missing"})
    write_csv(DOC / "model_check.csv",
              notes[:2] + [f"one point of each sweep ({STEP_FROM}A to {CHECK_LOAD}A step and PSRR at "
                           f"{CHECK_LOAD}A, {CHECK_COLUMN} F of column load) against the extracted regulator "
                           "at the same corner; difference is model less transistors"],
              ["figure", "unit", "model", "transistors", "difference", "status"], check_rows)
    made.append("doc/model_check.csv")

    failures = [row for row in step_rows + psrr_rows + check_rows if row["status"] != "ok"]
    print(f"wrote {', '.join(made)}; {len(failures)} failed points")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
