"""Offset figure of the center bench, from the table that its deck writes in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from position import BenchError, read_table


def offset_pct(first: float, last: float, split: float) -> float:
    """Split-input output in percent of the output change from node 1 to the last node."""
    span = last - first
    if not span > 0:
        raise BenchError(f"the output falls or stays from node 1 to the last node ({first:g} A to {last:g} A)")
    return 100 * split / span


def main() -> int:
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        rows = read_table(Path(folder) / "center.txt", ["case", "io", "idd"], ["first", "last", "split"])
        figure = offset_pct(rows["first"][0], rows["last"][0], rows["split"][0])
    except BenchError as error:
        print(f"center: {error}", file=sys.stderr)
        return 1
    print(f"offset_pct = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
