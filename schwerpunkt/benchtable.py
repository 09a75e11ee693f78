"""The tables that the bench decks write: a header line, then one row per
case, keyed by its first field."""

import math
from pathlib import Path


class BenchError(RuntimeError):
    pass


def read_table(path: Path, header: list, keys: list) -> dict:
    """Rows of a bench table by their first field; every row must be there once, with finite numbers."""
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != header:
        raise BenchError(f"{path} does not start with {' '.join(header)}")
    rows = {}
    for fields in lines[1:]:
        if len(fields) != len(header):
            raise BenchError(f"{path}: cannot read {' '.join(fields)!r}")
        key = fields[0]
        if key not in keys or key in rows:
            raise BenchError(f"{path}: unexpected or repeated row {key!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"{path}: cannot read {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: row {key} is not a number")
        rows[key] = values
    missing = [key for key in keys if key not in rows]
    if missing:
        raise BenchError(f"{path} lacks rows {', '.join(missing)}")
    return rows
