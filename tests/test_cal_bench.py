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


def test_node_voltages_are_read(tmp_path):
    path = tmp_path / "op_lp.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n.ic v(xdut.vcm) = 0.5998\n"
                    ".ic v(xdut.xbq.v1) = -0.001\n")
    voltages = cal.node_voltages(path)
    assert voltages == {"v(vdd)": 1.2, "v(xdut.vcm)": 0.5998, "v(xdut.xbq.v1)": -0.001}
    # a sign or a factor of 2 in the reading would show here
    assert voltages["v(xdut.xbq.v1)"] < 0
    assert voltages["v(xdut.vcm)"] != pytest.approx(2 * 0.5998)


@pytest.mark.parametrize("text", ["", "* nothing\n", ".ic v(out) = -nan\n", ".ic v(out) = inf\n",
                                  ".ic v(out) 0.6\n", ".ic v(out) = 0.6 0.7\n"])
def test_node_voltages_refuse_what_they_cannot_read(tmp_path, text):
    path = tmp_path / "op_lp.ic"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        cal.node_voltages(path)


def test_node_voltages_refuse_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError):
        cal.node_voltages(tmp_path / "op_hp.ic")
