"""Digests of the netlists that a committed parameter set was benched on."""

import hashlib
import sys
from pathlib import Path

from waiquad import loopparams

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = Path("build") / "netlist"
DECKS = Path("spice")


class DigestError(loopparams.ParameterError):
    pass


def text_digest(text):
    """SHA-256 of a netlist's element and control lines, blanks collapsed. Comment lines are left
    out, because xschem writes the schematic's absolute path in one (sch_path) and a clone in
    another folder must give the same digest."""
    lines = (" ".join(line.split()) for line in text.splitlines())
    kept = [line for line in lines if line and not line.startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def cell_paths(cells):
    return [NETLISTS / f"{cell}.spice" for cell in dict.fromkeys(cells)]


def deck_paths(names):
    return [DECKS / name for name in names]


def digests(paths, tree=ROOT):
    """Digest of each file, keyed by its path in the tree."""
    table = {}
    for path in paths:
        full = Path(tree) / path
        if not full.is_file():
            raise DigestError(f"no netlist {path}: run make netlists")
        table[Path(path).as_posix()] = text_digest(full.read_text())
    return table


def command():
    """The command line of this process, the script named from the tree's root."""
    script = Path(sys.argv[0]).resolve()
    if script.is_relative_to(ROOT):
        script = script.relative_to(ROOT)
    return " ".join(["python3", script.as_posix(), *sys.argv[1:]])


def label(path):
    """A cell by its name, an upper-level file by its path."""
    path = Path(path)
    return path.stem if path.parent == NETLISTS else path.as_posix()


def check(data, where, target, tree=ROOT):
    """Fail unless the set names the netlists it was benched on by digest and every one equals
    the tree's own."""
    where = Path(where).resolve()
    where = where.relative_to(ROOT).as_posix() if where.is_relative_to(ROOT) else str(where)
    recorded = data.get("netlists") if isinstance(data, dict) else None
    if not isinstance(recorded, dict) or not recorded:
        raise DigestError(f"{where} names no netlists by digest: run {target} to write it again")
    differ, absent = [], []
    for path, value in sorted(recorded.items()):
        if not isinstance(value, str) or Path(path).is_absolute() or ".." in Path(path).parts:
            raise DigestError(f"{where} holds an unreadable digest for {path!r}: run {target} to write it again")
        full = Path(tree) / path
        if not full.is_file():
            absent.append(label(path))
        elif text_digest(full.read_text()) != value:
            differ.append(label(path))
    if absent:
        raise DigestError(f"{where} was benched on {', '.join(absent)}, which the tree does not hold: "
                          f"run make netlists, or {target} to write the set again")
    if differ:
        raise DigestError(f"{where} was benched on netlists of {', '.join(differ)} that differ from this "
                          f"tree's: run {target} to write it again")
