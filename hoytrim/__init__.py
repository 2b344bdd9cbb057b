# ----------------------------------------------------------------------
# __init__.py: hoytrim, sizing tool of trimamp on sky130A
# ----------------------------------------------------------------------
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
