#!/usr/bin/env python3
# ==============================================================================
# plot_response.py : plots the filter's gain from an ac run
# ==============================================================================
"""Plot the differential gain that benches/ac.sp writes to ac_response.txt."""

import argparse
import sys
from pathlib import Path

import numpy as np

CENTRE_HZ = 265e6


def read_response(path):
    """Frequency (Hz) and gain (dB) columns of an ngspice wrdata file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words[:2]])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a frequency and a gain: {line!r}") from None
        if len(words) < 2:
            raise ValueError(f"{path}:{number}: one column only")
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} points, too few for a response")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1]


def find_response(place):
    place = Path(place)
    if place.is_file():
        return place
    found = sorted(place.glob("**/ac_response.txt"))
    if not found:
        raise FileNotFoundError(f"no ac_response.txt under {place}")
    return found[0]


def plot(frequency, gain, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(frequency / 1e6, gain, color="tab:blue", linewidth=1.5, label="differential gain")
    axes.axvline(CENTRE_HZ / 1e6, color="grey", linestyle=":", linewidth=1)
    for limit in (-1.5, 1.5):
        axes.plot([250, 280], [limit, limit], color="tab:red", linewidth=1)
    axes.plot([50, 50], [-60, -25], color="tab:red", linewidth=1)
    axes.plot([570, 570], [-60, -25], color="tab:red", linewidth=1)
    axes.set_xlim(frequency[0] / 1e6, frequency[-1] / 1e6)
    axes.set_ylim(max(-80, gain.min() - 5), gain.max() + 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="ac_response.txt, or a folder holding one")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="bpf265 response, typical corner, bench ac (drawn pair and bank units extracted)")
    args = parser.parse_args(argv)
    frequency, gain = read_response(find_response(args.source))
    plot(frequency, gain, args.out, args.title)
    print(f"plot     {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
