from __future__ import annotations

import argparse
import csv
import hashlib
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_RUNS = ("build/signoff/jial/spec", "build/signoff/jial_core/spec")
OUTPUT = "doc/datasheet_tables.rst"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class InputError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    figure: str
    locked: bool
    source: str
    limit: str = ""
    unit: str = ""
    status: str = "not measured"
    values: list[tuple[str, float]] = field(default_factory=list)
    run: str = ""


@dataclass
class Run:
    key: str
    command: str
    verdict: str
    digest: str
    config: str


# READING

def read_table(path: Path) -> list[dict[str, str]]:
    """Rows of a spec/table.md, as dictionaries keyed by its header."""
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    cells = [split_markdown(line) for line in lines if line.strip()]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not all(re.fullmatch(r"-{3,}", c) for c in cells[1]):
        raise InputError(f"{path}: not a spec table (header {cells[0] if cells else 'missing'})")
    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise InputError(f"{path}:{number}: {len(row)} cells, expected {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def split_markdown(line: str) -> list[str]:
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return [line]
    parts = re.split(r"(?<!\\)\|", line[1:-1])
    return [part.strip().replace(r"\|", "|") for part in parts]


def read_values(path: Path) -> dict[str, list[tuple[str, float]]]:
    """Values of a spec/values.csv by row name, in the order written."""
    try:
        with path.open(newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{path}: not a values file (header {lines[0] if lines else 'missing'})")
    values: dict[str, list[tuple[str, float]]] = {}
    units: dict[str, str] = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise InputError(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {text!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise InputError(f"{path}:{number}: not a finite number: {text!r}")
        if units.setdefault(name, unit) != unit:
            raise InputError(f"{path}:{number}: row {name} changes its unit")
        values.setdefault(name, []).append((where, value))
    return values


def read_config(path: Path) -> tuple[dict, set[str]]:
    """A sign-off configuration with its included files, and the names of the rows that were included."""
    try:
        settings = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    included = set()
    for name in [settings.pop("include")] if isinstance(settings.get("include"), str) else settings.pop("include", []):
        other, _ = read_config(Path(name))
        included |= {row["name"] for row in other.get("spec", [])}
        for key, value in other.items():
            if isinstance(value, list) and isinstance(settings.get(key), list):
                settings[key] = value + settings[key]
            else:
                settings.setdefault(key, value)
    return settings, included


def describe_run(folder: Path, key: str) -> tuple[Run, Path]:
    """The command that made a spec folder, and its configuration file."""
    name = folder.resolve().parent.name
    config_name, _, benches = name.partition(".sim.")
    config = Path("signoff") / f"{config_name}.toml"
    if benches:
        command = f"signoff sim signoff/{config_name}.toml {benches.replace('+', ' ')}"
        verdict = "not a sign-off"
    else:
        command = f"signoff run signoff/{config_name}.toml"
        report = folder.parent / "report.json"
        try:
            verdict = "verdict " + json.loads(report.read_text())["verdict"]
        except (OSError, ValueError, KeyError) as error:
            raise InputError(f"{report}: no verdict ({error})") from None
    try:
        digest = hashlib.sha256((folder / "values.csv").read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise InputError(f"{folder}/values.csv: {error}") from None
    return Run(key, command, verdict, digest, str(config)), config


# JOINING

def source_of(settings: dict, figure: str) -> str:
    bench_name = figure.split(".")[0]
    bench = next((one for one in settings.get("bench", []) if one.get("name") == bench_name), {})
    if bench_name == "model":
        return "model"
    if "command" in bench and (settings.get("kind") == "analog" or not bench.get("cell")):
        return "layout"
    layouts = settings.get("library", {}).get("layout") or any("layout" in cell for cell in settings.get("cell", []))
    return "extracted core" if layouts else "schematic"


def load_run(folder: Path, key: str) -> tuple[Run, list[Row]]:
    run, config = describe_run(folder, key)
    settings, included = read_config(config)
    table = read_table(folder / "table.md")
    values = read_values(folder / "values.csv")
    by_label = {}
    for spec in settings.get("spec", []):
        by_label[spec.get("about") or spec["name"]] = spec

    rows = []
    for line in table:
        spec = by_label.get(line["Row"])
        if spec is None:
            raise InputError(f"{folder}/table.md: row {line['Row']!r} is in no row of {run.config}")
        row = Row(spec["name"], line["Row"], spec["figure"], spec["name"] in included,
                  source_of(settings, spec["figure"]), line["Limit"], line["Unit"])
        row.values = values.pop(row.name, [])
        if bool(row.values) != bool(line["Worst"]):
            raise InputError(f"{folder}: row {row.name} has values in one file and not in the other")
        if row.values:
            check_extremes(folder, row, line)
            row.status = status_of(line["Status"])
            row.run = key
        rows.append(row)
    if values:
        raise InputError(f"{folder}/values.csv: rows {', '.join(values)} are not in table.md")
    return run, rows


def check_extremes(folder: Path, row: Row, line: dict[str, str]) -> None:
    numbers = [value for _, value in row.values]
    for word, value in (("Least", min(numbers)), ("Greatest", max(numbers))):
        if f"{value:.5g}" != line[word]:
            raise InputError(f"{folder}: row {row.name} has {word.lower()} {line[word]} in table.md "
                             f"and {value:.5g} in values.csv")


def status_of(text: str) -> str:
    stretch = " (stretch)" if text.endswith("(stretch)") else ""
    if text.startswith("met"):
        return "met" + stretch
    if text.startswith("missed"):
        return "unmet" + stretch
    raise InputError(f"unknown status {text!r}")


def merge(loaded: list[tuple[Run, list[Row]]]) -> dict[str, list[Row]]:
    """Rows by configuration; a row comes from the first run that measured it."""
    merged: dict[str, dict[str, Row]] = {}
    for run, rows in loaded:
        kept = merged.setdefault(run.config, {})
        for row in rows:
            if row.name not in kept or (row.values and not kept[row.name].values):
                kept[row.name] = row
    return {config: list(rows.values()) for config, rows in merged.items()}


# WRITING

def number(value: float) -> str:
    return f"{value:.4g}"


def corner_of(where: str) -> str:
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def typical(row: Row) -> str:
    at_tt = sorted({number(value) for where, value in row.values if corner_of(where) == "tt"}, key=float)
    if not at_tt:
        return ""
    return at_tt[0] if len(at_tt) == 1 else f"{at_tt[0]} to {at_tt[-1]}"


def table(title: str, rows: list[Row]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 34 14 9 9 9 9 10 6", ""]
    heads = ["figure", "limit", "min", "typ (tt)", "max", "unit", "source, status", "run"]
    body = [heads]
    for row in rows:
        numbers = [value for _, value in row.values]
        body.append([
            row.about,
            row.limit,
            number(min(numbers)) if numbers else "",
            typical(row),
            number(max(numbers)) if numbers else "",
            row.unit,
            f"{row.source}, {row.status}",
            row.run,
        ])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines + [""]


def render(runs: list[Run], merged: dict[str, list[Row]]) -> str:
    made_from = "; ".join(f"{run.key}: {run.command}" for run in runs)
    lines = [f".. Generated by doc/datasheet_tables.py from {made_from}. Do not edit.", ""]
    for config, rows in merged.items():
        locked = [row for row in rows if row.locked]
        own = [row for row in rows if not row.locked]
        name = Path(config).stem
        if locked:
            lines += table(f"{name}, rows of the specification", locked)
        if own:
            lines += table(f"{name}, the project's own rows", own)
    lines += [".. list-table:: Runs", "   :header-rows: 1", "   :widths: 8 52 20 20", "",
              "   * - run", "     - command", "     - verdict", "     - values.csv sha256"]
    for run in runs:
        lines += [f"   * - {run.key}", f"     - ``{run.command}``", f"     - {run.verdict}",
                  f"     - {run.digest}"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from the spec tables of sign-off runs.",
                                     epilog="Paths are relative to the project's root, where it must run.")
    parser.add_argument("runs", nargs="*", default=list(DEFAULT_RUNS),
                        help="spec folders of sign-off runs, earlier ones first in a conflict")
    parser.add_argument("-o", "--output", default=OUTPUT)
    args = parser.parse_args(argv)

    try:
        loaded = [load_run(Path(folder), f"R{index}") for index, folder in enumerate(args.runs, start=1)]
    except InputError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    runs = [run for run, _ in loaded]
    Path(args.output).write_text(render(runs, merge(loaded)), encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
