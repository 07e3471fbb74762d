import argparse
import json
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waiquad import jitter  # noqa: E402

parser = argparse.ArgumentParser(description="Phase noise by source from a loop bench run's phase_noise.json")
parser.add_argument("spectra", help="phase_noise.json in the loop bench's run folder")
parser.add_argument("png", help="PNG to write")
args = parser.parse_args()

data = json.loads(Path(args.spectra).read_text())
offsets = np.array(data["offsets_hz"])
parts = {name: np.array(psd) for name, psd in data["parts"].items()}
title = "\n".join(textwrap.wrap(f"{data['source']}, jitter {data['jitter_ps']:.2f} ps rms, 10 kHz to 100 MHz "
                                 "at 7.5 GHz", 80))
jitter.plot(args.png, offsets, parts, title)
