import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))

import draw  # noqa: E402

CELLS = ["jial_ota", "jial_opamp", "jial_bias", "jial_pass", "jial_divider", "jial_cout"]
PIN_ORDER = {"nmos": "DGSB", "pmos": "DGSB", "rhigh": "PM", "cmim": "PM"}


def netlist_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            devices[words[0][1:]] = words[1:]
    return devices


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_description(cell):
    title, pins, devices = draw.parse((ROOT / "cells" / f"{cell}.cell").read_text())
    netlist = ROOT / "build" / f"{cell}.spice"
    assert netlist.is_file(), "run make netlists first"
    header = [line for line in netlist.read_text().splitlines() if line.startswith(".subckt")]
    assert header == [f".subckt {cell} " + " ".join(name for name, _ in pins)]

    built = netlist_devices(netlist)
    assert sorted(built) == sorted(name for name, *_ in devices)
    for name, kind, params, nets, _ in devices:
        words = built[name]
        count = len(PIN_ORDER[kind])
        assert words[:count] == [nets[pin] for pin in PIN_ORDER[kind]], name
        assert f"w={params['w']}" in words and f"l={params['l']}" in words, name


def test_no_multiplier_above_one():
    for cell in CELLS:
        for words in netlist_devices(ROOT / "build" / f"{cell}.spice").values():
            assert "m=1" in words


def test_gate_lengths():
    shortest = {"nmos": 0.6, "pmos": 0.5}  # 3.3 V of VGS, and the kit's cells stop at 10 um
    for cell in CELLS:
        _, _, devices = draw.parse((ROOT / "cells" / f"{cell}.cell").read_text())
        for name, kind, params, _, _ in devices:
            if kind in shortest:
                length = float(params["l"].rstrip("u"))
                assert shortest[kind] <= length <= 10, f"{cell} {name}"


@pytest.mark.parametrize("text, message", [
    ("pins A:x\n", "needs :i, :o or :io"),
    ("M1 bjt D=a\n", "unknown device kind"),
    ("M1 nmos w=1u l=1u D=a G=b S=c\n", "leaves ['B'] open"),
    ("M1 nmos w=1u l=1u D=a G=b S=c B=d oops\n", "is not key=value"),
])
def test_parse_rejects(text, message):
    with pytest.raises(ValueError, match=message.replace("[", r"\[").replace("]", r"\]")):
        draw.parse(text)


def test_render_labels_every_terminal():
    _, pins, devices = draw.parse("pins A:i Y:o\nM1 nmos w=1u l=1u D=Y G=A S=VSS B=VSS ; pull-down\n")
    text = draw.render("", pins, devices, "x.cell")
    assert text.count("lab_pin.sym") == 4
    assert "lab=Y" in text and "lab=A" in text and "pull-down" in text


def test_arrays_are_current():
    before = {name: (ROOT / "cells" / name).read_text() for name in ("jial_divider.cell", "jial_cout.cell")}
    subprocess.run([sys.executable, str(ROOT / "cells" / "arrays.py")], check=True)
    after = {name: (ROOT / "cells" / name).read_text() for name in before}
    assert before == after
