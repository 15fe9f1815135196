#!/usr/bin/env python3
# ============================================================================
# scripts/plot_datasheet.py        datasheet plots and passband table
# ============================================================================
# scripts/plot_datasheet.py SPEC_FOLDER DOC_FOLDER
#
# SPEC_FOLDER is a sign-off run's spec folder (build/signoff/shelfbiquad/spec):
# cal/<corner>/ac_*.dat and command.log, noise/tt_temp_{27,70}/noise_density.dat.
# Writes DOC_FOLDER/modes_tt.png and DOC_FOLDER/noise_tt.png, and prints the
# passband level of each mode at each corner as a Markdown table.
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sbq import datasheet, measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def printed(log, name):
    return datasheet.printed(Path(log).read_text(), name)


def plot_modes(cal, target):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=80, sharex=True)
    for mode in measure.MODES:
        f, h = measure.read_ac(cal / f"ac_{mode}.dat")
        gain.semilogx(f, 20 * np.log10(np.abs(h)), label=mode.upper())
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(h))), label=mode.upper())
    gain.set_ylim(-50, 10)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7, ncol=5)
    for axis in (gain, phase):
        axis.grid(alpha=0.3)
    code = int(printed(cal / "command.log", "code"))
    fp = printed(cal / "command.log", "fp_khz")
    figure.suptitle(f"Five modes after calibration at tt (code {code}, fp {fp:.2f} kHz)\n"
                    "cal bench, conveyors extracted, other cells schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def plot_noise(noise, target):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    for temp in (27, 70):
        folder = noise / f"tt_temp_{temp}"
        f, v = datasheet.read_density(folder / "noise_density.dat")
        total = datasheet.integrated_uvrms(f, v, f[0], f[-1])
        code = int(printed(folder / "run.log", "code"))
        axis.loglog(f, 1e9 * v, label=f"{temp} C, code {code}: {total:.1f} uVrms over the sweep")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    axis.set_title("LP output noise density at tt\n"
                   "noise bench (.noise), conveyors extracted, other cells schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def passband_table(spec):
    lines = ["| corner | code | fp (kHz) | LP | HP | iBP | BR | AP |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        cal = spec / "cal" / corner
        fp = 1e3 * printed(cal / "command.log", "fp_khz")
        code = int(printed(cal / "command.log", "code"))
        levels = []
        for mode in measure.MODES:
            f, h = measure.read_ac(cal / f"ac_{mode}.dat")
            levels.append(f"{datasheet.passband_db(mode, f, h, fp):+.2f} dB")
        lines.append(f"| {corner} | {code} | {fp / 1e3:.3f} | " + " | ".join(levels) + " |")
    return "\n".join(lines)


def main(spec_folder, doc_folder):
    spec, doc = Path(spec_folder), Path(doc_folder)
    plot_modes(spec / "cal" / "tt", doc / "modes_tt.png")
    plot_noise(spec / "noise", doc / "noise_tt.png")
    print(passband_table(spec))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__ or "usage: scripts/plot_datasheet.py SPEC_FOLDER DOC_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
