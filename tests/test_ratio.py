import subprocess
import sys

import pytest

from zitrim import ratio
from zitrim.errors import StepError

LOG = """\
delay_rise_a_y      =  4.477086e-08 targ=  2.108677e-05 trig=  2.104200e-05
delay_fall_a_y      =  4.478214e-08 targ=  1.087168e-06 trig=  1.042386e-06
"""


def log(delays):
    return "".join(f"delay_{edge}_{arc} = {value}\n" for arc, edges in delays.items()
                   for edge, value in edges.items())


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


@pytest.mark.parametrize("rise, fall, printed", [
    (0.79995, 1.0, "ratio_min = 0.79995"),
    (1.25005, 1.0, "ratio_max = 1.25005"),
])
def test_a_ratio_just_past_a_limit_is_printed_past_it(rise, fall, printed):
    text = log({"a_y": {"rise": rise * 1e-8, "fall": fall * 1e-8}, "b_y": {"rise": 1e-8, "fall": 1e-8}})
    lines = ratio.report(text)
    assert printed in lines
    value = float(next(line for line in lines if line.startswith(printed.split(" =")[0])).split("=")[1])
    assert (value < 0.8) if "min" in printed else (value > 1.25)


def test_the_report_of_a_bench_log():
    assert ratio.report(LOG) == ["ratio_min = 0.999748", "ratio_max = 0.999748"]


def test_the_ratio_is_rise_over_fall():
    text = log({"a_y": {"rise": 2e-8, "fall": 1e-8}})
    assert ratio.report(text) == ["ratio_min = 2", "ratio_max = 2"]


# BAD LOGS

@pytest.mark.parametrize("text, message", [
    ("", "printed no delay"),
    ("delay_rise_a_y = 4e-08\n", "arc a_y has no fall delay"),
    ("delay_fall_a_y = 4e-08\n", "arc a_y has no rise delay"),
    ("delay_rise_a_y = 4e-08\ndelay_fall_a_y = abc\n", "'abc', which is not a number"),
    ("delay_rise_a_y = -4e-08\ndelay_fall_a_y = 4e-08\n", "not a positive delay"),
    ("delay_rise_a_y = 0\ndelay_fall_a_y = 4e-08\n", "not a positive delay"),
    ("delay_rise_a_y = nan\ndelay_fall_a_y = 4e-08\n", "not a positive delay"),
    ("delay_rise_a_y = 4e-08\ndelay_rise_a_y = 4e-08\ndelay_fall_a_y = 4e-08\n", "printed twice"),
])
def test_a_bad_log_fails(text, message):
    with pytest.raises(StepError, match=message):
        ratio.report(text)


def run_post(environment):
    return subprocess.run([sys.executable, "-m", "zitrim.ratio"], env=environment,
                          capture_output=True, text=True)


def test_the_post_script_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = run_post({"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["ratio_min = 0.999748", "ratio_max = 0.999748"]


def test_the_post_script_fails_without_its_log(tmp_path):
    result = run_post({"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert "ratio_min" not in result.stdout


def test_the_post_script_fails_on_a_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text("delay_rise_a_y = 4e-08\ndelay_fall_a_y = 4x-08\n")
    result = run_post({"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert result.stdout == ""


def test_the_post_script_fails_outside_signoff():
    result = run_post({"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
