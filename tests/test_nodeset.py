"""Switch-level start values of the bench library's nodeset helper."""

import shutil
import subprocess
from pathlib import Path

import pytest

LIBRARY = Path(__file__).resolve().parents[1] / "benches" / "lib" / "nodeset.tcl"

CELLS = """* test cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends inv

* latch: transparent on en, keeper otherwise
.subckt latch d en enb q vdd vss
Npass_n x en d vss nmos_lvt nfin=1
Npass_p x enb d vdd pmos_lvt nfin=1
Xfwd x q vdd vss inv
Xback q qb vdd vss inv
Nkeep_n x enb qb vss nmos_lvt nfin=1
Nkeep_p x en qb vdd pmos_lvt nfin=1
.ends latch

* nand with a stacked pull-down
.subckt nand a b y vdd vss
Npa y a vdd vdd pmos_lvt nfin=1
Npb y b vdd vdd pmos_lvt nfin=1
Nna y a mid vss nmos_lvt nfin=1
Nnb mid b vss vss nmos_lvt nfin=1
.ends nand

.subckt top d en enb a b q y vdd vss
Xl d en enb q vdd vss latch
Xg a b y vdd vss nand
.ends top
"""


def solve(tmp_path, fixed, start="", analog="", cells=CELLS, nodes="d en enb a b q y vdd 0"):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(cells)
    script = tmp_path / "run.tcl"
    script.write_text(
        f"source {LIBRARY}\n"
        f"set devices [nodeset::flatten [nodeset::read {netlist}] xt {{{nodes}}} top]\n"
        f"set levels [nodeset::solve $devices {{{fixed}}} {{{analog}}} {{{start}}}]\n"
        "foreach node [lsort [dict keys $levels]] { puts \"$node [dict get $levels $node]\" }\n"
    )
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return {line.split()[0]: int(line.split()[1]) for line in result.stdout.splitlines()}


def test_transparent_latch_and_nand(tmp_path):
    print("transparent latch follows d, nand of 1 and 1")
    levels = solve(tmp_path, "vdd 1 0 0 d 1 en 1 enb 0 a 1 b 1")
    assert levels["xt.xl.x"] == 1
    assert levels["q"] == 0
    assert levels["xt.xl.qb"] == 1
    assert levels["y"] == 0
    assert levels["xt.xg.mid"] == 0


def test_nand_output_high_when_one_input_low(tmp_path):
    print("nand of 1 and 0, stack node follows the on device")
    levels = solve(tmp_path, "vdd 1 0 0 d 0 en 1 enb 0 a 1 b 0")
    assert levels["y"] == 1
    assert levels["xt.xg.mid"] == 1
    assert levels["q"] == 1


@pytest.mark.parametrize("side", [0, 1])
def test_closed_latch_keeps_the_side_it_is_given(tmp_path, side):
    print(f"closed latch started on side {side}")
    start = f"xt.xl.x {side} q {1 - side} xt.xl.qb {side}"
    levels = solve(tmp_path, "vdd 1 0 0 d 1 en 0 enb 1 a 0 b 0", start=start)
    assert levels["xt.xl.x"] == side
    assert levels["q"] == 1 - side
    assert levels["xt.xl.qb"] == side


def test_analog_nodes_take_no_level(tmp_path):
    print("nodes matching an analog pattern are left out")
    levels = solve(tmp_path, "vdd 1 0 0 d 1 en 1 enb 0 a 1 b 1", analog="xt.xg.*")
    assert "xt.xg.mid" not in levels
    assert "xt.xl.x" in levels


def test_device_without_a_mos_model_fails(tmp_path):
    print("a device with no nmos or pmos model fails")
    broken = CELLS.replace("Npa y a vdd vdd pmos_lvt nfin=1", "Npa y a vdd vdd nokit_device nfin=1")
    with pytest.raises(RuntimeError, match="no nmos or pmos model"):
        solve(tmp_path, "vdd 1 0 0", cells=broken)


def test_wrong_port_count_fails(tmp_path):
    print("an instance with too few nodes fails")
    with pytest.raises(RuntimeError, match="ports"):
        solve(tmp_path, "vdd 1 0 0", nodes="d en enb a b q y vdd")


def test_includes_are_followed(tmp_path):
    print("cells reached through .include lines")
    (tmp_path / "inner.sp").write_text(CELLS)
    (tmp_path / "outer.sp").write_text(f'* list\n.include "{tmp_path / "inner.sp"}"\n')
    script = tmp_path / "run.tcl"
    script.write_text(
        f"source {LIBRARY}\n"
        f"set cells [nodeset::read {tmp_path / 'outer.sp'}]\n"
        "puts [lsort [dict keys $cells]]\n"
    )
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["inv", "latch", "nand", "top"]


def test_missing_include_fails(tmp_path):
    print("an include of a missing file fails")
    (tmp_path / "outer.sp").write_text('.include "nokit_missing.sp"\n')
    script = tmp_path / "run.tcl"
    script.write_text(f"source {LIBRARY}\nnodeset::read {tmp_path / 'outer.sp'}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode != 0


def test_subcircuit_parameters_are_not_ports(tmp_path):
    print("parameter defaults on .subckt and values on instances leave the ports alone")
    cells = CELLS.replace(".subckt inv a y vdd vss", ".subckt inv a y vdd vss size=2")
    cells = cells.replace("Xfwd x q vdd vss inv", "Xfwd x q vdd vss inv size=4")
    levels = solve(tmp_path, "en 1 enb 0 d 1 a 1 b 1 vdd 1 0 0", cells=cells)
    assert levels["q"] == 0
    assert levels["y"] == 0
