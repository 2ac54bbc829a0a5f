"""112-pixel planted driver fault"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/column112_small_driver.patch"


def patched_copy(folder):
    """Copy the generator and its netlists, and apply the patch to the copy."""
    (folder / "cells").mkdir()
    for name in ("make_column112.py", "pixel_array112.spice", "column112.spice"):
        shutil.copy(ROOT / "cells" / name, folder / "cells" / name)
    print(f"applying {PATCH.name} in {folder}")
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(PATCH)], cwd=folder, check=True,
                   capture_output=True, text=True)
    return folder


def test_patch_says_it_is_deliberate():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_patched_generator_writes_patched_netlist(tmp_path):
    folder = patched_copy(tmp_path)
    committed = {name: (folder / "cells" / name).read_text() for name in ("pixel_array112.spice", "column112.spice")}

    # rerun the patched generator and compare
    subprocess.run([sys.executable, "cells/make_column112.py"], cwd=folder, check=True)
    for name, text in committed.items():
        assert (folder / "cells" / name).read_text() == text, name


def test_every_driver_is_one_micron(tmp_path):
    text = (patched_copy(tmp_path) / "cells/pixel_array112.spice").read_text()
    drivers = re.findall(r"^x(?:output|address)\S+ \S+ GATE\d+ VSS VSS sg13_hv_nmos (.*)$", text, re.MULTILINE)
    assert len(drivers) == 112 + sum(bin(pixel).count("1") for pixel in range(112))
    assert set(drivers) == {"w=1u l=0.45u ng=1"}
