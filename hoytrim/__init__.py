"""hoytrim: sizes, draws and characterises trimamp, a 7-bit trimmed gain stage on sky130A."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
