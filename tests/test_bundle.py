"""Rounds in which a bundle's blocks find their own operating points."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = [ROOT / "benches" / "lib" / name for name in ("spice.tcl", "nodeset.tcl", "bundle.tcl")]

CELLS = """* test cells
.subckt amp in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2
Nn out in vss vss nmos_lvt nfin=2
.ends amp
.subckt mix a b out vdd vss
Na out a vss vss nmos_lvt nfin=1
Nb out b vss vss nmos_lvt nfin=1
.ends mix
.subckt cap a vdd vss
C1 a vss 1f
.ends cap
"""


def tcl(tmp_path, script):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    path = tmp_path / "run.tcl"
    sources = "".join(f"source {library}\n" for library in LIBRARIES)
    path.write_text(sources + script)
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, cwd=ROOT)
    return result


def rounds(tmp_path, bundle, known):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    script = (
        "set bundle::outputs {amp {out} mix {out}}\n"
        "set bundle::passive {cap}\n"
        f"set handle [open {cells}]\nset cells [bundle::ports [read $handle]]\nclose $handle\n"
        f"lassign [bundle::read {{{bundle}}} top] ports instances\n"
        f"foreach round [bundle::rounds $cells $instances {{{known}}}] {{\n"
        "    puts [lmap item $round {lindex $item 0}]\n}\n"
    )
    result = tcl(tmp_path, script)
    if result.returncode:
        raise RuntimeError(result.stderr.strip())
    return [line.split() for line in result.stdout.splitlines()]


CHAIN = """.subckt top in out vdd vss
Xlast mid2 out vdd vss amp
Xmix mid1 in mid2 vdd vss mix
Xfirst in mid1 vdd vss amp
Xload in vdd vss cap
.ends top
"""


def test_chain_written_backwards_solves_front_to_back(tmp_path):
    assert rounds(tmp_path, CHAIN, "in vdd vss") == [["xfirst"], ["xmix"], ["xlast"]]


def test_parallel_blocks_share_a_round(tmp_path):
    bundle = """.subckt top a b y z vdd vss
Xtwo b z vdd vss amp
Xone a y vdd vss amp
.ends top
"""
    assert rounds(tmp_path, bundle, "a b vdd vss") == [["xtwo", "xone"]]


def test_block_on_undriven_net_fails(tmp_path):
    bundle = """.subckt top in out vdd vss
Xmix in floating out vdd vss mix
.ends top
"""
    with pytest.raises(RuntimeError, match="xmix wait on nets that no block drives"):
        rounds(tmp_path, bundle, "in vdd vss")


def test_passive_block_on_solved_net_fails(tmp_path):
    bundle = """.subckt top in out vdd vss
Xamp in out vdd vss amp
Xload out vdd vss cap
.ends top
"""
    with pytest.raises(RuntimeError, match="xload .cap. has net out, which no bundle port fixes"):
        rounds(tmp_path, bundle, "in vdd vss")


def test_wrong_port_count_fails(tmp_path):
    bundle = """.subckt top in out vdd vss
Xamp in out vdd amp
.ends top
"""
    with pytest.raises(RuntimeError, match="xamp gives 3 nets to amp, which has 4 ports"):
        rounds(tmp_path, bundle, "in vdd vss")


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no subcircuit top"):
        rounds(tmp_path, ".subckt other a\n.ends other\n", "a")


def test_parameters_stay_with_their_instance(tmp_path):
    script = (
        "lassign [bundle::read {.subckt top a b\nXd a\n+ b dec rdeg=3k cdeg=100f\n.ends top} top] ports instances\n"
        "puts $ports\nputs [lindex $instances 0]\n"
    )
    result = tcl(tmp_path, script)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["a b", "xd {a b} dec {rdeg=3k cdeg=100f}"]


def test_receiver_bundle_rounds(tmp_path):
    script = (
        f"set handle [open {ROOT / 'cells' / 'levels' / 'rx_bundle.sp'}]\n"
        "lassign [bundle::read [read $handle] rx_bundle] ports instances\nclose $handle\n"
        "set known [lsearch -all -inline -regexp -not $ports {^q[0-3][eo]$}]\n"
        "foreach round [bundle::rounds [bundle::ports [bundle::cell_text]] $instances $known] {\n"
        "    puts [lsort [lmap item $round {lindex $item 0}]]\n}\n"
    )
    result = tcl(tmp_path, script)
    assert result.returncode == 0, result.stderr
    trims = [f"xtrim{bit}{side}" for bit in range(4) for side in "eo"]
    slicers = [f"xslice{bit}{side}" for bit in range(4) for side in "eo"]
    assert [line.split() for line in result.stdout.splitlines()] == [
        sorted(["xref", *trims]),
        ["xref1", "xref2", "xref3", "xref4", "xrefc"],
        ["xclock", "xline1", "xline2", "xline3", "xline4"],
        ["xc2c", "xdec0", "xdec1", "xdec2", "xdec3"],
        sorted(slicers),
    ]
