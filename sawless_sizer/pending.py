"""Rows of signoff/pending that the project's own checks judge."""

import fnmatch
from dataclasses import dataclass, field
from pathlib import Path

PATH = Path("signoff/pending")


class PendingError(Exception):
    pass


@dataclass
class Row:
    key: str
    parts: tuple
    reason: str
    line: int
    used: list = field(default_factory=list)

    def matches(self, *names):
        # parts left off at the end cover every value there
        return len(self.parts) <= len(names) and all(fnmatch.fnmatchcase(name, pattern)
                                                     for name, pattern in zip(names, self.parts))


def read(path, check, sizes=(1,)):
    """Rows keyed sizer:CHECK:..., each split into its parts, with as many parts as one of sizes."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: the pending list is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        prefix = f"sizer:{check}:"
        if not key.startswith(prefix):
            continue
        parts = tuple(key[len(prefix):].split(":"))
        if len(parts) not in sizes or not all(parts):
            raise PendingError(f"{path}:{number}: {key} does not have the form sizer:{check}:"
                               + " or ".join(":".join(["PART"] * size) for size in sizes))
        if not reason.strip():
            raise PendingError(f"{path}:{number}: {key} gives no reason")
        rows.append(Row(key, parts, reason.strip(), number))
    return rows


def find(rows, *names):
    """The first row that covers names, marked as used, or None."""
    for row in rows:
        if row.matches(*names):
            row.used.append(names)
            return row
    return None


def unused(rows):
    """Rows under which nothing missed, which must be removed."""
    return [row for row in rows if not row.used]
