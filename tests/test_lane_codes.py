"""Lane codes from block runs, the channel's DC stand-in and solution files, through tclsh."""

import shutil
import subprocess
from pathlib import Path

import pytest

from model import channel

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "lib"


def tcl(script):
    """Run a script with the bench libraries loaded and return its printed lines."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    text = "".join(f"source {{{LIBRARY / name}}}\n" for name in ("spice.tcl", "deskew.tcl", "lane.tcl"))
    result = subprocess.run(["tclsh", "/dev/stdin"], input=text + script, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.split("\n")


def linear(offset_ps, step_ps):
    """Tcl list of 32 delays in seconds, offset plus step per code."""
    codes = " ".join(str(code) for code in range(32))
    return f"[lmap code {{{codes}}} {{expr {{({offset_ps} + {step_ps} * $code) * 1e-12}}}}]"


def test_interpolate_between_measured_codes():
    print("checking the delay per code between measured codes")
    line = tcl("puts [lane::interpolate {0 4 31} {0 1.0 4 9.0 31 36.0}]\n")[0]
    values = [float(value) for value in line.split()]
    assert len(values) == 32
    assert values[2] == pytest.approx(5.0)
    assert values[4] == pytest.approx(9.0)
    assert values[31] == pytest.approx(36.0)
    assert values[17] == pytest.approx(9.0 + 27.0 * 13 / 27)


@pytest.mark.parametrize("late, expected", [(2, [15, 15, 4, 15]), (0, [4, 15, 15, 15])])
def test_deskew_puts_the_latest_line_at_the_floor(late, expected):
    print(f"checking deskew with line {late + 1} latest")
    arrivals = ["200e-12"] * 4
    arrivals[late] = "212e-12"
    line = tcl(f"puts [lane::deskew_codes {{{' '.join(arrivals)}}} {linear(30, 1.1)}]\n")[0]
    assert [int(code) for code in line.split()] == expected


def test_wrap_keeps_half_a_ui_either_side():
    print("checking the wrap into half a UI")
    lines = tcl("puts [lane::wrap 62.4e-12]\nputs [lane::wrap -20e-12]\nputs [lane::wrap 95e-12]\n")
    assert float(lines[0]) == pytest.approx(-0.1e-12, abs=1e-16)
    assert float(lines[1]) == pytest.approx(-20e-12)
    assert float(lines[2]) == pytest.approx(-30e-12)


def centring(clock_offset, clock_step):
    """Centre code and shift for four pulse centres at 234.4 ps, data 30 + 1.1 ps a code."""
    script = (f"set data [lrepeat 4 {linear(30, 1.1)}]\n"
              f"puts [lane::centring {{234.4e-12 234.4e-12 234.4e-12 234.4e-12}} 200e-12 {{4 4 4 4}} $data "
              f"{linear(clock_offset, clock_step)} 10e-12]\n")
    centre, shift, error = tcl(script)[0].split()
    return int(centre), int(shift), float(error)


def test_centring_moves_the_clock_first():
    print("checking that the clock path centres the eye within its range")
    # sampling 270 + c ps against an eye centre at 234.4 ps: code 27 lands 62.6 ps later, one UI on
    centre, shift, error = centring(60, 1.0)
    assert (centre, shift) == (27, 0)
    assert abs(error) < 0.5e-12


def test_centring_moves_the_data_earlier_only_where_the_clock_runs_out():
    print("checking that the data moves earlier once the clock path's range runs out")
    # sampling 215 + 0.5 c ps: even code 31 is 3.9 ps early at data code 4, and code 30 is on time
    # once the data sit at code 0
    centre, shift, error = centring(5, 0.5)
    assert (centre, shift) == (30, -4)
    assert abs(error) < 0.05e-12


def test_centring_judges_the_worst_bit_not_the_mean():
    print("checking that centring never samples between the eyes")
    # eye centres 265.4, 260.4, 267.4 and 260.4 ps lie beyond the sampling range of 232 to 247.5 ps
    # and the data's 4.4 ps of shift; at code 0 they wrap to -29.1, 28.4, -27.1 and 28.4 ps, whose
    # mean is near zero, while code 31 with the data four codes earlier leaves bit 2 15.5 ps off
    script = (f"set data [lrepeat 4 {linear(30, 1.1)}]\n"
              f"puts [lane::centring {{265.4e-12 260.4e-12 267.4e-12 260.4e-12}} 200e-12 {{4 4 4 4}} $data "
              f"{linear(22, 0.5)} 10e-12]\n")
    centre, shift, error = tcl(script)[0].split()
    assert (int(centre), int(shift)) == (31, -4)
    assert float(error) == pytest.approx(15.5e-12, abs=0.05e-12)


@pytest.mark.parametrize("shift", [0, -2])
def test_offsets_follow_each_bit_and_the_data_shift(shift):
    print(f"checking each bit's eye centre against the sampling instant, data shift {shift}")
    # sampling at 200 + (40 + 20) + 10 = 270 ps; centres 5 ps apart, and a shift of -2 codes moves
    # every bit 2.2 ps earlier
    script = (f"set data [lrepeat 4 {linear(30, 1.1)}]\n"
              f"puts [lane::offsets {{265e-12 270e-12 275e-12 300e-12}} 200e-12 {{4 6 4 8}} {shift} $data "
              f"{linear(40, 1.0)} 20 10e-12]\n")
    values = [float(value) for value in tcl(script)[0].split()]
    moved = 1.1e-12 * shift
    expected = [-5e-12 + moved, moved, 5e-12 + moved, 30e-12 + moved]
    expected = [value - 62.5e-12 * round(value / 62.5e-12) for value in expected]
    assert values == pytest.approx(expected, abs=1e-15)


def test_channel_stand_in_matches_the_model():
    print("checking the channel's DC resistance against the model")
    totals = dict(zip(*[iter(tcl("puts [lane::channel_resistance]\n")[0].split())] * 2))
    for label in ("1", "2", "4", "c", "a1", "a4"):
        assert float(totals[label]) == pytest.approx(channel.R_DC * channel.LENGTH, rel=1e-4)
    assert float(totals["3"]) == pytest.approx(channel.R_DC * (channel.LENGTH + channel.skew_length()), rel=1e-4)


def test_solution_file_reads_nodes_only(tmp_path):
    print("checking a solution file and its nodesets")
    path = tmp_path / "point.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 0.7\n.ic v(x1.a) = 1.5e-06\n"
                    ".ic v(n.x1.nm#di) = 0.3\n")
    lines = tcl(f"set values [spice::read_solution {{{path}}}]\nputs $values\nputs [spice::nodesets $values]\n"
                "puts [spice::initial_conditions $values]\n")
    assert lines[0].split() == ["vdd", "0.7", "x1.a", "1.5e-06"]
    assert lines[1:3] == [".nodeset v(vdd)=0.7", ".nodeset v(x1.a)=1.5e-06"]
    assert lines[3:5] == [".ic v(vdd)=0.7", ".ic v(x1.a)=1.5e-06"]


@pytest.mark.parametrize("text", [".ic v(vdd) = nan\n", "* empty\n", ".ic v(vdd) = 0.7x\n"])
def test_garbled_solution_fails(tmp_path, text):
    print(f"checking that {text.strip()!r} fails")
    path = tmp_path / "point.ic"
    path.write_text(text)
    script = "".join(f"source {{{LIBRARY / 'spice.tcl'}}}\n") + f"spice::read_solution {{{path}}}\n"
    result = subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


def test_decoder_settings_follow_the_bundle():
    print("reading each bit's decoder settings from the receiver bundle")
    settings = tcl("foreach item [spice::decoder_settings] {puts $item}\n")[:4]
    assert len(settings) == 4
    for item in settings:
        assert {word.split("=")[0] for word in item.split()} == {"rshunt", "rdeg", "cdeg"}
    assert settings[1] == settings[3]
    assert settings[2] != settings[0]


def schedule(codes, vdd=0.7, first=1.2e-9, dwell=0.8e-9, wait=0.25e-9):
    """Each code source's PWL points, parsed from lane::code_schedule."""
    lines = tcl(f"puts -nonewline [lane::code_schedule {{{codes}}} {vdd} {first} {dwell} {wait}]\n")
    sources = {}
    for line in filter(None, lines):
        name, node, ground, shape = line.split(" ", 3)
        assert shape.startswith("PWL(") and shape.endswith(")")
        values = [float(value) for value in shape[4:-1].split()]
        sources[name] = list(zip(values[0::2], values[1::2]))
    return sources


def level(points, time):
    """Value of a PWL at a time, straight lines between points."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_code_schedule_steps_each_code_before_its_window():
    print("checking that each clock code settles before its own window")
    codes = [0, 8, 16, 24, 31]
    sources = schedule(" ".join(map(str, codes)))
    assert sorted(sources) == [f"vcode{bit}" for bit in range(5)]
    for index, code in enumerate(codes):
        opens = 1.2e-9 + index * 0.8e-9
        for time in (opens - 0.2e-9, opens, opens + 0.5e-9):
            read = sum(1 << bit for bit in range(5) if level(sources[f"vcode{bit}"], time) > 0.35)
            assert read == code, (code, time)
    # the step into code 16 lies 0.25 ns before its window, not earlier
    assert level(sources["vcode4"], 1.2e-9 + 2 * 0.8e-9 - 0.27e-9) == 0.0


def test_code_schedule_holds_a_single_code():
    print("checking a one-code schedule")
    sources = schedule("21", vdd=0.665)
    assert [sources[f"vcode{bit}"] for bit in range(5)] == [[(0.0, 0.665)], [(0.0, 0.0)], [(0.0, 0.665)],
                                                          [(0.0, 0.0)], [(0.0, 0.665)]]


@pytest.mark.parametrize("codes", ["", "3 32", "4 x"])
def test_code_schedule_refuses_a_bad_list(codes):
    print(f"checking that the schedule '{codes}' is refused")
    text = "".join(f"source {{{LIBRARY / name}}}\n" for name in ("spice.tcl", "deskew.tcl", "lane.tcl"))
    script = text + f"if {{[catch {{lane::code_schedule {{{codes}}} 0.7 1e-9 1e-9 1e-10}} message]}} {{puts refused}}\n"
    result = subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True, timeout=60)
    assert result.stdout.split() == ["refused"]


def launch_codes(arrivals_ps, step_ps):
    """Launch codes for arrivals in ps, the launch delay 100 ps plus step_ps a code."""
    arrivals = " ".join(f"{value}e-12" for value in arrivals_ps)
    return [int(code) for code in tcl(f"puts [lane::launch_codes {{{arrivals}}} {linear(100, step_ps)}]\n")[0].split()]


def test_launch_codes_bring_the_lines_together():
    print("checking the launch codes against line 3's extra length")
    # line 3 arrives 12.6 to 12.8 ps after the others and launches at code 2; the clock takes the
    # rounded mean of 15, 15, 2 and 15
    assert launch_codes([202.6, 202.4, 215.2, 202.4], 1.0) == [15, 15, 2, 15, 12]
    # twice the step halves the codes above the floor
    assert launch_codes([202.6, 202.4, 215.2, 202.4], 2.0) == [8, 8, 2, 8, 7]


def test_launch_codes_follow_the_latest_line_wherever_it_is():
    print("checking that the latest line launches at the floor in either order")
    assert launch_codes([215.2, 202.4, 202.6, 202.4], 1.0) == [2, 15, 15, 15, 12]
    assert launch_codes([202.4, 202.6, 202.4, 215.2], 1.0) == [15, 15, 15, 2, 12]


@pytest.mark.parametrize("arrivals, codes", [("200e-12 210e-12 205e-12", 32), ("200e-12 210e-12 205e-12 201e-12", 31)])
def test_launch_codes_refuse_short_lists(arrivals, codes):
    print("checking that a short list of arrivals or delays is refused")
    text = "".join(f"source {{{LIBRARY / name}}}\n" for name in ("spice.tcl", "deskew.tcl", "lane.tcl"))
    script = (text + f"set delays [lrange {linear(100, 1.0)} 0 {codes - 1}]\n"
              f"if {{[catch {{lane::launch_codes {{{arrivals}}} $delays}} message]}} {{puts refused}}\n")
    result = subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True, timeout=60)
    assert result.stdout.split() == ["refused"]


def test_block_bench_sums_cpu_and_reports_failures(tmp_path):
    print("checking the block bench runner on a stand-in bench")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "stand_in.tcl").write_text(
        'puts "corner [lindex $argv 0] [lrange $argv 1 end]"\n'
        'puts "ngspice: first took 1.5 CPU-s"\nputs "FAIL: a budget"\nputs "ngspice: second took 2 CPU-s"\nexit 1\n')
    lines = tcl(f"set lane::root {{{tmp_path}}}\n"
                "lassign [lane::block_bench stand_in \"stand-in bench\" [spice::corner tt] lane] text seconds\n"
                "puts \"seconds $seconds\"\nputs [lindex [split $text \\n] 0]\n")
    assert "lane: stand-in bench: FAIL: a budget" in lines
    assert "lane: stand-in bench exited non-zero" in lines
    assert "seconds 3.5" in lines
    assert "corner tt lane" in lines
