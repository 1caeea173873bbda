"""Extracted wiring of nodes B and C."""

import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, netlist, pending

NODE_B = ("bpp", "bnp", "bpn", "bnn")
NODE_C = ("cpp", "cnp", "cpn", "cnn")
NETS = NODE_B + NODE_C

# design file key of each net's allowance, and the key that an older design file has in its place
KEYS = {"bpp": "wiring_bp", "bpn": "wiring_bp", "bnp": "wiring_bn", "bnn": "wiring_bn",
        "cpp": "wiring_cp", "cpn": "wiring_cp", "cnp": "wiring_cn", "cnn": "wiring_cn"}
OLD_KEYS = {"wiring_bp": "wiring_b", "wiring_bn": "wiring_b", "wiring_cp": "wiring_c", "wiring_cn": "wiring_c"}

# each input against the node B net that its own C_N does not reach, so the wiring adds to that C_N
COUPLINGS = (("inp", "bpn"), ("inn", "bpp"))

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)

# A sum of floats that lands exactly on its allowance can sit a few 1e-30 F above it. This slack is far
# below the last digit that Magic prints, so it never hides a real excess.
SLACK = 1e-21


class WiringError(Exception):
    pass


def value(text):
    """A SPICE number with or without an SI suffix, refused otherwise."""
    match = VALUE.fullmatch(text)
    if not match:
        raise WiringError(f"{text!r} is not a number")
    number = float(match.group(1))
    if match.group(2):
        number *= SUFFIXES[match.group(2).lower()]
    return number


def base(node):
    """The net that a node belongs to, NET for NET itself and for its rc pieces NET__k."""
    return node.split("__", 1)[0]


@dataclass
class Extraction:
    path: Path
    cell: str
    capacitors: list = field(default_factory=list)
    nodes: set = field(default_factory=set)
    found: dict = field(default_factory=dict, repr=False)

    def find(self, net):
        """The one net of the netlist that is NET, or NET inside instances, such as xcore_NET."""
        if net not in self.found:
            self.found[net] = self._search(net)
        return self.found[net]

    def _search(self, net):
        # Instance names with an underscore are not recognised, so such a net is reported missing.
        pattern = re.compile(rf"(?:x[a-z0-9]*_)*{re.escape(net.lower())}")
        found = sorted({base(node) for node in self.nodes if pattern.fullmatch(base(node))})
        if not found:
            raise WiringError(f"{self.path}: {self.cell}: no net {net} (nor xINSTANCE_{net} or its rc pieces {net}__k)")
        if len(found) > 1:
            raise WiringError(f"{self.path}: {self.cell}: {net} is ambiguous, the netlist holds {' and '.join(found)}")
        return found[0]

    def pieces(self, net):
        name = self.find(net)
        return sorted(node for node in self.nodes if base(node) == name)

    def total(self, net):
        """Every wiring capacitor from the net to any other net, ground included, each counted once."""
        # leave out a capacitor between two pieces of one net, which is no wiring to another net
        name = self.find(net)
        found = [farad for first, second, farad, _ in self.capacitors if (base(first) == name) != (base(second) == name)]

        # refuse a net with no wiring capacitor at all, which Magic never writes for a drawn net
        if not found:
            raise WiringError(f"{self.path}: {self.cell}: {name} has no wiring capacitor, so the netlist is not "
                              "an extraction of it")
        return sum(found)

    def coupling(self, first, second):
        """Every wiring capacitor between two nets."""
        names = {self.find(first), self.find(second)}
        if len(names) == 1:
            raise WiringError(f"{self.path}: {self.cell}: {first} and {second} are one net")
        return sum(farad for one, other, farad, _ in self.capacitors if {base(one), base(other)} == names)


def _lines(text):
    """Lines with their numbers, continuation lines joined to the line they continue."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise WiringError(f"line {number}: continuation line with no line to continue")
            found[-1] = (found[-1][0], found[-1][1] + " " + stripped[1:])
            continue
        found.append((number, stripped))
    return found


def _nodes(fields):
    """Nets of an element line, without its name, value or model and parameters."""
    if fields[0][0] in "rcl":
        return fields[1:3]
    return [item for item in fields[1:] if "=" not in item][:-1]


def read(path, cell):
    """Wiring capacitors and nets of one cell of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist, run signoff run signoff/rauch_lpf.toml with {cell} drawn")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: cannot be read ({error})") from None
    if not text.strip():
        raise WiringError(f"{path}: empty file")
    try:
        lines = _lines(text)
    except WiringError as error:
        raise WiringError(f"{path}: {error}") from None

    # find the cell's subcircuit
    heads = [(number, line.split()) for number, line in lines if line.lower().startswith(".subckt")]
    if not heads:
        raise WiringError(f"{path}: no .subckt, so no extracted cell")
    named = [(number, fields) for number, fields in heads if len(fields) > 1 and fields[1].lower() == cell.lower()]
    if not named:
        held = ", ".join(fields[1] for _, fields in heads if len(fields) > 1)
        raise WiringError(f"{path}: no .subckt {cell}, the netlist holds {held or 'an unnamed one'}")
    start = named[0][0]
    cells = {fields[1].lower() for _, fields in heads if len(fields) > 1} | set(netlist.PORTS)
    extraction = Extraction(path, cell, nodes={item.lower() for item in named[0][1][2:] if "=" not in item})

    # read its element lines up to .ends
    body = [(number, line) for number, line in lines if number > start]
    for number, line in body:
        fields, name = line.lower().split(), line.split()[0]
        if fields[0] == ".ends":
            break
        if fields[0] == ".subckt":
            raise WiringError(f"{path}:{number}: .subckt inside {cell}, the netlist is not flat")
        if fields[0].startswith("."):
            continue
        extraction.nodes.update(_nodes(fields))

        # refuse a call of another cell, whose wiring would be missed
        if fields[0][0] == "x" and [item for item in fields if "=" not in item][-1] in cells:
            raise WiringError(f"{path}:{number}: {name} is an instance of a cell, the netlist is not flat")

        # keep wiring capacitors, not the kit's devices
        if fields[0][0] != "c" or any(item in kit.DEVICES for item in fields):
            continue
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: capacitor {name} has {len(fields)} fields, a wiring "
                              "capacitor has four (name, two nets, value)")
        try:
            farad = value(fields[3])
        except WiringError as error:
            raise WiringError(f"{path}:{number}: capacitor {name}: {error}") from None
        if farad < 0 or not math.isfinite(farad):
            raise WiringError(f"{path}:{number}: capacitor {name} is {fields[3]}, not a wiring capacitance")
        extraction.capacitors.append((fields[1], fields[2], farad, number))
    else:
        raise WiringError(f"{path}: .subckt {cell} has no .ends, the netlist is cut short")
    if not extraction.capacitors:
        raise WiringError(f"{path}: {cell} holds no wiring capacitor, so it is not an extracted netlist")
    return extraction


def allowances(sizing, source):
    """Allowance of each net in farad and the key it came from, with a note for every older key taken."""
    if not isinstance(sizing, dict):
        raise WiringError(f"{source}: no [sizing] table")
    found, older = {}, {}
    for key in OLD_KEYS:
        taken = key if key in sizing else OLD_KEYS[key]
        if taken not in sizing:
            raise WiringError(f"{source}: sizing.{key}: missing (nor is there an older sizing.{OLD_KEYS[key]})")
        if taken != key:
            older.setdefault(taken, []).append(f"sizing.{key}")
        number = sizing[taken]
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number < 0:
            raise WiringError(f"{source}: sizing.{taken} is {number!r}, not a capacitance in farad")
        found[key] = (taken, float(number))
    notes = [f"{source} has no {' or '.join(keys)}, so sizing.{taken} is taken for {'both' if len(keys) > 1 else 'it'}"
             for taken, keys in older.items()]
    return {net: found[key] for net, key in KEYS.items()}, notes


def load_design(path):
    """Allowances and notes from a design file or a design point, and C_N in farad from a point (None from a file)."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such design point or design file")
    if path.suffix == ".toml":
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise WiringError(f"{path}: not valid TOML ({error})") from None
        return (*allowances(data.get("sizing"), path), None)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WiringError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("design"), dict):
        raise WiringError(f"{path}: not a design point (no design table)")
    try:
        c_n = float(data["compensation"]["c_n"]["c_typ"])
    except (KeyError, TypeError, ValueError):
        raise WiringError(f"{path}: the design point has no compensation.c_n.c_typ") from None
    return (*allowances(data["design"].get("sizing"), f"{path} (design)"), c_n)


def judge(totals, limits):
    """One row per net with its excess over the allowance, in the order of totals."""
    rows = []
    for net, farad in totals.items():
        key, allowed = limits[net]
        excess = farad - allowed
        rows.append({"net": net, "wiring": farad, "allowance": allowed, "key": key, "excess": excess,
                     "state": "OVER" if excess > SLACK else "within"})
    return rows


def most_loaded(totals):
    """The net with the most wiring, the first one on a tie."""
    return max(totals.items(), key=lambda item: item[1])


def worst_excess(rows):
    """The row with the largest excess over its allowance (least short of it when none is over)."""
    return max(rows, key=lambda row: row["excess"])


def by_key(rows):
    """For each allowance key, the row of its most loaded net, which is the value a re-size takes."""
    found = {}
    for row in rows:
        if row["key"] not in found or row["wiring"] > found[row["key"]]["wiring"]:
            found[row["key"]] = row
    return found


def larger_coupling(couplings):
    """The pair of nets with the larger coupling, the first one on a tie."""
    return max(couplings.items(), key=lambda item: item[1])


def write(out, extraction, rows, couplings, c_n):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        handle.write(f"# written by `sawless-sizer wiring` from {extraction.path}, cell {extraction.cell}\n")
        writer = csv.writer(handle)
        writer.writerow(["kind", "net", "found_as", "pieces", "wiring_ff", "allowance_ff", "key", "excess_ff",
                         "c_n_ff", "state"])
        for row in rows:
            writer.writerow(["net", row["net"], extraction.find(row["net"]), len(extraction.pieces(row["net"])),
                             f"{row['wiring'] * 1e15:.4f}", f"{row['allowance'] * 1e15:.4f}", row["key"],
                             f"{row['excess'] * 1e15:.4f}", "", row["state"]])
        for (first, second), farad in couplings.items():
            writer.writerow(["coupling", f"{first}-{second}",
                             f"{extraction.find(first)}-{extraction.find(second)}", "", f"{farad * 1e15:.4f}", "", "",
                             "", "" if c_n is None else f"{c_n * 1e15:.4f}", "printed"])
    return out


def check(design_path, netlist_path, cell, out, report_only=False, report=print, pending_path=pending.PATH):
    """Print and write the wiring of nodes B and C, and fail on a net above its allowance unless report_only.

    A net listed in signoff/pending as sizer:wiring:NET is reported and does not fail, and a listed net that
    is within its allowance fails, because its row must then be removed.
    """
    limits, notes, c_n = load_design(design_path)
    listed = pending.read(pending_path, "wiring")
    extraction = read(netlist_path, cell)
    report(f"wiring: {extraction.path}, cell {cell}, {len(extraction.capacitors)} wiring capacitors")
    for note in notes:
        report(f"wiring: {note}")

    # nets against their allowances
    totals = {net: extraction.total(net) for net in NETS}
    rows = judge(totals, limits)
    for row in rows:
        state = f"OVER by {row['excess'] * 1e15:.2f} fF" if row["state"] == "OVER" else "within"
        pieces = len(extraction.pieces(row["net"]))
        report(f"wiring: {row['net']:4} {row['wiring'] * 1e15:8.2f} fF, allowance {row['allowance'] * 1e15:7.2f} fF "
               f"({row['key']}), {state}, read as {extraction.find(row['net'])} in {pieces} "
               f"{'piece' if pieces == 1 else 'pieces'}")
    net, farad = most_loaded(totals)
    report(f"wiring: most loaded net {net}, {farad * 1e15:.2f} fF")
    worst = worst_excess(rows)
    report(f"wiring: worst excess {worst['net']}, {worst['excess'] * 1e15:+.2f} fF against {worst['key']}")
    for key, row in by_key(rows).items():
        report(f"wiring: {key} extracted {row['wiring']:.4g} F on {row['net']}, allowed {row['allowance']:.4g} F")

    # couplings beside C_N
    couplings = {pair: extraction.coupling(*pair) for pair in COUPLINGS}
    drawn = "C_N is not in a design file, give the design point to see it" if c_n is None else \
        f"beside the drawn C_N of {c_n * 1e15:.1f} fF"
    report("wiring: coupling " + ", ".join(f"{first} to {second} {farad * 1e15:.2f} fF"
                                             for (first, second), farad in couplings.items()) + f", {drawn}")
    (first, second), farad = larger_coupling(couplings)
    difference = farad - min(couplings.values())
    share = "" if c_n is None else f" ({100 * difference / c_n:.3f} % of C_N)"
    report(f"wiring: {first} to {second} is the larger by {difference * 1e15:.2f} fF{share}")

    out = write(out, extraction, rows, couplings, c_n)
    report(f"wiring: wrote {out}")
    over = [row for row in rows if row["state"] == "OVER"]
    report(f"wiring: {len(rows) - len(over)} of {len(rows)} nets within their allowances")
    open_rows = []
    for row in over:
        covered = pending.find(listed, row["net"])
        if covered:
            report(f"wiring: {row['net']} above its allowance is pending ({covered.key})")
        else:
            open_rows.append(row)
    stale = [row.key for row in pending.unused(listed)]
    if open_rows and report_only:
        report(f"wiring: {len(open_rows)} nets above their allowances, reported only")
    if open_rows and not report_only:
        raise WiringError(f"{len(open_rows)} nets above their allowances "
                          f"({', '.join(row['net'] for row in open_rows)}), re-size with the extracted values in the "
                          "design file")
    if stale and not report_only:
        raise WiringError(f"{', '.join(stale)}: the net is within its allowance, so the pending row must be removed")
    return rows, couplings
