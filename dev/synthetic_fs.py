#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from waiquad import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
OUTPUT = CASES / "synthetic_fs"
STEP = 1.012        # frequency ratio a code at code 32
FAST_TAU_S = 40e-9  # mirror-line filter through the fast switch, tens of ns
BAND = 12


# The committed sets lack fs and the comparator taps until the loop bench measures them, so
# these copies carry made-up ones for the model and the logic bench.
def synthetic(data):
    taps = data["preset"]["taps_v"]
    centre = taps[model.SEARCH_SEL]
    curve = data["bands"][BAND]
    middle = model.Curve(np.array(curve["vctrl_v"]), np.array(curve["freq_hz"]), data["window_v"],
                         f"bands[{BAND}]").frequency(centre)
    codes = [0, model.FS_MID, 2 ** model.FS_BITS - 1]
    data = dict(data)
    data["source"] = (f"written by dev/synthetic_fs.py: {data['source']}, with a synthetic fs block "
                      f"({STEP - 1:.1%} a code, fast_tau_s {FAST_TAU_S:g}) and track_taps_v taken from "
                      f"taps 1, 2, 4 and 5, neither of them benched")
    data["preset"] = dict(data["preset"], track_taps_v={"t1": taps[1], "t2": taps[2], "t4": taps[4],
                                                         "t5": taps[5]})
    data["fs"] = {"bits": model.FS_BITS, "mid": model.FS_MID, "codes": codes,
                  "freq_hz": [middle * STEP ** (code - model.FS_MID) for code in codes],
                  "band": BAND, "vctrl_v": centre, "step_pct": (STEP - 1) * 100, "monotonic": True,
                  "fast_tau_s": FAST_TAU_S}
    return data


def main():
    OUTPUT.mkdir(exist_ok=True)
    for corner in ("tt", "ss", "ff"):
        data = json.loads((CASES / f"params_{corner}.json").read_text())
        if "fs" in data:
            print(f"params_{corner}.json has a benched fs block, so no synthetic copy is needed", file=sys.stderr)
            return 1
        (OUTPUT / f"params_{corner}.json").write_text(json.dumps(synthetic(data), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
