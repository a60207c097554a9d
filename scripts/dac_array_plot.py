"""Puts axes in um and a legend of the legs on the raw picture of the drawn dac (doc/plots/dac_array.png).

Usage: dac_array_plot.py build/layout/dac_array_raw.png doc/plots/dac_array.png
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches
import matplotlib.pyplot as plt

NAMES = {"R": "reference diode", "C": "copy", "S": "stack", "B": "base leg", "D": "dummy",
         "0": "leg 0", "1": "leg 1", "2": "leg 2", "3": "leg 3", "4": "leg 4", "5": "leg 5", "6": "leg 6"}


def main():
    raw, out = Path(sys.argv[1]), Path(sys.argv[2])
    box = json.loads(raw.with_suffix(".json").read_text())
    image = plt.imread(raw)
    figure, axis = plt.subplots(figsize=(9.0, 4.6))
    axis.imshow(image, extent=(box["left"], box["right"], box["bottom"], box["top"]))
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    handles = [patches.Patch(color=f"#{box['colours'][kind]:06x}", label=name) for kind, name in NAMES.items()]
    axis.legend(handles=handles, fontsize=7, ncol=6, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    figure.savefig(out, dpi=100, bbox_inches="tight")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
