"""Device sizing of the position sensor from gm/ID tables and Pelgrom's law."""

from .rules import (Budget, Check, Context, Design, SizedDevice, SizingError, channel_drive, floor_squares,
                    inversion_squares, mismatch_area, overdrive, pick_worst,
                    saturation_need, shape, snap, snap_down, snap_up, split)
from .sensor import Engine, Sizing, main, report, size_sensor
