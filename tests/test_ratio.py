import subprocess
import sys
from pathlib import Path

import pytest

from zitrim import ratio
from zitrim.errors import StepError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ratio"
DECK = ROOT / "benches" / "ratio_zt_inv_1.sp"
ONE_ARC = DECK.read_text()
TWO_ARCS = (CASES / "two_arcs.sp").read_text()
LOG = """\
delay_rise_a_y      =  4.477086e-08 targ=  2.108677e-05 trig=  2.104200e-05
delay_fall_a_y      =  4.478214e-08 targ=  1.087168e-06 trig=  1.042386e-06
"""


def log(delays):
    return "".join(f"delay_{edge}_{arc} = {value}\n" for arc, edges in delays.items()
                   for edge, value in edges.items())


def deck(arcs):
    return "".join(f".meas tran delay_{edge}_{arc} trig v(a) val=0.15 rise=1 targ v(y) val=0.15 fall=1\n"
                   for arc in arcs for edge in ("rise", "fall"))


# PICKERS

@pytest.mark.parametrize("values", [{"a_y": 0.9, "b_y": 1.1}, {"b_y": 1.1, "a_y": 0.9}])
def test_the_pickers_take_the_least_and_greatest_in_either_order(values):
    assert ratio.least_ratio(values) == ("a_y", 0.9)
    assert ratio.greatest_ratio(values) == ("b_y", 1.1)


def test_a_tie_goes_to_the_first_arc():
    assert ratio.least_ratio({"a_y": 1.0, "b_y": 1.0}) == ("a_y", 1.0)
    assert ratio.greatest_ratio({"b_y": 1.0, "a_y": 1.0}) == ("b_y", 1.0)


def test_the_pickers_refuse_an_empty_set():
    for picker in (ratio.least_ratio, ratio.greatest_ratio):
        with pytest.raises(StepError, match="no ratio"):
            picker({})


@pytest.mark.parametrize("rise, fall, name", [
    (0.79995, 1.0, "ratio_min"),
    (1.25005, 1.0, "ratio_max"),
    (0.7999996, 1.0, "ratio_min"),
    (1.2500004, 1.0, "ratio_max"),
    (1.0, 1.2500004, "ratio_min"),
    (1.0, 0.7999996, "ratio_max"),
])
def test_a_ratio_just_past_a_limit_is_printed_past_it(rise, fall, name):
    text = log({"a_y": {"rise": rise * 1e-8, "fall": fall * 1e-8}, "b_y": {"rise": 1e-8, "fall": 1e-8}})
    lines = ratio.report(text, deck(["a_y", "b_y"]))
    value = float(next(line for line in lines if line.startswith(name + " =")).split("=")[1])
    assert value == (rise * 1e-8) / (fall * 1e-8)
    assert (value < 0.8) if name == "ratio_min" else (value > 1.25)


def test_the_report_of_a_bench_log():
    assert ratio.report(LOG, ONE_ARC) == [f"ratio_min = {4.477086e-08 / 4.478214e-08!r}",
                                          f"ratio_max = {4.477086e-08 / 4.478214e-08!r}"]


def test_the_ratio_is_rise_over_fall():
    text = log({"a_y": {"rise": 2e-8, "fall": 1e-8}})
    assert ratio.report(text, ONE_ARC) == ["ratio_min = 2.0", "ratio_max = 2.0"]


# MEASURES OF THE DECK

def test_the_deck_names_its_delays():
    assert ratio.measured_delays(ONE_ARC) == {("rise", "a_y"), ("fall", "a_y")}
    assert ratio.measured_delays(TWO_ARCS) == {("rise", "a_y"), ("fall", "a_y"), ("rise", "b_y"), ("fall", "b_y")}


def test_a_deck_without_delays_fails():
    with pytest.raises(StepError, match="measures no delay"):
        ratio.measured_delays(".meas tran slew_rise_A trig v(a) val=0.06 rise=1 targ v(a) val=0.24 rise=1\n")


def test_a_saved_log_with_one_failed_arc_fails():
    text = (CASES / "one_arc_failed.txt").read_text()
    with pytest.raises(StepError, match="Error: measure  delay_rise_b_y"):
        ratio.report(text, TWO_ARCS)


@pytest.mark.parametrize("line", [
    "Error: measure  delay_rise_b_y  trig(TARG) : out of interval",
    " .meas tran delay_fall_b_y trig v(dut_a) val= 6.0e-01 rise=1 targ v(dut_y) val= 1.5e-01 fall=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.0e-06, timestep = 1.25e-22: trouble with node dut_y",
])
def test_an_error_line_fails_even_when_every_delay_is_there(line):
    with pytest.raises(StepError, match="reports a problem"):
        ratio.report(LOG + line + "\n", ONE_ARC)


def test_a_delay_missing_from_the_log_fails_even_without_an_error_line():
    with pytest.raises(StepError, match="arc b_y is measured in the deck but missing"):
        ratio.report(LOG, TWO_ARCS)


def test_an_arc_measured_on_one_edge_fails():
    half = ".meas tran delay_rise_a_y trig v(a) val=0.15 fall=1 targ v(y) val=0.15 rise=1\n"
    with pytest.raises(StepError, match="arc a_y has no fall delay"):
        ratio.report("delay_rise_a_y = 4e-08\n", half)


def test_a_delay_the_deck_does_not_measure_fails():
    text = log({"a_y": {"rise": 1e-8, "fall": 1e-8}, "b_y": {"rise": 1e-8, "fall": 1e-8}})
    with pytest.raises(StepError, match="arc b_y is printed but the deck does not measure it"):
        ratio.report(text, ONE_ARC)


# BAD LOGS

@pytest.mark.parametrize("text, message", [
    ("", "printed no delay"),
    ("delay_rise_a_y = 4e-08\n", "fall delay of arc a_y is measured in the deck but missing"),
    ("delay_fall_a_y = 4e-08\n", "rise delay of arc a_y is measured in the deck but missing"),
    ("delay_rise_a_y = 4e-08\ndelay_fall_a_y = abc\n", "'abc', which is not a number"),
    ("delay_rise_a_y = -4e-08\ndelay_fall_a_y = 4e-08\n", "not a positive delay"),
    ("delay_rise_a_y = 0\ndelay_fall_a_y = 4e-08\n", "not a positive delay"),
    ("delay_rise_a_y = nan\ndelay_fall_a_y = 4e-08\n", "not a positive delay"),
    ("delay_rise_a_y = 4e-08\ndelay_rise_a_y = 4e-08\ndelay_fall_a_y = 4e-08\n", "printed twice"),
])
def test_a_bad_log_fails(text, message):
    with pytest.raises(StepError, match=message):
        ratio.report(text, ONE_ARC)


def run_post(environment, *arguments):
    return subprocess.run([sys.executable, "-m", "zitrim.ratio", *arguments], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_the_post_script_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = run_post({"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, str(DECK))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ratio.report(LOG, ONE_ARC)


def test_the_post_script_fails_on_the_saved_log_with_a_failed_arc(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "one_arc_failed.txt").read_text())
    result = run_post({"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, str(CASES / "two_arcs.sp"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "delay_rise_b_y" in result.stderr


def test_the_post_script_fails_without_its_log(tmp_path):
    result = run_post({"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, str(DECK))
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert "ratio_min" not in result.stdout


def test_the_post_script_fails_without_its_deck(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = run_post({"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, str(tmp_path / "none.sp"))
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_the_post_script_needs_the_deck_named(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = run_post({"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "usage" in result.stderr
    assert result.stdout == ""


def test_the_post_script_fails_on_a_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text("delay_rise_a_y = 4e-08\ndelay_fall_a_y = 4x-08\n")
    result = run_post({"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, str(DECK))
    assert result.returncode == 1
    assert result.stdout == ""


def test_the_post_script_fails_outside_signoff():
    result = run_post({"PATH": "/usr/bin:/bin"}, str(DECK))
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
