"""Optical eye diagram of a PRBS run, as a PNG."""

import argparse
import pathlib
import sys

import numpy as np

from bedpam.optics import (LENGTHS_UM, SEGMENTS, WaveformError, counted, eye_centre,
                           intensity, parse_lengths, read_description, read_raw)


def plot(raw, stim, output, lengths_um=LENGTHS_UM, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    description = read_description(stim)
    time, traces = read_raw(raw, list(SEGMENTS))
    light = intensity(traces, lengths_um)
    delay, _ = eye_centre(time, light, description)
    unit = description["unit"]
    _, centres = counted(description)

    # two unit intervals per trace, centred on the eye
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    offsets = np.linspace(-unit, unit, 200)
    for centre in centres[:-1]:
        instants = centre + delay + offsets
        if instants[-1] > time[-1]:
            break
        axes.plot(offsets * 1e12, np.interp(instants, time, light), color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("normalised intensity")
    axes.set_title(title or pathlib.Path(raw).stem)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--stim")
    parser.add_argument("--lengths", type=parse_lengths, default=LENGTHS_UM)
    parser.add_argument("--title")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    stim = args.stim or str(pathlib.Path(args.raw).with_suffix(".json"))
    try:
        plot(args.raw, stim, args.output, args.lengths, args.title)
    except WaveformError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
