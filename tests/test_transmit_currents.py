"""Transmitter currents that the benches read from the netlists."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "benches" / "lib" / "transmit.tcl"


def tcl(tmp_path, script, root=None):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    prefix = f"source {LIBRARY}\n"
    if root is not None:
        prefix += f"set transmit::root {root}\n"
    path = tmp_path / "run.tcl"
    path.write_text(prefix + script)
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True)


def values(tmp_path, script, root=None):
    result = tcl(tmp_path, script, root)
    if result.returncode:
        raise RuntimeError(result.stderr.strip())
    return [float(word) for word in result.stdout.split()]


def test_currents_of_the_netlists(tmp_path):
    print("reading the cell currents of tx_bundle and tx_bias")
    iu = values(tmp_path, "puts [dict get [transmit::currents] iu]")
    assert iu == pytest.approx([0.30e-3, 0.525e-3, 0.75e-3, 0.525e-3])
    assert iu[0] + iu[2] == pytest.approx(iu[1] + iu[3])
    i0, low, high = values(tmp_path, "set c [transmit::currents]\nputs \"[dict get $c i0] [dict get $c clock_low] [dict get $c clock_high]\"")
    assert i0 == pytest.approx(0.25e-3)
    assert low == pytest.approx(1.25e-3)
    assert high == pytest.approx(5.25e-3)


def test_line_current_known_answers(tmp_path):
    print("checking line currents against the code by hand")
    currents = "set c [dict create iu {1e-3 2e-3 3e-3 4e-3} i0 0.5e-3]\n"
    # every bit low: lines carry I0 plus the cells whose sign is negative
    low = values(tmp_path, currents + "foreach line {1 2 3 4} { puts [transmit::line_current $c $line {-1 -1 -1 -1}] }")
    assert low == pytest.approx([0.5e-3, 0.5e-3 + 2 * 7e-3, 0.5e-3 + 2 * 6e-3, 0.5e-3 + 2 * 5e-3])
    # bit 2 alone high: line 2 carries t2's negative sign, so its cell turns off, and line 3's turns on
    one = values(tmp_path, currents + "puts [transmit::line_current $c 2 {-1 -1 1 -1}]\nputs [transmit::line_current $c 3 {-1 -1 1 -1}]")
    assert one == pytest.approx([0.5e-3 + 2 * 4e-3, 0.5e-3 + 2 * 6e-3 + 2 * 3e-3])


@pytest.mark.parametrize("old, new, message", [
    ("Xcell32 z32 z32b l3 vss vbp vdd vss tx_cell fingers=30",
     "Xcell32 z32 z32b l3 vss vbp vdd vss tx_cell fingers=31", "bit 2's cells different fingers"),
    ("Xcell10 z10 z10b l1 vss vbp vdd vss tx_cell fingers=12 drive=11",
     "Xcell10 z10 z10b l1 vss vbp vdd vss tx_cell", "line 1, bit 0"),
])
def test_garbled_fingers_fail(tmp_path, old, new, message):
    print(f"checking that a garbled bundle fails with: {message}")
    (tmp_path / "cells" / "levels").mkdir(parents=True)
    bundle = (ROOT / "cells" / "levels" / "tx_bundle.sp").read_text()
    assert old in bundle
    (tmp_path / "cells" / "levels" / "tx_bundle.sp").write_text(bundle.replace(old, new))
    shutil.copy(ROOT / "cells" / "tx_bias.sp", tmp_path / "cells" / "tx_bias.sp")
    result = tcl(tmp_path, "transmit::currents", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
