__version__ = "0.1.0"

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data"
LIMITS = ROOT / "signoff/psd.limits.toml"
