"""Batch Magic runs and .mag parsing."""

import re
import subprocess
from pathlib import Path

from . import kit


class MagicError(Exception):
    pass


def run(script, folder, log_name):
    """Run a Tcl script in batch Magic inside folder and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(Path(script).resolve())]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic did not finish {script} within 600 s") from None
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    if done.returncode != 0:
        raise MagicError(f"magic exited {done.returncode} on {script}, see {folder / log_name}")
    for line in output.splitlines():
        if re.search(r"^(Error|ERROR)|invalid command name|can't read|wrong # args|expected (integer|floating)", line):
            raise MagicError(f"magic reported '{line.strip()}' on {script}, see {folder / log_name}")
    return output


def read_mag(path):
    """Rectangles per layer and labels of a .mag file, in um."""
    rects = {}
    labels = []
    scale = 0.01
    layer = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            scale = 0.01 * int(words[1]) / int(words[2])
        elif words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer not in (None, "checkpaint"):
            box = tuple(round(int(value) * scale, 4) for value in words[1:5])
            rects.setdefault(layer, []).append(box)
        elif words[0] == "rlabel":
            box = tuple(round(int(value) * scale, 4) for value in words[2:6])
            labels.append({"layer": words[1], "box": box, "text": words[-1]})
    return rects, labels
