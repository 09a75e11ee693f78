"""Device sizing of the position sensor from gm/ID tables and Pelgrom's law."""

from .rules import (Budget, Check, Context, Design, SizedDevice, SizingError, drain_width, floor_squares,
                    headroom_ratio, injection, inversion_squares, mismatch_area, pick_worst, shape, snap, snap_up,
                    split)
from .sensor import Engine, Sizing, main, report, size_sensor
