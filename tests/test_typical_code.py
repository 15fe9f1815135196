# ============================================================================
# tests/test_typical_code.py       typical code constants from cal runs
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "typical_code.py"
spec = importlib.util.spec_from_file_location("typical_code", SCRIPT)
typical_code = importlib.util.module_from_spec(spec)
spec.loader.exec_module(typical_code)
CodeError = typical_code.CodeError


def run(folder, name, temp, code, corner="tt"):
    path = folder / name
    path.mkdir(parents=True)
    (path / "header.spice").write_text(
        f"* {corner}\n.lib /kit/models/cornerMOSlv.lib mos_{corner}\n.option seed=1\n.temp {temp}\n.param vdd=1.2\n")
    (path / "command.log").write_text(f"fp_khz = 20.1\ncode = {code}\ncycles = 19.0\n")
    return path


def test_both_codes_are_written(tmp_path):
    run(tmp_path, "tt_temp_27", 27, 23)
    run(tmp_path, "tt_temp_70", 70, 26)
    target = tmp_path / "typical_code.inc"
    assert typical_code.main([str(tmp_path), str(target)]) == 0
    text = target.read_text()
    assert ".param typical_code = 23\n" in text
    assert ".param typical_code_70 = 26\n" in text


def test_folders_of_a_temperature_sweep(tmp_path):
    run(tmp_path, "tt_temp_27.0", 27, 21)
    run(tmp_path, "tt_temp_70.0", 70, 24)
    assert typical_code.typical_codes(tmp_path) == {"typical_code": 21, "typical_code_70": 24}


def test_plain_tt_folder_counts_as_27(tmp_path):
    run(tmp_path, "tt", 27, 22)
    run(tmp_path, "tt_temp_70", 70, 25)
    assert typical_code.typical_codes(tmp_path) == {"typical_code": 22, "typical_code_70": 25}


def test_missing_hot_run_fails(tmp_path):
    run(tmp_path, "tt", 27, 22)
    with pytest.raises(CodeError, match="70 C"):
        typical_code.typical_codes(tmp_path)


def test_temperature_is_read_from_the_header(tmp_path):
    run(tmp_path, "tt", 27, 22)
    run(tmp_path, "tt_temp_70", 27, 25)
    with pytest.raises(CodeError, match="named for 70"):
        typical_code.typical_codes(tmp_path)


def test_two_runs_at_one_temperature_fail(tmp_path):
    run(tmp_path, "tt", 27, 22)
    run(tmp_path, "tt_temp_27", 27, 23)
    run(tmp_path, "tt_temp_70", 70, 25)
    with pytest.raises(CodeError, match="two runs"):
        typical_code.typical_codes(tmp_path)


def test_other_corner_is_refused(tmp_path):
    run(tmp_path, "tt", 27, 22, corner="ff")
    with pytest.raises(CodeError, match="typical"):
        typical_code.typical_codes(tmp_path)


@pytest.mark.parametrize("code", [-23, 64])
def test_code_out_of_range_is_refused(tmp_path, code):
    run(tmp_path, "tt", 27, code)
    run(tmp_path, "tt_temp_70", 70, 25)
    with pytest.raises(CodeError, match="outside"):
        typical_code.typical_codes(tmp_path)


def test_run_without_a_code_fails(tmp_path):
    path = run(tmp_path, "tt", 27, 22)
    (path / "command.log").write_text("error: DONE never rose\n")
    run(tmp_path, "tt_temp_70", 70, 25)
    with pytest.raises(CodeError, match="0 codes"):
        typical_code.typical_codes(tmp_path)


def test_failed_run_writes_nothing(tmp_path):
    run(tmp_path, "tt", 27, 22)
    target = tmp_path / "typical_code.inc"
    assert typical_code.main([str(tmp_path), str(target)]) == 1
    assert not target.exists()
