"""rx_ref loop gain bench: the loop is opened at the feedback gate only, and a netlist it can't open fails."""

import os
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = (ROOT / "cells" / "rx_ref.sp").read_text()


@pytest.fixture
def stubs(tmp_path):
    """A PATH whose ngspice only leaves a mark and fails, and a run folder of the test's own."""
    folder = tmp_path / "stubs"
    folder.mkdir()
    mark = tmp_path / "simulated"
    stub = folder / "ngspice"
    stub.write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
    stub.chmod(stub.stat().st_mode | stat.S_IEXEC)
    return tmp_path, folder, mark


def run_refloop(netlist_text, stubs):
    tmp_path, folder, mark = stubs
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(netlist_text)
    runs = tmp_path / "run"
    runs.mkdir()
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PATH"] = f"{folder}{os.pathsep}{environment.get('PATH', '')}"
    environment["SIGNOFF_NETLIST"] = str(netlist)
    environment["SIGNOFF_DIR"] = str(runs)
    result = subprocess.run(["tclsh", str(ROOT / "benches" / "refloop.tcl"), "tt"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    deck = runs / "refloop.sp"
    return result.returncode, lines, mark.exists(), deck.read_text() if deck.exists() else None


def test_opens_only_the_feedback_gate(stubs):
    print("checking the opened copy of rx_ref")
    status, lines, simulated, deck = run_refloop(CELL, stubs)
    assert status != 0 and simulated
    assert deck is not None
    start = deck.index(".subckt rx_ref_open clk ref feedback vdd vss")
    copy = deck[start:deck.index(".ends rx_ref_open", start)]
    assert "\nNinn x1b feedback sb " in copy
    assert "\nNinp x1a mean2 sa " in copy
    assert copy.count(" feedback ") == 2
    original = CELL[CELL.index(".subckt rx_ref clk"):CELL.index(".ends rx_ref\n")]
    assert copy.replace("Ninn x1b feedback sb", "Ninn x1b ref sb").split("\n")[1:] == original.split("\n")[1:]
    assert "Xref clk ref feedback vdd 0 rx_ref_open" in deck


def test_refuses_a_netlist_without_rx_ref(stubs):
    print("checking a netlist without rx_ref")
    text = CELL.replace(".subckt rx_ref clk ref vdd vss", ".subckt rx_other clk ref vdd vss")
    status, lines, simulated, _ = run_refloop(text, stubs)
    print("\n".join(lines))
    assert status != 0 and not simulated
    assert len(lines) == 1 and "no '.subckt rx_ref clk ref vdd vss'" in lines[0]


def test_refuses_a_feedback_gate_off_ref(stubs):
    print("checking an rx_ref whose pair does not take ref")
    text = CELL.replace("Ninn x1b ref sb", "Ninn x1b mean2 sb")
    status, lines, simulated, _ = run_refloop(text, stubs)
    print("\n".join(lines))
    assert status != 0 and not simulated
    assert len(lines) == 1 and "found 0" in lines[0]
