"""Receive path measurements of the decoder and slicer benches, through tclsh."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "lib"


def tcl(script, check=True):
    """Run a script with the receive library loaded; return its status and printed lines."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    text = f"source {{{LIBRARY / 'receive.tcl'}}}\n"
    result = subprocess.run(["tclsh", "/dev/stdin"], input=text + script, capture_output=True, text=True,
                            timeout=60)
    if check:
        assert result.returncode == 0, result.stderr
    return result.returncode, (result.stdout + result.stderr).split("\n")


def dictionary(values):
    return "{" + " ".join(f"{key} {value}" for key, value in values.items()) + "}"


def steps(bit, signs, gain):
    """DC steps of one decoder: each line's buffer moves 20 mV, the output by gain times that."""
    values = {}
    for line, sign in enumerate(signs, start=1):
        values[f"buf{line}_up"] = 0.01
        values[f"buf{line}_down"] = -0.01
        values[f"dec{bit}_{line}_up"] = sign * gain * 0.01
        values[f"dec{bit}_{line}_down"] = -sign * gain * 0.01
    return values


def test_input_gains_undo_the_wiring():
    print("checking the gain per input of a t1 decoder wired as in the lane")
    values = steps(1, [1, 1, -1, -1], 0.8)
    _, lines = tcl(f"puts [receive::input_gains {dictionary(values)} 1 t1]\n")
    assert [float(value) for value in lines[0].split()] == pytest.approx([0.8] * 4)


def test_input_gains_show_a_swapped_input():
    print("checking that an input wired with the wrong sign comes out negative")
    values = steps(2, [1, 1, 1, -1], 0.5)
    _, lines = tcl(f"puts [receive::input_gains {dictionary(values)} 2 t2]\n")
    assert [float(value) for value in lines[0].split()] == pytest.approx([0.5, -0.5, 0.5, 0.5])


@pytest.mark.parametrize("change", ["missing", "garbled", "still"])
def test_input_gains_fail_on_bad_input(change):
    print(f"checking that a {change} step fails")
    values = steps(0, [1, 1, 1, 1], 1.0)
    if change == "missing":
        del values["dec0_3_up"]
    elif change == "garbled":
        values["buf2_up"] = "x1"
    else:
        values["buf4_up"] = values["buf4_down"] = 0.0
    status, _ = tcl(f"puts [receive::input_gains {dictionary(values)} 0 t0]\n", check=False)
    assert status != 0


def pulses(bit, cursor, others):
    """Pulse table: bit's own pulse peaks at 2*cursor over a 0.1 V base, others as given (rise, fall)."""
    values = {}
    for pulse in range(4):
        for decoder in range(4):
            values[f"base_{pulse}_{decoder}"] = 0.1
            values[f"high_{pulse}_{decoder}"] = 0.1
            values[f"low_{pulse}_{decoder}"] = 0.1
    values[f"high_{bit}_{bit}"] = 0.1 + 2 * cursor
    for other, (rise, fall) in others.items():
        values[f"high_{other}_{bit}"] = 0.1 + rise
        values[f"low_{other}_{bit}"] = 0.1 - fall
    values[f"post_{bit}"] = 0.1 + 0.5 * cursor
    values[f"pre_{bit}"] = 0.1 - 0.25 * cursor
    return values


def figures(values, bit):
    _, lines = tcl(f"puts [receive::pulse_figures {dictionary(values)} {bit}]\n")
    words = lines[0].split()
    return dict(zip(words[0::2], words[1::2]))


def test_pulse_figures_known_answer():
    print("checking cursor, pre- and post-cursor of a known pulse")
    result = figures(pulses(2, 0.04, {}), 2)
    assert float(result["cursor"]) == pytest.approx(0.04)
    assert float(result["post"]) == pytest.approx(0.01)
    assert float(result["pre"]) == pytest.approx(-0.005)
    assert float(result["xtalk_pct"]) == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [((0.004, 0.0), (0.0, 0.010)), ((0.0, 0.010), (0.004, 0.0))])
def test_pulse_figures_pick_the_worst_other_mode(first, second):
    print("checking that the larger of two other-mode pulses, rise or fall, is the crosstalk")
    result = figures(pulses(1, 0.02, {0: first, 3: second}), 1)
    expected_from = "3" if second[1] > first[1] else "0"
    assert float(result["xtalk_pct"]) == pytest.approx(25.0)
    assert result["from"] == expected_from


def test_eye_known_answer():
    print("checking the eye of a pulse with pre- and post-cursor and three other modes")
    result = figures(pulses(2, 0.04, {0: (0.004, 0.0), 1: (0.002, 0.006), 3: (0.0, 0.010)}), 2)
    assert float(result["xtalk_sum"]) == pytest.approx(0.010)
    assert float(result["eye"]) == pytest.approx(0.04 - 0.005 - 0.01 - 0.010)


@pytest.mark.parametrize("post", [0.5, -0.5])
def test_eye_takes_the_magnitude_of_the_isi(post):
    print(f"checking that a post-cursor of {post} of the cursor costs the same eye either way")
    values = pulses(1, 0.02, {0: (0.002, 0.0)})
    values["post_1"] = 0.1 + post * 0.02
    result = figures(values, 1)
    assert float(result["post"]) == pytest.approx(post * 0.01)
    assert float(result["eye"]) == pytest.approx(0.02 - 0.0025 - 0.005 - 0.001)


@pytest.mark.parametrize("first, second", [((0.004, 0.0), (0.0, 0.010)), ((0.0, 0.010), (0.004, 0.0))])
def test_eye_sums_the_other_modes_in_either_order(first, second):
    print("checking that both other-mode pulses count against the eye, whichever is larger")
    result = figures(pulses(3, 0.03, {0: first, 2: second}), 3)
    assert float(result["xtalk_sum"]) == pytest.approx(0.007)
    assert float(result["eye"]) == pytest.approx(0.03 - 0.00375 - 0.0075 - 0.007)


@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_eye_fails_on_a_bad_other_mode(change):
    print(f"checking that a {change} other-mode pulse fails")
    values = pulses(2, 0.04, {1: (0.002, 0.0)})
    if change == "missing":
        del values["low_3_2"]
    else:
        values["high_1_2"] = "0.1x"
    status, _ = tcl(f"puts [receive::pulse_figures {dictionary(values)} 2]\n", check=False)
    assert status != 0


@pytest.mark.parametrize("change", ["falling", "missing"])
def test_pulse_figures_fail_on_bad_input(change):
    print(f"checking that a {change} own pulse fails")
    values = pulses(0, 0.03, {})
    if change == "falling":
        values["high_0_0"] = 0.1
    else:
        del values["post_0"]
    status, _ = tcl(f"puts [receive::pulse_figures {dictionary(values)} 0]\n", check=False)
    assert status != 0


def test_sigma_known_answer_and_scale():
    print("checking the sample sigma of a known list and of the list doubled")
    _, lines = tcl("puts [receive::sigma {1 2 3 4}]\nputs [receive::sigma {2 4 6 8}]\n")
    assert float(lines[0]) == pytest.approx(math.sqrt(5 / 3))
    assert float(lines[1]) == pytest.approx(2 * math.sqrt(5 / 3))


@pytest.mark.parametrize("values", ["{1.0}", "{1 x 3}", "{}"])
def test_sigma_fails_on_bad_input(values):
    print(f"checking that sigma of {values} fails")
    status, _ = tcl(f"puts [receive::sigma {values}]\n", check=False)
    assert status != 0


CELL = """* a cell
.subckt pair a b vdd vss
Nbig a b vss vss nmos_lvt nfin=4 nf={fins} $ a comment
Rload a vdd 1k
.ends pair
"""


def shifts(fins):
    _, lines = tcl(f"expr {{srand(7)}}\nputs [receive::mismatched {{{CELL.format(fins=fins)}}} pair pair_1]\n")
    return lines


def test_mismatched_renames_and_shifts_each_device():
    print("checking the renamed subcircuit and the Vth shift of its device")
    lines = shifts(1)
    assert lines[1] == ".subckt pair_1 a b vdd vss"
    assert lines[4] == ".ends pair_1"
    assert lines[2].startswith("Nbig a b vss vss nmos_lvt nfin=4 nf=1 delvtrand=")
    assert "comment" not in lines[2]
    assert lines[3] == "Rload a vdd 1k"


def test_mismatched_sigma_falls_with_the_root_of_the_fins():
    print("checking that four times the fins halve the shift of the same draw")
    small = float(shifts(1)[2].split("delvtrand=")[1])
    large = float(shifts(4)[2].split("delvtrand=")[1])
    assert small != 0
    assert large == pytest.approx(small / 2, rel=1e-3)


@pytest.mark.parametrize("text", ["Nbad a b vss vss nmos_lvt\n", "Rload a vdd 1k\n"])
def test_mismatched_fails_on_unknown_sizes(text):
    print("checking that a device without sizes, or a cell without devices, fails")
    cell = f".subckt pair a b vdd vss\n{text}.ends pair\n"
    status, _ = tcl(f"puts [receive::mismatched {{{cell}}} pair pair_1]\n", check=False)
    assert status != 0
