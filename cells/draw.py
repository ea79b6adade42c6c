"""Write an xschem schematic from a cell description (.cell)."""

import sys
from pathlib import Path

SYMBOLS = {
    "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "sg13_hv_nmos",
             {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "sg13_hv_pmos",
             {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
    "rhigh": ("sg13g2_pr/rhigh.sym", "rhigh", {"P": (0, -30), "M": (0, 30)}),
    "cmim": ("sg13g2_pr/cap_cmim.sym", "cap_cmim", {"P": (0, -30), "M": (0, 30)}),
}
PIN_SYMBOLS = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}
COLUMNS = 4
PITCH_X = 360
PITCH_Y = 200


def parse(text):
    """Return (title, pins, devices) of a .cell text."""
    title, pins, devices = "", [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line, _, comment = raw.partition(";")
        line, comment = line.strip(), comment.strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "title":
            title = line[len("title"):].strip()
        elif words[0] == "pins":
            for word in words[1:]:
                name, _, direction = word.partition(":")
                if direction not in PIN_SYMBOLS:
                    raise ValueError(f"line {number}: pin {word} needs :i, :o or :io")
                pins.append((name, direction))
        else:
            name, kind = words[0], words[1]
            if kind not in SYMBOLS:
                raise ValueError(f"line {number}: unknown device kind {kind}")
            params, nets = {}, {}
            for word in words[2:]:
                key, sep, value = word.partition("=")
                if not sep:
                    raise ValueError(f"line {number}: {word} is not key=value")
                if key in SYMBOLS[kind][2]:
                    nets[key] = value
                else:
                    params[key] = value
            missing = set(SYMBOLS[kind][2]) - set(nets)
            if missing:
                raise ValueError(f"line {number}: {name} leaves {sorted(missing)} open")
            devices.append((name, kind, params, nets, comment))
    return title, pins, devices


def attributes(name, kind, params):
    symbol, model, _ = SYMBOLS[kind]
    fields = {"name": name}
    if kind in ("nmos", "pmos"):
        fields.update(w=params.pop("w"), l=params.pop("l"), ng=params.pop("ng", "1"),
                      m="1", model=model, spiceprefix="X")
    elif kind == "rhigh":
        fields.update(w=params.pop("w"), l=params.pop("l"), model=model, body=params.pop("body", "VSS"),
                      spiceprefix="X", b=params.pop("b", "0"), m="1")
    else:
        fields.update(model=model, w=params.pop("w"), l=params.pop("l"), m="1", spiceprefix="X")
    if params:
        raise ValueError(f"{name}: unused parameters {sorted(params)}")
    return "\n".join(f"{key}={value}" for key, value in fields.items())


def render(title, pins, devices, source):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{Generated from {source} by cells/draw.py}} 0 -160 0 0 0.3 0.3 {{}}")
    if title:
        out.append(f"T {{{title}}} 0 -120 0 0 0.4 0.4 {{}}")
    label = 0
    for index, (name, direction) in enumerate(pins):
        out.append(f"C {{{PIN_SYMBOLS[direction]}}} -200 {index * 40} 0 0 {{name=p{index} lab={name}}}")
    for index, (name, kind, params, nets, comment) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X + 100
        y = (index // COLUMNS) * PITCH_Y
        symbol = SYMBOLS[kind][0]
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(name, kind, dict(params))}}}")
        for pin, (dx, dy) in SYMBOLS[kind][2].items():
            label += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={nets[pin]}}}")
        if comment:
            text = comment.replace("{", "(").replace("}", ")")
            out.append(f"T {{{text}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main(argv):
    for path in map(Path, argv):
        title, pins, devices = parse(path.read_text())
        path.with_suffix(".sch").write_text(render(title, pins, devices, path.name))


if __name__ == "__main__":
    main(sys.argv[1:])
