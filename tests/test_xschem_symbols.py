import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import xschem_symbols  # noqa: E402


@pytest.mark.parametrize("cell", xschem_symbols.CELLS)
def test_symbol_is_current(cell):
    assert (ROOT / "xschem" / f"{cell}.sym").read_text() == xschem_symbols.symbol(cell)


def test_ports_of_a_cell_without_subckt_fail(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "trsw_ls.spice").write_text("* trsw_ls\n.subckt trsw_other A B\n.ends\n")
    monkeypatch.setattr(xschem_symbols, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="no .subckt trsw_ls"):
        xschem_symbols.ports("trsw_ls")


def test_placed_symbols_netlist_to_their_subcircuits(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    # xschem exits without a netlist where HOME has no .xschem folder
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    command = [xschem, "-n", "-s", "-q", "-x", "--tcl",
               f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
               "-o", str(tmp_path), str(ROOT / "tests" / "cases" / "xschem_place.sch")]
    subprocess.run(command, check=True, cwd=tmp_path, env={"HOME": str(home), "PATH": "/usr/bin:/bin:/usr/local/bin"},
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=120)
    netlist = (tmp_path / "xschem_place.spice").read_text()
    instances = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            instances[words[0]] = words[1:]
    for instance, cell in (("xthrow", "trsw_throw"), ("xbypass", "trsw_bypass"), ("xls", "trsw_ls"),
                           ("xoneshot", "trsw_oneshot"), ("xreplica", "trsw_replica"), ("xtop", "trsw_top")):
        assert instances[instance][-1] == cell
        assert len(instances[instance]) - 1 == len(xschem_symbols.ports(cell))
        assert re.search(rf"^\.include \S+/cells/{cell}\.spice$", netlist, re.MULTILINE)
