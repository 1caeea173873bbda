"""Table slice for the tests."""

import os
import shutil
import sys
import tempfile
from pathlib import Path

from sawless_sizer import tablebuild, tables

HERE = Path(__file__).resolve().parent
GRID = HERE / "table_slice.toml"
SLICE = HERE / "table_slice"
NOTE = "written by tests/cases/make_table_slice.py from tests/cases/table_slice.toml; do not edit, run the script again"


def main():
    grid = tables.load_grid(GRID)
    with tempfile.TemporaryDirectory() as folder:
        written, _ = tablebuild.build(grid, folder, os.cpu_count() or 1, note=NOTE)

        # keep the tables, not the runs or plots
        if SLICE.exists():
            shutil.rmtree(SLICE)
        SLICE.mkdir()
        for path in written:
            if path.suffix == ".npz":
                shutil.copy(path, SLICE / path.name)
                print(f"slice: wrote {SLICE / path.name}")
    (SLICE / "README").write_text(f"These tables were {NOTE}.\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
