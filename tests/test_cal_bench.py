# ============================================================================
# tests/test_cal_bench.py          the cal bench's own helpers, without ngspice
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cal.py"
spec = importlib.util.spec_from_file_location("cal_bench", SCRIPT)
cal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cal)


def header(tmp_path, library):
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.lib /kit/models/cornerMOSlv.lib {library}\n"
                    f".lib /kit/models/cornerRES.lib res_typ\n.option seed=3\n.param vdd=1.2\n")
    return path


@pytest.mark.parametrize("library, sample", [("mos_tt", False), ("mos_tt_mismatch", True),
                                             ("mos_ss_mismatch", True), ("mos_mismatch_tt", False)])
def test_mismatch_sample_is_read_from_the_header(tmp_path, monkeypatch, library, sample):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path, library)))
    assert cal.mismatch_sample() is sample


def test_nodeset_lines_carry_each_voltage(tmp_path):
    from sbq.nodes import write_nodeset
    path = write_nodeset(tmp_path / "op_lp.nodeset", {"v(out)": 0.6, "v(xdut.xbq.v1)": -0.001})
    assert path.read_text() == ".nodeset v(out) = 0.6\n.nodeset v(xdut.xbq.v1) = -0.001\n"
