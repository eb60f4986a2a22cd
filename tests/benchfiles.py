import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def write_table(path, table, names, rows=None, digits=9):
    """A table in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    data = np.column_stack([table[name] for name in names])[:rows]
    np.savetxt(path, data, fmt=f"% .{digits}e", header=" ".join(names), comments="")
    return path


def damage(path, kind):
    """Cut a written table to a third, or garble a number on its last line."""
    text = path.read_text()
    if kind == "truncated":
        path.write_text(text[: len(text) // 3])
    elif kind == "garbled":
        lines = text.splitlines()
        lines[-1] = lines[-1].replace("e", "?", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        raise ValueError(f"no damage called {kind}")


def run_post(script, folder):
    """Run a bench's post script on a run folder, as signoff does."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)
