# ============================================================================
# tests/test_runner.py             the command benches' ngspice runs and readers
# ============================================================================
import pytest

from sbq import runner

LOG = """held_code = 22
idd_br_a = -1.055e-05
done_at = 0.001046
@n.xdut.xana.xbq.xna.nsg13_lv_nmos[delvto] = -1.5e-03
"""


# ---- figures read from a log ------------------------------------------------

def test_value_keeps_sign_and_scale():
    idd = runner.value(LOG, "idd_br_a")
    assert idd == pytest.approx(-1.055e-5)
    # the wrong sign and twice the current are both refused
    assert not idd == pytest.approx(1.055e-5)
    assert not idd == pytest.approx(2 * -1.055e-5)
    assert runner.value(LOG, "held_code") == 22


def test_value_is_read_at_a_line_start_only():
    with pytest.raises(RuntimeError, match="printed no code"):
        runner.value(LOG, "code")


@pytest.mark.parametrize("text", ["idd_ua = nan\n", "idd_ua = inf\n", "idd_ua = -inf\n", "fp_khz = 20\n"])
def test_missing_or_unfinite_value_fails(text):
    with pytest.raises(RuntimeError, match="idd_ua"):
        runner.value(text, "idd_ua")


def test_threshold_keeps_sign_and_scale():
    vth = runner.threshold(LOG)
    assert vth == pytest.approx(-1.5e-3)
    assert not vth == pytest.approx(1.5e-3)
    assert not vth == pytest.approx(2 * -1.5e-3)


def test_threshold_must_be_printed():
    assert runner.threshold("@n.xdut.xbq.xna.nsg13_lv_nmos[delvto] = 1.5e-03") == pytest.approx(1.5e-3)
    with pytest.raises(RuntimeError):
        runner.threshold("no probe here")


REVERSAL = "Error: time reversal (1.2e-05 < 1.3e-05) in Icarus Shim VPI!"


def test_reversals_are_counted():
    count = runner.reversals(f"{REVERSAL}\nheld_code = 22\n{REVERSAL}\nError: other\n")
    assert count == 2
    assert not count == -2
    assert not count == 4


# ---- error lines ------------------------------------------------------------

STALLED = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-18: trouble with node \"xdut.xbq.ma\"\n"


def test_stall_is_an_error_unless_a_bench_reads_it_itself():
    assert len(runner.error_lines(STALLED)) == 1
    assert runner.error_lines(STALLED, stall=False) == []


def test_reversals_are_forgiven_only_where_asked():
    log = f"{REVERSAL}\nError: singular matrix\n"
    assert len(runner.error_lines(log)) == 2
    assert runner.error_lines(log, forgiven=runner.REVERSAL) == ["Error: singular matrix"]


def test_fatal_lines_are_errors_in_any_case():
    assert runner.error_lines("Note: all fine\nsomething FATAL happened\n") == ["something FATAL happened"]


# ---- the run itself ---------------------------------------------------------

DECK = """divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
echo "half_v = $&half"
.endc
.end
"""

def test_a_run_writes_its_deck_and_log(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    log = runner.ngspice(tmp_path, "divider.sp", DECK, timeout=60)
    assert (tmp_path / "divider.sp").read_text() == DECK
    assert (tmp_path / "divider.sp.log").read_text() == log
    assert runner.value(log, "half_v") == pytest.approx(0.6)


def test_a_run_with_an_error_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(RuntimeError, match="broken.sp"):
        runner.ngspice(tmp_path, "broken.sp", DECK.replace("r2 b 0 1k", "x2 b 0 nosuchcell"), timeout=60)


# ---- set-up and includes ----------------------------------------------------

def test_spiceinit_puts_extra_lines_after_the_thread_count(tmp_path):
    runner.spiceinit(tmp_path, ("set xtrtol=7",))
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[:4] == ["set num_threads=1", "set xtrtol=7", "set ng_nomodcheck", "set numdgt=10"]
    assert [line for line in lines if line.startswith("osdi ")][0].endswith("psp103.osdi'")
    assert lines[-1] == f"setcs sourcepath = ( $sourcepath '{runner.ROOT}' )"


def test_includes_put_the_header_first(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = runner.includes(["sbq_biquad"])
    assert lines[:2] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[-1] == f".include {runner.ROOT / 'cells' / 'sbq_biquad.spice'}"
