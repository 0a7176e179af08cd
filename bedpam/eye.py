"""Optical eye diagram of a PRBS run, as a PNG."""

import argparse
import pathlib
import sys

import numpy as np

from bedpam.optics import (LENGTHS_UM, WaveformError, check_lengths, counted, eye_centre, intensity,
                           parse_lengths, read_description, read_raw, require_raw, run_conditions,
                           run_label, segment_names)

# above this many symbols the eye is drawn as a density image, not one line a symbol
DENSITY_SYMBOLS = 4000
POINTS_PER_TRACE = 200
DENSITY_BINS = (200, 200)
CHUNK_TRACES = 2000


def density_image(time, light, centres, unit):
    """Samples of every trace counted in time and intensity bins, with the bounds (ps, then 0 to 1)."""
    # each trace starts at its own fraction of a sample, because traces sampled at the
    # same offsets leave the steep edges as rows of dots
    offsets = np.linspace(-unit, unit, POINTS_PER_TRACE, endpoint=False)
    shifts = np.random.default_rng(1).uniform(0.0, offsets[1] - offsets[0], len(centres))
    bounds = ((-unit * 1e12, unit * 1e12), (0.0, 1.0))
    counts = np.zeros(DENSITY_BINS)
    for first in range(0, len(centres), CHUNK_TRACES):
        chosen = slice(first, first + CHUNK_TRACES)
        spread = offsets[None, :] + shifts[chosen, None]
        values = np.interp(centres[chosen, None] + spread, time, light)
        counts += np.histogram2d(spread.ravel() * 1e12, values.ravel(), bins=DENSITY_BINS, range=bounds)[0]
    return counts, bounds


def default_title(raw, description):
    """The run's name, then its corner, supplies, temperature and view where they are known."""
    conditions = run_conditions(raw, description)
    name = pathlib.Path(raw).stem
    return f"{name}\n{run_label(conditions)}" if conditions else name


def plot(raw, stim, output, lengths_um=LENGTHS_UM, title=None, density=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    require_raw(raw)
    description = read_description(stim)
    check_lengths(description, lengths_um)
    time, traces = read_raw(raw, list(segment_names(len(lengths_um))))
    light = intensity(traces, lengths_um)
    delay, _ = eye_centre(time, light, description)
    unit = description["unit"]
    _, centres = counted(description)

    # two unit intervals per trace, centred on the eye
    centres = centres[:-1] + delay
    centres = centres[(centres - unit >= time[0]) & (centres + unit <= time[-1])]
    if centres.size == 0:
        raise WaveformError("the run holds no whole trace of the eye")
    if density is None:
        density = centres.size > DENSITY_SYMBOLS

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    if density:
        counts, bounds = density_image(time, light, centres, unit)
        # log scale, so that the rare transitions show beside the dense levels
        axes.imshow(np.log1p(counts.T), origin="lower", aspect="auto", cmap="viridis",
                    interpolation="nearest", extent=bounds[0] + bounds[1])
    else:
        offsets = np.linspace(-unit, unit, POINTS_PER_TRACE)
        for centre in centres:
            axes.plot(offsets * 1e12, np.interp(centre + offsets, time, light), color="tab:blue",
                      linewidth=0.5, alpha=0.4)
        axes.grid(True, linewidth=0.3)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("normalised intensity")
    axes.set_title(title or default_title(raw, description))
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return density


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--stim")
    parser.add_argument("--lengths", type=parse_lengths, default=LENGTHS_UM,
                        help="segment lengths in um, MSB first: MSB,LSB or MSB,MID,LSB (default 988,512)")
    parser.add_argument("--title")
    parser.add_argument("--density", action="store_true",
                        help=f"draw a density image even with {DENSITY_SYMBOLS} symbols or fewer")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    stim = args.stim or str(pathlib.Path(args.raw).with_suffix(".json"))
    try:
        plot(args.raw, stim, args.output, args.lengths, args.title, True if args.density else None)
    except WaveformError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
