import os
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def read_record(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    with path.open() as stream:
        header = stream.readline().split()
    if not header or header[0] != "time":
        raise RecordError(f"{path}: the first line does not name the vectors")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no vector {', '.join(missing)} (found {', '.join(header)})")

    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.shape[1] != len(header):
        raise RecordError(f"{path}: {data.shape[1]} fields where {len(header)} are named")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")

    if data.shape[0] < 2:
        raise RecordError(f"{path}: fewer than two samples")
    columns = {"time": data[:, 0]}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)
