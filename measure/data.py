# ----------------------------------------------------------------------------
# data.py : read ngspice tables and bench folders
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale; v(x) is read as x."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0]]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields under {len(header)} names")
    try:
        values = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        table[name] = values[:, header.index(name)]
    return table


def commit():
    """The project's short commit, for the provenance line of a record."""
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"git rev-parse failed: {done.stderr.strip()}")
    return done.stdout.strip()


def figure(name, value, digits=6):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")
