"""Axes in um on the raw pictures of the pixel tile and the stack (doc/plots/pixel_tile.png, pixel_stack.png).

The tile is cut into three lengths shown side by side, anode edge at the bottom of the first.
Usage: pixel_plot.py build/layout doc/plots
"""

import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches
import matplotlib.pyplot as plt
from PIL import Image

STACK = ["dummy", "0", "1", "2", "3", "replica", "4", "5", "6", "7", "dummy"]
PITCH = 5.3


def load(raw):
    return plt.imread(raw), json.loads(raw.with_suffix(".json").read_text())


# a palette of 64 colours keeps each picture small enough to commit
def save(figure, out):
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=90, bbox_inches="tight")
    Image.open(buffer).convert("RGB").quantize(64).save(out, optimize=True)
    print(f"wrote {out}")


def tile(raw, out):
    image, box = load(raw)
    height, width = image.shape[:2]
    per_um = height / (box["top"] - box["bottom"])
    figure, axes = plt.subplots(1, 3, figsize=(7.0, 6.4), sharey=False)
    length = (box["top"] - box["bottom"]) / 3
    for k, axis in enumerate(axes):
        low = box["bottom"] + k * length
        rows = slice(round(height - (low + length - box["bottom"]) * per_um), round(height - (low - box["bottom"]) * per_um))
        axis.imshow(image[rows], extent=(box["left"], box["right"], low, low + length))
        axis.set_xlabel("x (um)")
    axes[0].set_ylabel("y (um)")
    save(figure, out)


def stack(raw, out):
    image, box = load(raw)
    figure, axis = plt.subplots(figsize=(4.4, 7.0))
    axis.imshow(image, extent=(box["left"], box["right"], box["bottom"], box["top"]))
    replica = STACK.index("replica")
    axis.add_patch(patches.Rectangle((PITCH * replica, 0), PITCH, box["top"] - 0.5, fill=False, edgecolor="black", lw=1.5))
    axis.set_xticks([PITCH * (k + 0.5) for k in range(len(STACK))], STACK, rotation=90)
    axis.set_ylabel("y (um)")
    axis.set_xlabel(f"tile, at a pitch of {PITCH} um")
    save(figure, out)


def main():
    raw, out = Path(sys.argv[1]), Path(sys.argv[2])
    tile(raw / "pixel_tile_raw.png", out / "pixel_tile.png")
    stack(raw / "pixel_stack_raw.png", out / "pixel_stack.png")


if __name__ == "__main__":
    main()
