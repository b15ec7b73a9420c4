"""Trim search, trip points, waveform reading and mismatch of the offset bench's library."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

LIBRARY = Path(__file__).resolve().parents[1] / "benches" / "lib" / "offset.tcl"


def tcl(tmp_path, body):
    """Run a Tcl script with the library loaded; return its output, or raise with its error."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    script = tmp_path / "run.tcl"
    script.write_text(f"source {LIBRARY}\n{body}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    if result.returncode:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.strip()


# trim search against a slicer whose offset moves by one step a code
# A 1 means the quiet input reads above the threshold, which a higher code lowers.
SLICER = """
proc slicer {offset step code} {
    return [expr {$offset + ($code - 32) * $step > 0 ? 1 : 0}]
}
"""


@pytest.mark.parametrize("offset, step, code", [
    (-10.3, 1.5, 38),
    (10.3, 1.5, 25),
    (-10.3, 3.0, 35),
    (0.4, 1.5, 31),
    (-0.4, 1.5, 32),
])
def test_search_finds_the_highest_code_that_reads_zero(tmp_path, offset, step, code):
    print(f"searching a slicer with offset {offset} mV and step {step} mV")
    found = tcl(tmp_path, SLICER + f"puts [offset::search {{slicer {offset} {step}}}]")
    assert int(found) == code


def test_search_tries_every_bit_from_the_top(tmp_path):
    print("recording the trial codes of one search")
    trials = tcl(tmp_path, SLICER + """
set tried {}
proc decide {code} { lappend ::tried $code; return [slicer -10.3 1.5 $code] }
offset::search decide
puts $tried
""")
    assert trials.split() == ["32", "48", "40", "36", "38", "39"]


@pytest.mark.parametrize("offset, code", [(-60.0, 63), (60.0, 0)])
def test_search_out_of_range_ends_at_an_end(tmp_path, offset, code):
    print(f"searching a slicer with offset {offset} mV, beyond the trim range")
    found = tcl(tmp_path, SLICER + f"set code [offset::search {{slicer {offset} 1.5}}]\nputs \"$code [offset::at_end $code]\"")
    assert found.split() == [str(code), "1"]


def test_at_end_only_at_the_ends(tmp_path):
    print("checking the ends of the trim range")
    flags = tcl(tmp_path, "puts [lmap code {0 1 31 32 62 63} {offset::at_end $code}]")
    assert flags.split() == ["1", "0", "0", "0", "0", "1"]


def test_settle_step_and_garbled_decision(tmp_path):
    print("one search step each way, then a garbled decision")
    assert tcl(tmp_path, "puts [offset::settle 32 3 0]") == "40"
    assert tcl(tmp_path, "puts [offset::settle 32 3 1]") == "32"
    with pytest.raises(RuntimeError, match="not 0 or 1"):
        tcl(tmp_path, "offset::settle 32 3 x")


@pytest.mark.parametrize("decisions, answer", [
    ("1 1 0", "1"), ("0 1 0", "0"), ("1", "1"), ("0 0 0 1 1", "0"), ("1 0 1 1 0", "1"),
])
def test_majority(tmp_path, decisions, answer):
    print(f"majority of {decisions}")
    assert tcl(tmp_path, f"puts [offset::majority {{{decisions}}}]") == answer


@pytest.mark.parametrize("decisions, text", [
    ("", "odd number"), ("1 0", "odd number"), ("1 2 0", "not 0 or 1"), ("1 x 0", "not 0 or 1"),
])
def test_majority_refuses_bad_decisions(tmp_path, decisions, text):
    print(f"majority of '{decisions}' must fail")
    with pytest.raises(RuntimeError, match=text):
        tcl(tmp_path, f"offset::majority {{{decisions}}}")


RAMP = [round(-5.0 + index, 3) for index in range(11)]


def decisions_above(inputs, threshold):
    return [1 if value > threshold else 0 for value in inputs]


@pytest.mark.parametrize("threshold, trip", [(1.3, 1.5), (-2.7, -2.5), (4.2, 4.5)])
def test_trip_in_both_orders(tmp_path, threshold, trip):
    for inputs in (RAMP, RAMP[::-1]):
        decisions = decisions_above(inputs, threshold)
        print(f"trip over {inputs} with decisions {decisions}")
        found = tcl(tmp_path, f"puts [offset::trip {{{' '.join(map(str, inputs))}}} {{{' '.join(map(str, decisions))}}}]")
        assert float(found) == pytest.approx(trip)


def test_trip_with_one_dither(tmp_path):
    print("one decision flipped next to the threshold")
    decisions = decisions_above(RAMP, 1.3)
    decisions[RAMP.index(2.0)] = 0
    found = tcl(tmp_path, f"puts [offset::trip {{{' '.join(map(str, RAMP))}}} {{{' '.join(map(str, decisions))}}}]")
    assert float(found) == pytest.approx(2.5)


@pytest.mark.parametrize("inputs, decisions, text", [
    (RAMP, [0] * 11, "never change"),
    (RAMP, [1] * 11, "never change"),
    (RAMP, [1] * 5 + [0] * 6, "wrong side"),
    (RAMP, [0, 1] * 5 + [1], "wrong side"),
    (RAMP[:-1], [0] * 5 + [1] * 6, "inputs for"),
    (RAMP[:-1] + ["abc"], [0] * 5 + [1] * 6, "not a number"),
    (RAMP, [0] * 5 + [2] * 6, "not 0 or 1"),
])
def test_trip_refuses_bad_runs(tmp_path, inputs, decisions, text):
    print(f"trip over a bad run must fail: {text}")
    with pytest.raises(RuntimeError, match=text):
        tcl(tmp_path, f"offset::trip {{{' '.join(map(str, inputs))}}} {{{' '.join(map(str, decisions))}}}")


def test_rising_and_at(tmp_path):
    print("crossings of a triangle and values between its points")
    result = tcl(tmp_path, """
set times {0 1 2 3 4 5 6}
set values {0 2 0 2 0 2 0}
puts [offset::rising $times $values 0.5]
puts [offset::at $times $values 2.25]
puts [offset::at $times $values 6]
""").splitlines()
    assert [float(value) for value in result[0].split()] == pytest.approx([0.25, 2.25, 4.25])
    assert float(result[1]) == pytest.approx(0.5)
    assert float(result[2]) == pytest.approx(0.0)
    with pytest.raises(RuntimeError, match="outside"):
        tcl(tmp_path, "offset::at {0 1 2} {0 1 2} 2.5")


WAVES = """time ck q d
0 0 0 0.0
1 1 0 0.1
2 1 1 0.2
3 0 1 0.3
4 0 1 0.4
5 1 1 0.5
6 1 0 0.6
7 0 0 0.7
8 0 0 0.8
9 1 0 0.9
10 1 1 1.0
"""


def test_decisions_read_after_each_edge(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(WAVES)
    print("decisions of a slicer whose q follows each rising edge one unit later")
    rows = tcl(tmp_path, f"""
set waves [offset::read_waves {path} {{ck q d}}]
foreach row [offset::decisions $waves ck q d 0.5 1.5] {{ puts [join $row] }}
""").splitlines()
    found = [float(value) for row in rows for value in row.split()]
    assert found == pytest.approx([0.5, 1, 0.05, 4.5, 0, 0.45, 8.5, 1, 0.85])


@pytest.mark.parametrize("text, names, message", [
    (WAVES, ["ck", "x"], "no column x"),
    (WAVES.replace("5 1 1 0.5", "5 1 1"), ["ck"], "garbled row"),
    (WAVES.replace("0.6", "nan?"), ["ck"], "garbled value"),
    ("time ck\n", ["ck"], "no waveform rows"),
])
def test_read_waves_refuses_bad_files(tmp_path, text, names, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    print(f"reading a bad waveform file must fail: {message}")
    with pytest.raises(RuntimeError, match=message):
        tcl(tmp_path, f"offset::read_waves {path} {{{' '.join(names)}}}")


def test_read_waves_refuses_a_missing_file(tmp_path):
    print("reading a missing waveform file must fail")
    with pytest.raises(RuntimeError, match="no such file"):
        tcl(tmp_path, f"offset::read_waves {tmp_path / 'absent.txt'} {{ck}}")


def test_deviation(tmp_path):
    print("sample deviation of known values")
    assert float(tcl(tmp_path, "puts [offset::deviation {1 2 3 4}]")) == pytest.approx(1.2909944)
    assert float(tcl(tmp_path, "puts [offset::deviation {4 3 2 1}]")) == pytest.approx(1.2909944)
    with pytest.raises(RuntimeError, match="two values"):
        tcl(tmp_path, "offset::deviation {1}")


CELL = """* test cell
.subckt pair a b vdd vss units=2
Ninp x a s vdd pmos_lvt nfin=8 nf=4 $ 32 fins
Nsw y b vss vss nmos_lvt nfin=1 nf={units}
nlow z a vss vss nmos_lvt nfin=2
R1 x vss 1k
.ends pair
"""


def test_mismatch_adds_a_spread_to_every_device(tmp_path):
    print("adding a seeded Vth shift to every device of a cell")
    path = tmp_path / "cell.sp"
    path.write_text(CELL)
    lines = tcl(tmp_path, f"set handle [open {path}]\nputs [offset::mismatch [read $handle] 0.015]").splitlines()
    assert "Ninp x a s vdd pmos_lvt nfin=8 nf=4 delvtrand={agauss(0, 0.015/sqrt((8)*(4)), 1)} $ 32 fins" in lines
    assert "Nsw y b vss vss nmos_lvt nfin=1 nf={units} delvtrand={agauss(0, 0.015/sqrt((1)*(units)), 1)}" in lines
    assert "nlow z a vss vss nmos_lvt nfin=2 delvtrand={agauss(0, 0.015/sqrt((2)), 1)}" in lines
    assert "R1 x vss 1k" in lines
    assert ".subckt pair a b vdd vss units=2" in lines


@pytest.mark.parametrize("text, message", [
    ("Nbad a b c d nmos_lvt nf=2\n", "no nfin"),
    ("Nbad a b c d nmos_lvt nfin=2 delvtrand=0.01\n", "already has a delvtrand"),
    ("R1 a b 1k\n", "no transistor"),
])
def test_mismatch_refuses_bad_devices(tmp_path, text, message):
    print(f"mismatch of a bad cell must fail: {message}")
    path = tmp_path / "cell.sp"
    path.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        tcl(tmp_path, f"set handle [open {path}]\noffset::mismatch [read $handle] 0.015")


def spreads(tmp_path, seed, count=200):
    """delvtrand of every one-fin and every eight-fin device, as ngspice draws them for a seed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt two d vss\nNone d d vss vss nmos_lvt nfin=1\nNeight d d vss vss nmos_lvt nfin=4 nf=2\n.ends two\n")
    cells = tmp_path / "mismatch.sp"
    tcl(tmp_path, f"set handle [open {cell}]\nset out [open {cells} w]\nputs $out [offset::mismatch [read $handle] 0.015]\nclose $out")
    instances = "\n".join(f"X{index} d{index} 0 two\nV{index} d{index} 0 0.3" for index in range(count))
    shows = "\n".join(f"show n.x{index}.none : delvtrand\nshow n.x{index}.neight : delvtrand" for index in range(count))
    deck = tmp_path / f"seed{seed}.sp"
    deck.write_text(f"* spread\n.include {root}/asap7/models/ngspice/7nm_TT.pm\n.option seed={seed}\n"
                    f".include {cells}\n{instances}\n.control\n{shows}\necho done\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = [float(value) for value in re.findall(r"delvtrand\s+(\S+)", result.stdout)]
    assert "done" in result.stdout and len(values) == 2 * count
    return values[0::2], values[1::2]


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def test_mismatch_spread_in_ngspice(tmp_path):
    print("drawing 200 one-fin and eight-fin devices twice with seed 3 and once with seed 4")
    one, eight = spreads(tmp_path, 3)
    print(f"rms {rms(one) * 1e3:.2f} mV on one fin, {rms(eight) * 1e3:.2f} mV on eight")
    assert rms(one) == pytest.approx(0.015, rel=0.15)
    assert rms(eight) == pytest.approx(0.015 / math.sqrt(8), rel=0.15)
    assert len(set(one)) == len(one)
    again, _ = spreads(tmp_path, 3)
    other, _ = spreads(tmp_path, 4)
    assert again == one
    assert other != one


def test_average_over_uneven_steps(tmp_path):
    print("time average of a ramp and of a step, with uneven time steps")
    ramp = tcl(tmp_path, "puts [offset::average {0 0.1 0.5 2 4} {0 0.1 0.5 2 4} 1 3]")
    assert float(ramp) == pytest.approx(2.0)
    step = tcl(tmp_path, "puts [offset::average {0 1 1.001 3 9} {0 0 10 10 10} 0 2]")
    assert float(step) == pytest.approx(5.0, rel=1e-3)
    with pytest.raises(RuntimeError, match="needs a window"):
        tcl(tmp_path, "offset::average {0 1 2} {0 1 2} 1 1")
    with pytest.raises(RuntimeError, match="outside"):
        tcl(tmp_path, "offset::average {0 1 2} {0 1 2} 1 3")


def test_trip_tolerates_an_alternating_band(tmp_path):
    # the ramp of slicer 3o, seed 8, at ff_cold: it alternates over about 4 mV around its threshold
    inputs = [-27.946, -22.939, -19.843, -18.677, -18.308, -17.631, -16.913, -16.200, -15.478, -14.765,
              -14.042, -11.588, -8.349, -5.430]
    decisions = [0, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 1]
    print(f"a slicer alternating near its threshold: {list(zip(inputs, decisions))}")
    found = tcl(tmp_path, f"puts [offset::trip {{{' '.join(map(str, inputs))}}} {{{' '.join(map(str, decisions))}}}]")
    assert float(found) == pytest.approx((-16.913 - 16.200) / 2)
    decisions[inputs.index(-22.939)] = 1
    print("a fifth wrong decision, far from the threshold, must fail")
    with pytest.raises(RuntimeError, match="wrong side"):
        tcl(tmp_path, f"offset::trip {{{' '.join(map(str, inputs))}}} {{{' '.join(map(str, decisions))}}}")


def test_trip_tolerates_a_dither_of_a_quarter(tmp_path):
    inputs = [round(-10.0 + index, 3) for index in range(20)]
    decisions = decisions_above(inputs, 0.5)
    for index in (inputs.index(-1.0), inputs.index(0.0)):
        decisions[index] = 1
    for index in (inputs.index(1.0), inputs.index(2.0)):
        decisions[index] = 0
    print(f"four of 20 decisions dither around the threshold: {decisions}")
    found = tcl(tmp_path, f"puts [offset::trip {{{' '.join(map(str, inputs))}}} {{{' '.join(map(str, decisions))}}}]")
    assert float(found) == pytest.approx(0.5)
    for value in (-9.0, -8.0, 8.0, 9.0):
        decisions[inputs.index(value)] = 1 - decisions[inputs.index(value)]
    print("eight of 20 on the wrong side must fail")
    with pytest.raises(RuntimeError, match="wrong side"):
        tcl(tmp_path, f"offset::trip {{{' '.join(map(str, inputs))}}} {{{' '.join(map(str, decisions))}}}")


def test_cell_text_follows_the_include_lines_of_signoff_netlist(tmp_path):
    print("reading the cells through a netlist of .include lines, as signoff gives it")
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt nfin=4\nNn y a vss vss nmos_lvt nfin=2 nf=2\n.ends inv\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* The cells of bench offset\n.include \"{cell}\"\n")
    nodeset = LIBRARY.parent / "nodeset.tcl"
    body = (f"source {nodeset}\nset ::env(SIGNOFF_NETLIST) {netlist}\n"
            "puts [offset::mismatch [offset::cell_text /nonexistent] 0.015]\n")
    lines = tcl(tmp_path, body).split("\n")
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 2
    assert "0.015/sqrt((4))" in devices[0]
    assert "0.015/sqrt((2)*(2))" in devices[1]


def test_cell_text_fails_on_a_missing_include(tmp_path):
    print("refusing a netlist whose .include names no file")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".include \"/nonexistent/cell.sp\"\n")
    nodeset = LIBRARY.parent / "nodeset.tcl"
    with pytest.raises(RuntimeError):
        tcl(tmp_path, f"source {nodeset}\nset ::env(SIGNOFF_NETLIST) {netlist}\nputs [offset::cell_text /x]\n")
