"""The model's parameter file, assembled from block benches run at one corner."""

import json
import math
import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class ParameterError(ValueError):
    pass


def number(text, values):
    """A SPICE number with its scale suffix, or the name of a parameter in values."""
    word = text.strip().lower()
    if word in values:
        return float(values[word])
    found = NUMBER.match(word)
    if not found:
        raise ParameterError(f"not a number or known parameter: {text!r}")
    mantissa, suffix = found.groups()
    return float(mantissa) * (SUFFIXES[suffix] if suffix else 1.0)


def evaluate(expression, values):
    """A device value such as 12p, {12p*cspread} or {1/rspread}: numbers and parameters joined by * and /."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if not text or re.search(r"[^\w.+\-*/ ]", text):
        raise ParameterError(f"cannot evaluate {expression!r}")
    parts = re.split(r"([*/])", text.replace(" ", ""))
    result = number(parts[0], values)
    for operator, operand in zip(parts[1::2], parts[2::2]):
        value = number(operand, values)
        result = result * value if operator == "*" else result / value
    return result


def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    inside, lines = False, []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            lines = []
        elif head == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise ParameterError(f"no subcircuit {name} in the netlist")


def filter_values(text, spreads):
    """R, C1 and C2 of the loop filter cell lf as netlisted: R from vctrl to vz, C1 every capacitor
    on vz, C2 every capacitor on vctrl (wire loads included)."""
    values = {key.lower(): value for key, value in spreads.items()}
    resistance, c1, c2 = None, 0.0, 0.0
    for words in subcircuit(text, "lf"):
        kind = words[0][0].lower()
        if kind not in "rc" or len(words) < 4:
            continue
        nodes = {words[1].lower(), words[2].lower()}
        value = evaluate(words[3], values)
        if kind == "r" and nodes == {"vctrl", "vz"}:
            if resistance is not None:
                raise ParameterError("lf holds more than one resistor from vctrl to vz")
            resistance = value
        elif kind == "c" and nodes == {"vz", "vss"}:
            c1 += value
        elif kind == "c" and nodes == {"vctrl", "vss"}:
            c2 += value
    if resistance is None or c1 <= 0 or c2 <= 0:
        raise ParameterError("lf must hold R from vctrl to vz and capacitors on vz and on vctrl")
    return {"r_ohm": resistance, "c1_f": c1, "c2_f": c2}


def assemble(corner, source, window, curves, pump, preset, loop_filter, spacing=(0.0, 0.0, 0.0, 0.0),
             fref=250e6, fs=None):
    """The parameter file's contents; every number is checked finite."""
    params = {
        "source": source,
        "corner": corner.name,
        "wirex": corner.wirex,
        "fref_hz": fref,
        "vdd_v": corner.vdd,
        "window_v": [float(window[0]), float(window[1])],
        # a band left out of a partial sweep is null
        "bands": [None if curve is None else
                  {"vctrl_v": [float(v) for v in curve[0]], "freq_hz": [float(f) for f in curve[1]]}
                  for curve in curves],
        "pump": {key: pump[key] for key in ("up_a", "dn_a", "leakage_a", "offset_s")},
        "filter": {key: float(loop_filter[key]) for key in ("r_ohm", "c1_f", "c2_f")},
        "preset": {"taps_v": list(preset["taps_v"]), "settle_s": float(preset["settle_s"]),
                   **({"track_taps_v": {name: float(volts) for name, volts in preset["track_taps_v"].items()}}
                      if "track_taps_v" in preset else {})},
        "divider": {"spacing_s": [float(s) for s in spacing]},
        **({"fs": dict(fs)} if fs is not None else {}),
    }
    _check_finite(params)
    return params


def _check_finite(value, where="parameters"):
    if isinstance(value, dict):
        for key, item in value.items():
            _check_finite(item, f"{where}.{key}")
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            _check_finite(item, f"{where}[{index}]")
    elif isinstance(value, float) and not math.isfinite(value):
        raise ParameterError(f"{where} is not finite")


def write(path, params):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1) + "\n")
    return path
