"""Compliance voltage of a current output: the highest load voltage up to which the current stays
within BAND of its value at REFERENCE volts, every point from REFERENCE up counted."""
import argparse
import math
import sys

from locan.post.log import check_log, run_files
from locan.post.tc import CurveError, read_curve

REFERENCE = 0.5             # V, the load voltage of the reference current
BAND = 0.01
EDGE = 1e-6                 # V, how near a sweep point must come to REFERENCE


def compliance(voltages, currents, reference=REFERENCE, band=BAND):
    """The load voltage where the current first leaves the band above the reference point, found by
    linear interpolation; the last voltage of the sweep when it never leaves (a lower bound, which
    the caller must read as such)."""
    if len(voltages) != len(currents) or len(voltages) < 3:
        raise CurveError(f"{len(voltages)} voltages against {len(currents)} currents, at least 3 of each needed")
    for index, (voltage, current) in enumerate(zip(voltages, currents)):
        if not (math.isfinite(voltage) and math.isfinite(current)):
            raise CurveError(f"point {index} is not a finite number: {voltage!r}, {current!r}")
    for first, second in zip(voltages, voltages[1:]):
        if not second > first:
            raise CurveError("the load voltages do not ascend")
    at = [index for index, voltage in enumerate(voltages) if abs(voltage - reference) <= EDGE]
    if not at:
        raise CurveError(f"the sweep has no point at {reference:g} V")
    start = at[0]
    nominal = currents[start]
    if not nominal > 0:
        raise CurveError(f"the current at {reference:g} V is {nominal:g} A, not positive")
    limit = band * nominal
    for index in range(start + 1, len(voltages)):
        error = abs(currents[index] - nominal)
        if error > limit:
            before = abs(currents[index - 1] - nominal)
            share = (limit - before) / (error - before) if error != before else 0.0
            return voltages[index - 1] + share * (voltages[index] - voltages[index - 1])
    return voltages[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compliance voltage from an ngspice wrdata sweep of the load.")
    parser.add_argument("--file", help="wrdata file of load voltage and current (default $SIGNOFF_DIR/compliance.txt)")
    parser.add_argument("--log", help="ngspice log of the run (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--name", default="compliance_v", help="name printed before the figure, in V")
    args = parser.parse_args(argv)

    try:
        path, log = run_files(args.file, args.log, "compliance.txt")
        check_log(log)
        voltages, currents = read_curve(path)
        figure = compliance(voltages, currents)
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {figure:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
