"""Launch delay measurements: step, range, the 12 ps code and the stimulus pattern."""

import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "lib" / "txdly.tcl"


def tcl(script):
    """Run a script after sourcing the bench library and return its output, or raise on error."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(f"source {{{LIBRARY}}}\n{script}\n")
        result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=30)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.strip()


def summary(delays):
    text = tcl(f"dict for {{key value}} [txdly::summary {{{' '.join(str(value) for value in delays)}}}] "
               "{puts \"$key=$value\"}")
    found = dict(line.split("=", 1) for line in text.splitlines())
    return float(found["step"]), int(found["step_code"]), float(found["range"]), found["falls"]


def linear(unit=1.0, base=50.0):
    return [base + unit * code for code in range(32)]


def test_summary_of_an_even_line():
    print("step and range of 1 ps a code")
    step, step_code, spread, falls = summary(linear(1.0))
    assert step == pytest.approx(1.0)
    assert spread == pytest.approx(31.0)
    assert falls == ""


def test_summary_of_half_a_picosecond_a_code():
    print("a factor of two in the unit shows in step and range")
    step, step_code, spread, falls = summary(linear(0.5))
    assert step == pytest.approx(0.5)
    assert spread == pytest.approx(15.5)


@pytest.mark.parametrize("code", [1, 16, 31])
def test_summary_finds_the_largest_step_wherever_it_is(code):
    print(f"a 2.5 ps step into code {code}")
    delays = linear(1.0)
    for later in range(code, 32):
        delays[later] += 1.5
    step, step_code, spread, falls = summary(delays)
    assert step == pytest.approx(2.5)
    assert step_code == code
    assert spread == pytest.approx(32.5)


def test_summary_reports_a_falling_delay_as_a_step_and_a_fall():
    print("the delay falls 3 ps into code 16")
    delays = linear(1.0)
    for later in range(16, 32):
        delays[later] -= 4.0
    step, step_code, spread, falls = summary(delays)
    assert step == pytest.approx(3.0)
    assert step_code == 16
    assert falls == "16"


def test_summary_of_a_reversed_line_is_negative():
    print("code 31 ahead of code 0")
    step, step_code, spread, falls = summary(list(reversed(linear(1.0))))
    assert spread == pytest.approx(-31.0)
    assert len(falls.split()) == 31


@pytest.mark.parametrize("delays", [linear()[:31], linear()[:31] + ["abc"], []], ids=["31 codes", "garbled", "empty"])
def test_summary_refuses_a_wrong_list(delays):
    print(f"refusing {len(delays)} delays")
    with pytest.raises(RuntimeError, match="txdly"):
        summary(delays)


def nearest(pairs, target=12.0):
    text = " ".join(f"{code} {delay}" for code, delay in pairs)
    return int(tcl(f"puts [txdly::nearest_code {{{text}}} {target}]"))


def test_nearest_code_of_a_unit_of_0_9_ps():
    print("12 ps at 0.9 ps a code is code 13")
    assert nearest([(code, 70.0 + 0.9 * code) for code in range(32)]) == 13


def test_nearest_code_from_a_partial_run_in_either_order():
    print("codes 0 and 8 to 18, listed up and down")
    pairs = [(0, 70.0)] + [(code, 70.0 + 0.9 * code) for code in range(8, 19)]
    assert nearest(pairs) == 13
    assert nearest(list(reversed(pairs))) == 13


def test_nearest_code_takes_the_lower_code_on_a_tie():
    print("11.5 and 12.5 ps are equally near")
    assert nearest([(0, 0.0), (11, 11.5), (12, 12.5)]) == 11
    assert nearest([(12, 12.5), (11, 11.5), (0, 0.0)]) == 11


@pytest.mark.parametrize("pairs", [[(1, 1.0), (2, 2.0)], [(0, 0.0), (32, 12.0)], [(0, 0.0), (5, "x")]],
                         ids=["no code 0", "code 32", "garbled"])
def test_nearest_code_refuses_a_wrong_dict(pairs):
    print(f"refusing {pairs}")
    with pytest.raises(RuntimeError, match="txdly"):
        nearest(pairs)


def test_pattern_transitions_and_runs():
    print("transitions of the stimulus")
    assert tcl("puts [txdly::transitions]") == "0 rise 4 fall 5 rise 6 fall 8 rise 10 fall"
    assert tcl("puts [txdly::into_runs]") == "0 rise 6 fall 8 rise 10 fall"
    assert tcl("puts [txdly::ordinals]") == "0 1 4 1 5 2 6 2 8 3 10 3"


def test_source_points_are_complementary():
    print("data and complement PWL points")
    data = tcl("puts [txdly::pwl 0.7 0]").split()
    complement = tcl("puts [txdly::pwl 0.7 1]").split()
    assert data[:4] == ["0", "0", "55.00p", "0"]
    assert data[4:6] == ["65.00p", "0.7"]
    assert complement[:2] == ["0", "0.7"]
    assert [float(value) for value in data[1::2]] == [0.7 - float(value) for value in complement[1::2]]


def test_stats_of_a_list_and_refusals():
    print("mean, smallest and largest")
    assert tcl("puts [txdly::stats {3 1 2}]") == "2.0 1 3"
    with pytest.raises(RuntimeError, match="no values"):
        tcl("txdly::stats {}")
    with pytest.raises(RuntimeError, match="not a number"):
        tcl("txdly::stats {1 x}")
