"""Flat netlists with a threshold offset of its own on every FinFET, for the mismatch benches."""

import re

import numpy as np

SIGMA_ONE_FIN = 15e-3   # V, falls with the square root of the fin count
ELEMENTS = "NCR"        # FinFETs, capacitors and resistors; nothing else sits in a leaf cell


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist text as name: (ports, body lines)."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise NetlistError(f"{words[1]} opens inside {current[0]}")
            if any("=" in word for word in words[2:]):
                raise NetlistError(f"{words[1]} has parameters, which the flattener does not pass")
            current = (words[1].lower(), [port.lower() for port in words[2:]], [])
        elif head == ".ends":
            if not current:
                raise NetlistError(".ends outside a subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise NetlistError(f"{current[0]} has no .ends")
    return found


def _split(words):
    """Nodes and the rest of an element line: nodes run up to the first word that is a model,
    a subcircuit, a value or a parameter."""
    kind = words[0][0].upper()
    if kind in "CR":
        return words[1:3], words[3:]
    if kind == "N":
        return words[1:5], words[5:]
    if kind == "X":
        end = next((i for i, word in enumerate(words) if "=" in word), len(words))
        return words[1:end - 1], words[end - 1:]
    raise NetlistError(f"element {words[0]} is not one the flattener knows")


def flatten(library, lines, prefix="", globals_=("0",)):
    """Element lines with every X expanded from library (name: (ports, body)). Nodes inside a
    subcircuit take the instance path (xdiv.xpre.mux), as ngspice names them."""
    flat = []
    for line in lines:
        words = line.split()
        if words[0].startswith("."):
            raise NetlistError(f"control line {words[0]} inside a flattened part")
        nodes, rest = _split(words)
        kind = words[0][0].upper()
        if kind == "X":
            name = rest[0].lower()
            if name not in library:
                raise NetlistError(f"no subcircuit {name} for {words[0]}")
            ports, body = library[name]
            if len(ports) != len(nodes):
                raise NetlistError(f"{words[0]} has {len(nodes)} nodes for the {len(ports)} ports of {name}")
            path = f"{prefix}{words[0].lower()}."
            mapping = dict(zip(ports, nodes))
            inner = []
            for element in body:
                parts = element.split()
                inner_nodes, inner_rest = _split(parts)
                renamed = [mapping.get(node.lower(), node if node in globals_ else f"{path}{node.lower()}")
                           for node in inner_nodes]
                inner.append(" ".join([parts[0], *renamed, *inner_rest]))
            flat += flatten(library, inner, path, globals_)
        elif kind in ELEMENTS:
            flat.append(" ".join([f"{kind}{prefix}{words[0][1:].lower()}", *nodes, *rest]))
        else:
            raise NetlistError(f"element {words[0]} is not one the flattener knows")
    return flat


def fins(line):
    found = re.search(r"\bnfin=(\d+)", line)
    if not found:
        raise NetlistError(f"no nfin on {line.split()[0]}")
    return int(found.group(1))


def with_offsets(lines, rng, sigma=SIGMA_ONE_FIN):
    """Each FinFET line with a delvtrand of its own, drawn in line order from rng; the offsets
    drawn are returned beside the lines."""
    out = []
    offsets = {}
    for line in lines:
        if line[0].upper() == "N":
            if "delvtrand" in line.lower():
                raise NetlistError(f"{line.split()[0]} has a delvtrand already")
            offset = sigma / np.sqrt(fins(line)) * rng.standard_normal()
            offsets[line.split()[0]] = offset
            line = f"{line} delvtrand={offset:.6g}"
        out.append(line)
    return out, offsets


def copy(lines, prefix, nets=None, globals_=("0",)):
    """Another copy of flat lines, offsets and all: element names and nodes take the prefix,
    except the globals and the nets renamed in nets."""
    nets = nets or {}
    out = []
    for line in lines:
        words = line.split()
        nodes, rest = _split(words)
        renamed = [nets.get(node, node if node in globals_ else f"{prefix}{node}") for node in nodes]
        out.append(" ".join([f"{words[0][0]}{prefix}{words[0][1:]}", *renamed, *rest]))
    return out
