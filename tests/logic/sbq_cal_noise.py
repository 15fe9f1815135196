#!/usr/bin/env python3
# ============================================================================
# sbq_cal_noise.py                 calibration with decision noise, model
# ============================================================================
"""One calibration a seed of the logic around the biquad model, with gaussian noise held for
each decision at the detector's latch input (ngspice trrandom, seeded). Prints each seed's held
code and fp error, then their spread. Exits non-zero when a run can't be made or ends without
DONE."""

import argparse
import math
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sbq_cal_model as bench  # noqa: E402
from sbq_cal_model import F_REF, FIRST_RISE, MAX_CYCLES, PERIOD, ROOT, runner  # noqa: E402

# the typical code at 27 C, with the reference midway in its step
CODE = 22
MODE = 0b001


def fp_error_pct(params, code, shift_pct):
    """fp of the model's node equations at the held code against the reference, percent (the
    low-pass fit of the model reads about 15% lower at every code)."""
    return (bench.held_fp(params, code, shift_pct) / F_REF - 1) * 100


def spread(errors):
    """Least, greatest, mean and sample standard deviation of the fp errors, percent."""
    if len(errors) < 2:
        raise ValueError("a spread needs two runs at least")
    return min(errors), max(errors), statistics.mean(errors), statistics.stdev(errors)


def one_run(folder, params, shift, sigma, seed):
    run = folder / f"seed{seed}"
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "sbq_cal.vvp", run / "sbq_cal.vvp")
    runner.spiceinit(run, extra=[f"osdi '{folder / 'sbq_biquad.osdi'}'"])

    # a new value 10 us after each strobe's window opens, held for one period
    noise = (f"vnoise vnoise 0 dc 0 trrandom(2 {PERIOD:.9g} "
             f"{FIRST_RISE + bench.lag(params) + 10e-6:.9g} {sigma:.6g} 0)")
    en = [(bench.falling(1) + 0.37 * PERIOD, 1)]
    checks = [(bench.falling(1 + MAX_CYCLES) + 0.25 * PERIOD, "held", "held")]
    stop = bench.falling(2 + MAX_CYCLES)
    # rndseed in .spiceinit does not repeat trrandom's draws; setseed and a reset do
    text = bench.deck(runner.KIT, params, shift, 0.0, MODE, en, checks, stop, noise,
                      control=(f"setseed {seed}", "reset"))
    log = runner.ngspice(run, "noise.sp", text, timeout=600, forgiven=runner.REVERSAL)

    bits = {signal: bench.level(log, f"c0_{signal}") for signal in bench.SIGNALS}
    if None in bits.values() or bits["done"] != 1:
        raise RuntimeError(f"seed {seed}: no held code ({bits})")
    return sum(bits[f"code{k}"] << k for k in range(6))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--sigma-mv", type=float, required=True,
                        help="rms noise of one decision at the latch input, mV")
    parser.add_argument("--seeds", type=int, default=50)
    options = parser.parse_args()

    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = bench.model_parameters(bench.MODEL.read_text())
    subprocess.run(["openvaf", "-o", str(folder / "sbq_biquad.osdi"), str(bench.MODEL)], check=True,
                   stdout=subprocess.DEVNULL)
    subprocess.run(["iverilog", "-g2012", "-s", "sbq_cal_cosim", "-o", str(folder / "sbq_cal.vvp"),
                    str(ROOT / "rtl" / "sbq_cal_cosim.sv"), str(ROOT / "rtl" / "sbq_cal.sv")], check=True)

    shift = bench.centred_shift(params, CODE)
    quiet, _margin = bench.search(params, shift, 0.0)
    print(f"noiseless code {quiet}, fp error {fp_error_pct(params, quiet, shift):+.3f}%")

    errors = []
    for seed in range(1, options.seeds + 1):
        code = one_run(folder, params, shift, options.sigma_mv * 1e-3, seed)
        error = fp_error_pct(params, code, shift)
        errors.append(error)
        print(f"seed {seed}: code {code}, fp error {error:+.3f}%", flush=True)

    least, greatest, mean, sigma = spread(errors)
    print(f"decision noise {options.sigma_mv:.3f} mVrms, {len(errors)} seeds")
    print(f"fp_err_min_pct = {least:.3f}")
    print(f"fp_err_max_pct = {greatest:.3f}")
    print(f"fp_err_mean_pct = {mean:.3f}")
    print(f"fp_err_sigma_pct = {sigma:.3f}")
    print(f"fp_err_3sigma_pct = {abs(mean) + 3 * sigma:.3f}")


if __name__ == "__main__":
    main()
