"""Integrated output noise of a .noise run, checked against ngspice's own total.

The deck writes the output noise density (V/sqrt(Hz)) over frequency with wrdata and prints
ngspice's integral as onoise_total. The kit gives a fully-on nfet_g5v0d10v5 negative thermal
noise, so a density that is negative, zero or not a number anywhere fails the run. The post then
integrates the power density itself (trapezoids over the points of the file) and fails when its
total and ngspice's differ by more than TOLERANCE, so a total that ngspice took over another span
or from a broken spectrum is not printed."""
import argparse
import math
import sys

from locan.post.log import check_log, run_files
from locan.post.settle import printed
from locan.post.tc import CurveError, read_curve

LOW, HIGH = 10.0, 10e3          # Hz, the span of the noise row
EDGE = 1e-6                     # relative: how near a point must come to an end of the span
MIN_POINTS = 10
TOLERANCE = 0.05                # relative difference allowed between the two integrals


def integrated(frequencies, densities):
    """rms noise in V over LOW to HIGH from densities in V/sqrt(Hz), after the checks above."""
    if len(frequencies) != len(densities):
        raise CurveError(f"{len(frequencies)} frequencies against {len(densities)} densities")
    if len(frequencies) < MIN_POINTS:
        raise CurveError(f"the spectrum has {len(frequencies)} points, at least {MIN_POINTS} are needed")
    for index, (frequency, density) in enumerate(zip(frequencies, densities)):
        if not (math.isfinite(frequency) and math.isfinite(density)):
            raise CurveError(f"point {index} is not a finite number: {frequency!r}, {density!r}")
        if not density > 0:
            raise CurveError(f"the noise density at {frequency:g} Hz is {density:g}, not positive: a device of "
                             "the kit gave negative thermal noise")
    for first, second in zip(frequencies, frequencies[1:]):
        if not second > first:
            raise CurveError("the frequencies do not ascend")
    if frequencies[0] > LOW * (1 + EDGE) or frequencies[-1] < HIGH * (1 - EDGE):
        raise CurveError(f"the spectrum runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz and does not "
                         f"cover {LOW:g} to {HIGH:g} Hz")
    power = 0.0
    points = list(zip(frequencies, densities))
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        low, high = max(f0, LOW), min(f1, HIGH)
        if high <= low:
            continue
        # the power density is interpolated linearly between the two points
        def at(frequency):
            share = (frequency - f0) / (f1 - f0)
            return d0 * d0 + share * (d1 * d1 - d0 * d0)
        power += (at(low) + at(high)) / 2 * (high - low)
    return math.sqrt(power)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Integrated output noise of an ngspice .noise run.")
    parser.add_argument("--file", help="wrdata file of frequency and density (default $SIGNOFF_DIR/noise.txt)")
    parser.add_argument("--log", help="ngspice log of the run (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--name", default="vn_rms", help="name printed before the figure, in uV")
    args = parser.parse_args(argv)

    try:
        path, log = run_files(args.file, args.log, "noise.txt")
        text = check_log(log)
        total = printed(text, "onoise_total")
        own = integrated(*read_curve(path))
        if not total > 0 or abs(own - total) > TOLERANCE * total:
            raise CurveError(f"the spectrum integrates to {own:.4g} V and ngspice prints {total:.4g} V")
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {own * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
