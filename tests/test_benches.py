import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# replica subcircuit in benches/sense.inc, and the cell and device it stands for
REPLICAS = [("sense_mn1", "jial_bias", "XMN1"),
            ("sense_tail", "jial_ota", "XM5"),
            ("sense_m4", "jial_ota", "XM4"),
            ("sense_optail", "jial_opamp", "XM5"),
            ("sense_rd", "jial_opamp", "XRD"),
            ("sense_injtail", "jial_opamp", "XM10")]


def sizes(line):
    return {key: value for key, value in re.findall(r"\b(w|l|ng)=(\S+)", line)}


def subckt_lines(path, name):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise AssertionError(f"no .subckt {name} in {path}")


@pytest.mark.parametrize("replica, cell, device", REPLICAS)
def test_replica_matches_its_device(replica, cell, device):
    netlist = ROOT / "build" / f"{cell}.spice"
    assert netlist.is_file(), "run make netlists first"
    original = [line for line in subckt_lines(netlist, cell) if line.split()[0] == device]
    copy = [line for line in subckt_lines(ROOT / "benches" / "sense.inc", replica)
            if line.split()[0].lower() in ("xm", "xr")]
    assert len(original) == 1 and len(copy) == 1
    assert sizes(copy[0]) == sizes(original[0])
    resistor = copy[0].split()[0].lower() == "xr"
    assert set(sizes(copy[0])) == ({"w", "l"} if resistor else {"w", "l", "ng"})


def test_subckt_lines_rejects_missing(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(".subckt a p\nx1 p q\n.ends\n")
    assert subckt_lines(path, "a") == ["x1 p q"]
    with pytest.raises(AssertionError):
        subckt_lines(path, "nokit")


def instance_lines(lines):
    """Instance and wire-load lines, lower case, with the subcircuit's port names as the bench's nodes."""
    ports = {"VIN": "vin", "VSS": "0", "VREF": "vref", "VOUT": "vout", "FB": "fb", "GATE": "gate", "PD": "pd",
             "NB": "nb"}
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() in "xc":
            kept.append(" ".join(ports.get(word, word).lower() for word in words))
    return sorted(kept)


def test_bench_regulator_is_jial_ldo():
    ldo = subckt_lines(ROOT / "spice" / "jial_ldo.spice", "jial_ldo")
    bench = (ROOT / "benches" / "regulator.inc").read_text().splitlines()
    assert instance_lines(bench) == instance_lines(ldo)
    assert len(instance_lines(bench)) == 9


def test_erramp_bench_takes_out_the_output_admittance(tmp_path):
    """benches/erramp.sp on linear stand-ins: its two runs give the core's own Gm(f)."""
    import shutil
    import subprocess
    import numpy as np
    from jialmeas import measure as m
    assert shutil.which("ngspice"), "ngspice is missing"
    deck = (ROOT / "benches" / "erramp.sp").read_text().splitlines()
    stubs = ROOT / "tests" / "cases" / "erramp_stubs.spice"
    deck.insert(1, f".include {stubs}")
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    f, (gm,) = m.read_complex(tmp_path / "gm.txt", 1)
    known = 40e-6 / (1 + 1j * f / 2e6)
    ratio = gm / known
    assert np.max(np.abs(np.abs(ratio) - 1)) < 1e-3
    assert np.max(np.abs(ratio - ratio[0])) < 1e-3
