#!/usr/bin/env python3
"""Design point case for the tests."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# size the reference design into the case folder, passing on options such as --jobs
done = subprocess.run([sys.executable, "-m", "sawless_sizer.cli", "size", "designs/rauch_2m.toml",
                       "--out", "tests/cases/rauch_2m_point.json", *sys.argv[1:]], cwd=ROOT)
sys.exit(done.returncode)
