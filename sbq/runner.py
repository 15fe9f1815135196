# ============================================================================
# sbq/runner.py                    ngspice runs of the command benches
# ============================================================================
"""Writes and runs one ngspice deck of a command bench (cal, br), and reads the figures it prints.

A run fails (RuntimeError) on a non-zero exit, on an error line in its log, or on a figure it did
not print or printed as nan or inf: a check that can't run is never a pass.
"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Error lines of a log. A stalled transient ("Timestep too small") is one where a bench says so:
# the cal bench reads the stall from the log itself and names the instant.
ERRORS = r"Error|.*fatal"
STALL = r".*Timestep too small"

# The Icarus shim of d_cosim reports "time reversal" when the analog solver rejects a step after
# the logic has advanced to its end. The cal bench's logic acts only on CLK's falling edges and
# reads DEC there, so such a step (nanoseconds) cannot move a decision; that bench counts and
# prints them (reversals), and every other error still fails its run.
REVERSAL = re.compile(r"^Error: time reversal \([^)]*\) in Icarus Shim VPI!$")


def spiceinit(folder, extra=()):
    """FOLDER/.spiceinit: one thread, the kit's OSDI models, the project as source path; EXTRA
    lines after the first."""
    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", *extra, "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def includes(levels):
    """.include lines: the sign-off header and leaf netlist, the standard cells, then LEVELS
    (the project's netlists above the leaf cells, in order)."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {STDCELLS}"]
    return lines + [f".include {ROOT / 'cells' / (name + '.spice')}" for name in levels]


def error_lines(log, stall=True, forgiven=None):
    """The log's error lines; with STALL a stalled transient is one, and lines matching
    FORGIVEN are not."""
    pattern = f"^(?:{ERRORS}{'|' + STALL if stall else ''}).*$"
    return [line for line in re.findall(pattern, log, re.M | re.I)
            if forgiven is None or not forgiven.match(line)]


def ngspice(folder, name, text, timeout, stall=True, forgiven=None):
    """Writes TEXT to FOLDER/NAME, runs it in batch mode and writes its log beside it (NAME.log);
    returns the log, or fails on a non-zero exit or an error line (see error_lines)."""
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    errors = error_lines(log, stall, forgiven)
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit {result.returncode}"
        raise RuntimeError(f"{name}: {first}; see {folder / (name + '.log')}")
    return log


def reversals(log):
    """How many time reversals of the Icarus shim the log holds."""
    return sum(1 for line in log.splitlines() if REVERSAL.match(line))


def value(log, name):
    """The number printed as 'NAME = number' at a line's start; missing, nan or inf fails."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise RuntimeError(f"the run printed no {name}")
    number = float(match.group(1))
    if not math.isfinite(number):
        raise RuntimeError(f"the run printed {name} = {match.group(1)}")
    return number


def threshold(log):
    """The probe device's threshold shift (delvto, V) that the deck printed."""
    match = re.search(r"\[delvto\]\s*=\s*(\S+)", log)
    if not match:
        raise RuntimeError("the run printed no threshold of the probe device")
    return float(match.group(1))
