"""Draw the regulator's main curves from the run folders of `signoff run signoff/jial.toml`."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jialmeas import measure  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "jial" / "spec"
CORNERS = ("tt", "slow", "fast")
SIZE = (6.4, 4.0)


def finish(figure, axis, title, name, ncol=2):
    axis.legend(fontsize=7, ncol=ncol)
    axis.set_title(f"{title} (extracted core, signoff run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=90)


def loop_gain():
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner in CORNERS:
        for load in ("50u", "5m"):
            folder = RUNS / "loop" / f"{corner}_ccol_100p_iload_{load}"
            f, (v1, i1, v2, i2) = measure.read_complex(folder / "tian.txt", 4)
            loop = measure.tian_loop_gain(v1, i1, v2, i2)
            label = f"{corner}, {load}A"
            gain.semilogx(f, 20 * np.log10(np.abs(loop)), label=label)
            phase.semilogx(f, measure.unwrapped_phase_deg(loop), label=label)
    gain.set_ylabel("|T| (dB)")
    gain.set_ylim(-60, 180)
    phase.set_ylabel("phase of T (deg)")
    phase.set_ylim(-360, 0)
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(1, 1e8)
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    finish(figure, gain, "Loop gain, 400 pF", "loop_gain.png", ncol=3)


def output_transient(bench, start, xlabel, xlim, title, name, cases=None):
    """VOUT of each corner and case (run folder suffix, label); start(t, second) gives the time
    origin. The cases default to 400 pF at 50 uA and 5 mA."""
    cases = cases or (("ccol_100p_iload_50u", "50uA"), ("ccol_100p_iload_5m", "5mA"))
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for suffix, label in cases:
            folder = RUNS / bench / f"{corner}_{suffix}"
            t, (vout, second) = measure.read_real(folder / f"{bench}.txt", 2)
            axis.plot((t - start(t, second)) * 1e6, vout, label=f"{corner}, {label}")
    axis.axhspan(2.496 * 0.99, 2.496 * 1.01, color="0.85")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("VOUT (V)")
    axis.set_xlim(*xlim)
    axis.grid(True, alpha=0.3)
    finish(figure, axis, title, name)


def startup():
    output_transient("startup", lambda t, _: 0.0, "time (us)", (0, 100),
                     "Start-up from a 10 us supply ramp with VREF present, 400 pF", "startup.png")


def supply_rejection():
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for load in ("50u", "5m"):
            folder = RUNS / "psrr" / f"{corner}_ccol_100p_iload_{load}"
            f, (vout,) = measure.read_complex(folder / "psrr.txt", 1)
            axis.semilogx(f, -20 * np.log10(np.abs(vout)), label=f"{corner}, {load}A")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, axis, "Supply rejection, 400 pF", "psrr.png")


def load_step():
    output_transient("loadstep", lambda t, _: 0.0, "time (us)", (0, 90),
                     "Load 50 uA to 5 mA and back, 1 us edges",
                     "loadstep.png", cases=(("ccol_0", "300 pF"), ("ccol_100p", "400 pF")))


def supply_step():
    output_transient("vinstep", lambda t, _: 0.0, "time (us)", (0, 90),
                     "VIN 3.0 V to 3.3 V and back, 1 us edges, 300 pF",
                     "vinstep.png", cases=(("iload_50u", "50uA"), ("iload_5m", "5mA")))


def wakeup():
    output_transient("wakeup", lambda t, pd: measure.pd_edges(t, pd)[1], "time after PD falls (us)",
                     (-5, 80), "Wake-up after 50 us of power-down, 400 pF", "wakeup.png")


if __name__ == "__main__":
    loop_gain()
    startup()
    supply_rejection()
    wakeup()
    load_step()
    supply_step()
