"""Writes three_short_first.txt and three_short_last.txt.

One pixel fires three times (at 10, 200 and 400 ns) with dead times of
79.95, 89.95 and 94.95 ns from the trigger's mid-point to the anode's fall
through 0.2 V, the shortest first in one file and last in the other.
"""

from pathlib import Path


def rows(avalanches):
    lines = ["time trig anode", "0 0 0"]
    for start, dead in avalanches:
        cross = start + 0.05 + dead
        lines += [f"{start:g}e-9 0 0", f"{start + 0.1:g}e-9 1 0.049", f"{start + 2:g}e-9 1 0.98",
                  f"{start + 10:g}e-9 0 0.9", f"{cross:g}e-9 0 0.2", f"{cross + 10:g}e-9 0 0"]
    lines.append("700e-9 0 0")
    return "\n".join(lines) + "\n"


def main():
    here = Path(__file__).parent
    (here / "three_short_last.txt").write_text(rows([(10, 94.95), (200, 89.95), (400, 79.95)]))
    (here / "three_short_first.txt").write_text(rows([(10, 79.95), (200, 89.95), (400, 94.95)]))


if __name__ == "__main__":
    main()
