# ==========================================================================
# test_rail_dropout.py  known-answer tests of rail_dropout's timing and peak
# ==========================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "rail_dropout.sp"
CASE = ROOT / "tests" / "cases" / "rail_dropout_standin.sp"


def deck(**params):
    """The bench with the stand-in in place of its front end, and parameter overrides."""
    text = BENCH.read_text()
    for line in (".include ../cells/sagharvest.spice", ".include lmatch.inc", ".include light.inc"):
        assert line in text, f"benches/rail_dropout.sp has no line {line}"
        text = text.replace(line, "")
    front = re.search(r"(?ms)^\* -+\n\* Front end.*?(?=^\.csparam period)", text)
    assert front, "benches/rail_dropout.sp has no front-end section"
    overrides = "".join(f".param {name} = {value}\n" for name, value in params.items())
    return text[: front.start()] + CASE.read_text() + overrides + text[front.start() + len(front.group(0)):] + "\n.end\n"


def run(tmp_path, text):
    """Run a deck and return its log and the figures it printed."""
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return log, figures


def test_drop_time_and_peak_after_return(tmp_path):
    log, figures = run(tmp_path, deck())
    # pg rises at 2 us and the drop comes tpg (4 us) later; the spike of 1.95 V before the drop and
    # the 0.75 V rail while the carrier is off are outside the window
    assert figures["t_drop_us"] == pytest.approx(6.0, abs=0.02), log
    assert figures["vrail_peak_return_v"] == pytest.approx(1.7, abs=0.002), log
    assert figures["rail_before_v"] == pytest.approx(1.5, abs=0.002), log
    assert figures["rail_drop_min_v"] == pytest.approx(0.75, abs=0.002), log
    assert figures["lim_err_end_mv"] == pytest.approx(20.0, abs=0.01), log


def test_twice_the_bump(tmp_path):
    log, figures = run(tmp_path, deck(bump1=0.4))
    assert figures["vrail_peak_return_v"] == pytest.approx(1.9, abs=0.002), log


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_highest_of_two_bumps_in_either_order(tmp_path, first, second):
    log, figures = run(tmp_path, deck(bump1=first, bump2=second))
    assert figures["vrail_peak_return_v"] == pytest.approx(1.8, abs=0.002), log


def test_pg_fall_restarts_the_count(tmp_path):
    # pg falls for 0.2 us at 4 us, so the 4 us of pg high start again at 4.2 us
    log, figures = run(tmp_path, deck(tglitch="4u", dglitch="0.2u"))
    assert figures["t_drop_us"] == pytest.approx(8.2, abs=0.02), log
    assert figures["vrail_peak_return_v"] == pytest.approx(1.7, abs=0.002), log


def test_no_figure_without_pg(tmp_path):
    log, figures = run(tmp_path, deck(tpgon="100u"))
    assert "vrail_peak_return_v" not in figures, log


def test_no_figure_when_the_run_ends_early(tmp_path):
    # the drop at 6 us needs the run to last to about 18 us
    log, figures = run(tmp_path, deck(tmax="12u"))
    assert "vrail_peak_return_v" not in figures, log


def test_no_figure_without_a_rail(tmp_path):
    text = deck().replace("brail  vrail 0 v", "brail  vrailx 0 v").replace(
        "bpg    pg    0 v = (time > {tpgon} && !(time > {tglitch} && time < {tglitch} + {dglitch})) ? v(vrail) : 0",
        "bpg    pg    0 v = (time > {tpgon} && !(time > {tglitch} && time < {tglitch} + {dglitch})) ? v(vrailx) : 0")
    log, figures = run(tmp_path, text)
    assert "vrail_peak_return_v" not in figures, log
