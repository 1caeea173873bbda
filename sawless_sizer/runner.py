"""Batch ngspice runs, one folder and one thread each."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import kit

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation interrupted", re.I)


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    outputs: tuple


def environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root().parent)
    env["PDK"] = kit.NAME
    env["OMP_NUM_THREADS"] = "1"
    return env


def spiceinit():
    """The kit's ngspice set-up, held to one thread."""
    source = kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise RunError(f"the kit's ngspice set-up {source} is missing")
    return source.read_text() + "\nset num_threads=1\n"


def run_one(deck, folder, setup):
    """Run one deck in a clean folder and return the folder, or raise with the reason."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(setup)
    (folder / "deck.spice").write_text(deck.text)
    log = folder / "ngspice.log"
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment(),
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None

    # exit status, then error lines, then the data files
    if done.returncode < 0:
        raise RunError(f"deck {deck.name}: ngspice was killed by signal {-done.returncode}, see {log}")
    if done.returncode != 0:
        raise RunError(f"deck {deck.name}: ngspice exited {done.returncode}: {first_error(log)}, see {log}")
    error = first_error(log, required=False)
    if error:
        raise RunError(f"deck {deck.name}: ngspice reported '{error}', see {log}")
    for name in deck.outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"deck {deck.name}: ngspice printed no data to {name}, see {log}")
    return folder


def first_error(log, required=True):
    for line in Path(log).read_text(errors="replace").splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return "no error line in the log" if required else None


def run_all(decks, root, jobs, label="ngspice", report=print):
    """Run every deck, at most jobs at a time, and raise once with every failure."""
    root = Path(root)
    setup = spiceinit()
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise RunError("two decks share a name, so they would share a run folder")
    folders = {}
    failures = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(run_one, deck, root / deck.name, setup): deck for deck in decks}
        for count, future in enumerate(as_completed(futures), start=1):
            deck = futures[future]
            try:
                folders[deck.name] = future.result()
                report(f"{label}: {count}/{len(decks)} {deck.name} done")
            except RunError as error:
                failures.append(str(error))
                report(f"{label}: {count}/{len(decks)} {deck.name} FAILED")
    if failures:
        raise RunError(f"{len(failures)} of {len(decks)} decks failed:\n  " + "\n  ".join(sorted(failures)))
    return folders
