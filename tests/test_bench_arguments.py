"""Bench command lines: a bad corner or override is refused before anything is simulated."""

import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("lane", "deskew", "tx", "txdly", "ref", "refloop", "decoder", "slicer", "topology", "c2c", "drift", "offset")
REFUSED = (
    ["bogus"],
    ["tt", "wirex"],
    ["tt", "wirex="],
    ["tt", "wirex=abc"],
    ["tt", "colour=2"],
)


@pytest.fixture(scope="module")
def stub_path(tmp_path_factory):
    """A PATH whose ngspice and python only leave a mark, so any simulation shows."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    folder = tmp_path_factory.mktemp("stubs")
    mark = folder / "simulated"
    for name in ("ngspice", "python", "python3"):
        stub = folder / name
        stub.write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
        stub.chmod(stub.stat().st_mode | stat.S_IEXEC)
    return folder, mark


def run_bench(bench, words, stub_path):
    folder, mark = stub_path
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PATH"] = f"{folder}{os.pathsep}{environment.get('PATH', '')}"
    result = subprocess.run(["tclsh", str(ROOT / "benches" / f"{bench}.tcl"), *words], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    return result.returncode, lines, mark.exists()


@pytest.mark.parametrize("words", REFUSED, ids=lambda words: " ".join(words))
@pytest.mark.parametrize("bench", BENCHES)
def test_bench_refuses_bad_input(bench, words, stub_path):
    print(f"running {bench}.tcl {' '.join(words)}")
    status, lines, simulated = run_bench(bench, words, stub_path)
    print("\n".join(lines))
    assert status != 0
    assert len(lines) == 1
    assert lines[0].startswith(f"{bench}: ")
    assert not simulated


@pytest.mark.parametrize("words, text", [
    (["bogus"], "no corner named 'bogus'"),
    (["tt", "wirex"], "'wirex' is not a KEY=VALUE override"),
    (["tt", "wirex="], "'wirex=' has no value"),
    (["tt", "wirex=abc"], "'wirex=abc' is not a number"),
    (["tt", "colour=2"], "unknown key 'colour'"),
    (["tt", "process=xx"], "must be tt, ss or ff"),
    (["tt", "vdd=7"], "outside"),
    (["wirex=2", "tt"], "give the corner first"),
])
def test_refusal_names_the_fault(words, text, stub_path):
    print(f"checking the message for {' '.join(words)}")
    status, lines, simulated = run_bench("ref", words, stub_path)
    assert status != 0 and not simulated
    assert text in lines[0]


def corner_of(words):
    """Corner, the words passed on to other benches and the run folder's name, from the bench library."""
    script = (f"source {{{ROOT / 'benches' / 'lib' / 'spice.tcl'}}}\n"
              "set corner [spice::arguments $argv]\n"
              "puts [dict remove $corner overrides]\n"
              "puts [spice::words $corner]\n"
              "puts [file tail [spice::folder_name probe $corner]]\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["tclsh", "/dev/stdin", *words], input=script, capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    corner, passed, folder = result.stdout.splitlines()
    pairs = corner.split()
    return dict(zip(pairs[0::2], pairs[1::2])), passed.split(), folder


def test_override_applies_and_names_the_folder():
    print("checking a crossed corner")
    corner, passed, folder = corner_of(["ss_hot", "vdd=0.735", "temp=0"])
    assert corner["vdd"] == "0.735" and corner["temp"] == "0" and corner["rscale"] == "0.8"
    assert passed == ["ss_hot", "vdd=0.735", "temp=0"]
    assert folder == "ss_hot_vdd0.735_temp0"


def test_signoff_corner_reaches_other_benches():
    print("checking that a corner from signoff's environment is passed on whole")
    script = (f"source {{{ROOT / 'benches' / 'lib' / 'spice.tcl'}}}\n"
              "puts [spice::words [spice::arguments {}]]\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_CORNER="ss_hot", SIGNOFF_PROCESS="ss", SIGNOFF_VDD="0.665",
                       SIGNOFF_TEMP="105", SIGNOFF_RSCALE="0.8", SIGNOFF_CSCALE="1.2", SIGNOFF_WIREX="2")
    result = subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["ss_hot", "wirex=2"]
    environment["SIGNOFF_WIREX"] = "1"
    result = subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.stdout.split() == ["ss_hot"]


def test_named_corner_keeps_its_folder():
    print("checking the named corner's folder")
    corner, passed, folder = corner_of(["ss_hot"])
    assert corner["vdd"] == "0.665" and passed == ["ss_hot"] and folder == "ss_hot"
    _, _, doubled = corner_of(["tt", "wirex=2"])
    assert doubled == "tt_wirex2"
    _, _, crossed = corner_of(["ff_cold", "rscale=0.8", "cscale=1.2"])
    assert crossed == "ff_cold_rscale0.8_cscale1.2"
