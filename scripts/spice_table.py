"""Reads the tables that ngspice's wrdata writes with wr_vecnames and wr_singlescale set."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class TableError(Exception):
    """The file is missing, cut short or not a table."""


def read(path, columns, min_rows=10):
    """Return {name: array} for the wanted columns, the first being the scale."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    names = [name.lower() for name in header]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    if len(body) < min_rows:
        raise TableError(f"{path}: {len(body)} rows, fewer than {min_rows}")
    try:
        data = np.array([[float(word) for word in row] for row in body])
    except ValueError as error:
        raise TableError(f"{path}: a row is not numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise TableError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")
    scale = data[:, names.index(columns[0].lower())]
    if np.any(np.diff(scale) < 0):
        raise TableError(f"{path}: the scale {columns[0]} runs backwards")
    return {name: data[:, names.index(name.lower())] for name in columns}


def run_folder():
    """The folder that signoff runs the bench in, or the current one."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def report(figures):
    """Print each figure as 'name = number'; a figure that is not finite can't be judged."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise TableError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script's measurement, turning any fault into a non-zero exit."""
    try:
        report(measure(run_folder()))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
