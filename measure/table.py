"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import os


class TableError(ValueError):
    pass


def resolve(path):
    # post scripts start in the project root, while decks write into their own run folder
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not os.path.isabs(path):
        return os.path.join(run_folder, path)
    return path


def read(path, columns):
    """Return {name: list of floats} for the named columns, after checking every row."""
    path = resolve(path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two data rows")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")

    data = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise TableError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        for name in columns:
            try:
                value = float(row[header.index(name)])
            except ValueError as error:
                raise TableError(f"{path}:{number}: not a number in {name}") from error
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} is {value}")
            data[name].append(value)
    return data
