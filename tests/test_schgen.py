import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "xschem" / "src"
CELLS = ROOT / "xschem" / "cells"

spec = importlib.util.spec_from_file_location("schgen", ROOT / "tools" / "schgen.py")
schgen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schgen)

TINY = """\
in a
out y
io vdd vss

P mp pmos_lvt 20n 2 y a vdd vdd | 2 fins: rise time into the load
N mn nmos_rvt 40n 1 y a vss vss | 1 fin at 2x length: weak pull-down
R rl {1.9k*rspread} y mid
C cl {0.15f*wirex*cspread} mid vss
"""


def tiny(text=TINY, name="tiny"):
    return schgen.parse(text, name)


# COMMITTED CELLS
def test_every_cell_has_a_description():
    cells = {path.stem for path in CELLS.glob("*.sch")}
    sources = {path.stem for path in SOURCES.glob("*.cell")}
    assert cells and cells == sources


def test_committed_cells_match_descriptions():
    assert schgen.main(["--check", *map(str, sorted(SOURCES.glob("*.cell")))]) == 0


def test_check_names_a_stale_cell(tmp_path, capsys):
    source = tmp_path / "tiny.cell"
    source.write_text(TINY)
    assert schgen.main([str(source), "--out", str(tmp_path)]) == 0
    assert schgen.main(["--check", str(source), "--out", str(tmp_path)]) == 0

    sch = tmp_path / "tiny.sch"
    sch.write_text(sch.read_text().replace("nfin=2", "nfin=3"))
    capsys.readouterr()
    assert schgen.main(["--check", str(source), "--out", str(tmp_path)]) == 1
    assert "tiny" in capsys.readouterr().err
    assert "nfin=2" not in sch.read_text()


# PARSER
def test_tiny_description_parses():
    ports, devices = tiny()
    assert ports == [("in", "a"), ("out", "y"), ("io", "vdd"), ("io", "vss")]
    assert [device["name"] for device in devices] == ["mp", "mn", "rl", "cl"]
    assert devices[0]["pins"] == ["y", "a", "vdd", "vdd"]
    assert devices[2]["value"] == "{1.9k*rspread}"


@pytest.mark.parametrize("line", [
    "N mx nmos_lvt 20n 1 y a vss | missing bulk",
    "N mx nmos_lvt 20n two y a vss vss | fins not a number",
    "N mx nmos_lvt 20n 0 y a vss vss | no fins",
    "N mx pmos_lvt 20n 1 y a vss vss | P model on an N line",
    "N mx nmos_lvt 30n 1 y a vss vss | odd length",
    "N mx nmos_lvt 20n 1 y a vss vss",
    "N mn nmos_lvt 20n 1 y a vss vss | name taken",
    "R rx 1.9k y vss",
    "C cx {0.15f*wirex} y vss",
    "X x1 y a vss vss",
])
def test_garbled_device_line_raises(line):
    with pytest.raises(schgen.DescriptionError):
        tiny(TINY + line + "\n")


@pytest.mark.parametrize("text", [
    TINY.replace("out y", "out y z"),
    TINY.replace("in a", "inout a"),
    TINY.replace("in a", "in a a"),
    TINY + "open vdd | on a device\n",
    TINY + "open q | not a port\n",
])
def test_unknown_port_raises(text):
    with pytest.raises(schgen.DescriptionError):
        tiny(text)


def test_declared_open_port_is_accepted():
    ports, _ = tiny(TINY.replace("out y", "out y z") + "open z | spare\n")
    assert ("out", "z") in ports


def test_schematic_carries_reasons_and_origin():
    sch = schgen.schematic("tiny", *tiny())
    assert "from xschem/src/tiny.cell" in sch
    assert "T {2 fins: rise time into the load}" in sch
    assert sch.index("name=p1 lab=a") < sch.index("name=p2 lab=y") < sch.index("name=p4 lab=vss")


# NETLIST
@pytest.mark.skipif(shutil.which("xschem") is None, reason="xschem not on PATH")
def test_tiny_netlist(tmp_path):
    source = tmp_path / "tiny.cell"
    source.write_text(TINY)
    assert schgen.main([str(source), "--out", str(tmp_path)]) == 0

    (Path(os.environ.get("HOME", "/root")) / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc",
                    "--tcl", "set undo_type memory", "-o", str(tmp_path), str(tmp_path / "tiny.sch")],
                   cwd=ROOT / "xschem", check=True, capture_output=True)
    netlist = [line.strip() for line in (tmp_path / "tiny.spice").read_text().splitlines()]
    body = [line for line in netlist if line and not line.startswith("*")]
    assert body == [
        ".subckt tiny a y vdd vss",
        "Nmp y a vdd vdd pmos_lvt l=20n nfin=2",
        "Nmn y a vss vss nmos_rvt l=40n nfin=1",
        "rl y mid {1.9k*rspread} m=1",
        "cl mid vss {0.15f*wirex*cspread} m=1",
        ".ends",
    ]
