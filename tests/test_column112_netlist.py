"""112-pixel netlist checks"""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("make_column112", ROOT / "cells/make_column112.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlists_match_their_generator():
    module = generator()
    assert (ROOT / "cells/pixel_array112.spice").read_text() == module.pixel_array()
    assert (ROOT / "cells/column112.spice").read_text() == module.column()


def test_every_pixel_drives_its_address():
    text = (ROOT / "cells/pixel_array112.spice").read_text()
    for pixel in range(112):
        lines = set(re.findall(rf"^xaddress{pixel}_\d+ (A\d) GATE{pixel} ", text, re.MULTILINE))
        assert lines == {f"A{bit}" for bit in range(7) if pixel >> bit & 1}, pixel
        assert re.search(rf"^xoutput{pixel} NOUT GATE{pixel} ", text, re.MULTILINE), pixel
