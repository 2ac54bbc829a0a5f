"""Shared test set-up"""

import sys
from pathlib import Path

# import caecol from this checkout, whatever folder pytest starts in
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
