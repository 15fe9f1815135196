#!/usr/bin/env python3
# ============================================================================
# scripts/typical_code.py          writes the typical calibrated code constants
# ============================================================================
"""typical_code.py BENCH_FOLDER TARGET

Reads the cal bench's runs at the typical corner, 27 C and 70 C, under BENCH_FOLDER (the
folders tt_temp_27.0 and tt_temp_70.0 that `signoff sim ... cal --corner tt --at temp=27,70`
leaves, or tt_temp_27, tt_temp_70 and tt), and writes the code each held into TARGET as typical_code and typical_code_70.
A run's temperature is read from its own header, not from its folder's name; a missing run,
a run without a code, or two runs at one temperature fail (sbq.typical).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sbq.typical import TEMPERATURES, CodeError, inc_text, typical_codes  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        codes = typical_codes(argv[0])
    except CodeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(inc_text(codes))
    for name in TEMPERATURES.values():
        print(f"{name} = {codes[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
