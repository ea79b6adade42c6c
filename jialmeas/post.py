from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from jialmeas import measure as m

Figures = dict[str, "float | None"]


def bench_loop(folder: Path) -> Figures:
    """tian.txt: v and i of the Tian probe's run 1, then of run 2."""
    f, (v1, i1, v2, i2) = m.read_complex(folder / "tian.txt", 4)
    T = m.tian_loop_gain(v1, i1, v2, i2)
    pm, gm, ugf = m.margins(f, T)
    return {"pm_deg": pm, "gm_db": gm, "ugf_hz": ugf,
            "pm_low_deg": m.low_phase_margin(f, T)}


def bench_load(folder: Path) -> Figures:
    """load.txt: v(vout) against the load current."""
    iload, (vout,) = m.read_real(folder / "load.txt", 1)
    return {"reg_pct": m.load_regulation_pct(iload, vout)}


def bench_line(folder: Path) -> Figures:
    """line.txt: v(vout) against VIN."""
    vin, (vout,) = m.read_real(folder / "line.txt", 1)
    return {"reg_pct_per_v": m.line_regulation_pct_per_v(vin, vout)}


def bench_dropout(folder: Path) -> Figures:
    """dropout.txt: v(vout) and v(vin) against the swept VIN."""
    sweep, (vout, vin) = m.read_real(folder / "dropout.txt", 2)
    return {"vdo_mv": m.dropout_mv(sweep, vout, vin)}


def bench_psrr(folder: Path) -> Figures:
    """psrr.txt: v(vout) for a 1 V AC on VIN."""
    f, (vout,) = m.read_complex(folder / "psrr.txt", 1)
    return {"psrr_1k_db": m.psrr_db(f, vout, m.F_PSRR_LOW),
            "psrr_100k_db": m.psrr_db(f, vout, m.F_PSRR_HIGH),
            "psrr_1m_db": m.psrr_db(f, vout, m.F_PSRR_TOP)}


def bench_iq(folder: Path) -> Figures:
    """iq.txt: i(vin) against time."""
    t, (i,) = m.read_real(folder / "iq.txt", 1)
    return {"iq_ua": m.mean_supply_current_ua(t, i)}


def bench_startup(folder: Path) -> Figures:
    """startup.txt: v(vout) and ibias of the ramp run; zero.txt: ibias from zero."""
    t, (vout, ibias) = m.read_real(folder / "startup.txt", 2)
    t_zero, (ibias_zero,) = m.read_real(folder / "zero.txt", 1)
    return m.startup_figures(t, vout, ibias, t_zero, ibias_zero)


def bench_erramp(folder: Path) -> Figures:
    """gm.txt: the error amplifier's output current for a 1 V AC input."""
    f, (gm,) = m.read_complex(folder / "gm.txt", 1)
    gm_fu_us, fz_hz = m.erramp_figures(f, gm)
    return {"gm_fu_us": gm_fu_us, "fz_hz": fz_hz}


def bench_recovery(folder: Path) -> Figures:
    """recovery.txt: v(vout) against time, VIN stepping up at T_VIN_STEP."""
    t, (vout,) = m.read_real(folder / "recovery.txt", 1)
    return {"recover_us": m.recovery_us(t, vout), "peak_mv": m.peak_after_mv(t, vout)}


def bench_loadstep(folder: Path) -> Figures:
    """loadstep.txt: v(vout) and the load current drawn from it against time."""
    t, (vout, iload) = m.read_real(folder / "loadstep.txt", 2)
    return m.load_step_figures(t, vout, iload)


def bench_vinstep(folder: Path) -> Figures:
    """vinstep.txt: v(vout) and v(vin) against time."""
    t, (vout, _) = m.read_real(folder / "vinstep.txt", 2)
    return m.supply_step_figures(t, vout)


def bench_wakeup(folder: Path) -> Figures:
    """wakeup.txt: v(vout) and v(pd) against time."""
    t, (vout, pd) = m.read_real(folder / "wakeup.txt", 2)
    return m.wakeup_figures(t, vout, pd)


def bench_pd(folder: Path) -> Figures:
    """pd.txt: i(vsup) and v(vout) against time, PD high throughout."""
    t, (i, vout) = m.read_real(folder / "pd.txt", 2)
    return m.powerdown_figures(t, i, vout)


def bench_noise(folder: Path) -> Figures:
    """noise.txt: output noise density at VOUT; rhigh.txt: a lone rhigh's output and input noise.

    The temperature for 4kT comes from SIGNOFF_TEMP.
    """
    f, (density,) = m.read_real(folder / "noise.txt", 1)
    figures = m.noise_figures(f, density)
    f_rhigh, (onoise, inoise) = m.read_real(folder / "rhigh.txt", 2)
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise ValueError("SIGNOFF_TEMP is not set, so 4kT is unknown")
    figures["rhigh_noise_ratio"] = m.rhigh_thermal_ratio(f_rhigh, onoise, inoise, float(temp))
    return figures


BENCHES = {
    "loop": bench_loop,
    "load": bench_load,
    "line": bench_line,
    "dropout": bench_dropout,
    "psrr": bench_psrr,
    "iq": bench_iq,
    "startup": bench_startup,
    "erramp": bench_erramp,
    "recovery": bench_recovery,
    "loadstep": bench_loadstep,
    "vinstep": bench_vinstep,
    "wakeup": bench_wakeup,
    "pd": bench_pd,
    "noise": bench_noise,
}


def format_number(value: float) -> str:
    """A plain decimal with seven significant digits and no exponent."""
    return np.format_float_positional(value, precision=7, unique=False,
                                      fractional=False, trim="-")


def report(figures: Figures) -> str:
    """`name = number` lines for the figures found (finite), in order."""
    return "".join(f"{name} = {format_number(value)}\n"
                   for name, value in figures.items()
                   if value is not None and math.isfinite(value))


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1 or args[0] not in BENCHES:
        print(f"usage: python3 -m jialmeas.post {{{','.join(BENCHES)}}}",
              file=sys.stderr)
        return 2
    bench = args[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"jialmeas.post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[bench](Path(folder))
    except (ValueError, OSError) as error:
        print(f"jialmeas.post {bench}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
