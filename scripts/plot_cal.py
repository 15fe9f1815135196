#!/usr/bin/env python3
# ============================================================================
# scripts/plot_cal.py              calibration and mode plots of one cal run
# ============================================================================
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sbq import measure  # noqa: E402


def main(run_folder, target):
    folder = Path(run_folder)
    data = measure.read_columns(folder / "cal_tran.dat", 16)
    t = data[:, 0] * 1e3
    out = data[:, 1]
    done = data[:, 3]
    vdd = max(done.max(), 1.0)
    code = sum(((data[:, 5 + 2 * k] > vdd / 2) * (1 << k)) for k in range(6))

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=80)
    top.plot(t, 1e3 * (out - np.median(out)), lw=0.6)
    top.set_ylabel("OUT (mV)")
    middle.step(t, code, where="post")
    middle.plot(t, 63 * (done > vdd / 2), lw=0.8, ls="--", label="DONE")
    middle.set_ylabel("code")
    middle.set_xlabel("time (ms)")
    middle.legend(loc="lower right")
    for mode in measure.MODES:
        f, h = measure.read_ac(folder / f"ac_{mode}.dat")
        bottom.semilogx(f, 20 * np.log10(np.abs(h)), label=mode.upper())
    bottom.set_ylim(-50, 10)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("gain (dB)")
    bottom.legend(fontsize=7, ncol=5)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    figure.suptitle("sbq_top at tt: calibration and released modes (conveyors extracted, other cells schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
