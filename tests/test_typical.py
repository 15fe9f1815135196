# ============================================================================
# tests/test_typical.py            the typical code constants, written and read back
# ============================================================================
import pytest

from sbq import typical


def test_written_constants_read_back(tmp_path):
    path = tmp_path / "typical_code.inc"
    path.write_text(typical.inc_text({"typical_code": 22, "typical_code_70": 25}))
    assert typical.typical_code("typical_code", path) == 22
    assert typical.typical_code("typical_code_70", path) == 25


def test_the_project_constants_are_codes():
    for name in typical.TEMPERATURES.values():
        assert 0 <= typical.typical_code(name) <= 63


def test_reader_keeps_sign_and_scale(tmp_path):
    path = tmp_path / "typical_code.inc"
    path.write_text(".param typical_code = 21\n.param typical_code_70 = 24\n")
    code = typical.typical_code(path=path)
    assert code == 21
    assert not code == -21
    assert not code == 42


@pytest.mark.parametrize("text", [".param typical_code_70 = 24\n", ".param typical_code = -21\n",
                                  "* .param typical_code = 21\n"])
def test_missing_or_unread_constant_fails(tmp_path, text):
    path = tmp_path / "typical_code.inc"
    path.write_text(text)
    with pytest.raises(typical.CodeError, match="holds no typical_code"):
        typical.typical_code(path=path)


def test_code_of_a_run_keeps_sign_and_scale(tmp_path):
    (tmp_path / "header.spice").write_text(".lib /kit/models/cornerMOSlv.lib mos_tt\n.temp 27\n")
    (tmp_path / "command.log").write_text("code = 22\ncode_drift = -1\n")
    temp, code = typical.run_code(tmp_path)
    assert (temp, code) == (27.0, 22)
    assert not code == -22
    assert not code == 44
