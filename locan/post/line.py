import argparse
import math
import sys

from locan.post.log import check_log, run_files
from locan.post.tc import CurveError, checked, read_curve

LOW, HIGH, NOMINAL = 1.4, 1.95, 1.8     # V, the span of the line row and the supply of its reference value
EDGE = 1e-6                             # V, how near a sweep point must come to an end of the span


def line_figure(supplies, values):
    """Line sensitivity in %/V: max minus min of V_REF over the span, over V_REF at 1.8 V and the
    0.55 V of the span. Max minus min holds for a falling curve and for one with a hump, where the
    end points would read low."""
    supplies, values = checked(supplies, values)
    if supplies[0] > LOW + EDGE or supplies[-1] < HIGH - EDGE:
        raise CurveError(f"the sweep runs from {supplies[0]:g} to {supplies[-1]:g} V and does not cover "
                         f"{LOW:g} to {HIGH:g} V")
    inside = [value for supply, value in zip(supplies, values) if LOW - EDGE <= supply <= HIGH + EDGE]
    nominal = [value for supply, value in zip(supplies, values) if abs(supply - NOMINAL) <= EDGE]
    if not nominal:
        raise CurveError(f"the sweep has no point at {NOMINAL:g} V")
    if not nominal[0] > 0:
        raise CurveError(f"V_REF at {NOMINAL:g} V is {nominal[0]:g} V, not positive")
    return (max(inside) - min(inside)) / nominal[0] / (HIGH - LOW) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description="Line sensitivity of V_REF from an ngspice wrdata sweep of VDD.")
    parser.add_argument("file", nargs="?", help="wrdata file of VDD and V_REF (default $SIGNOFF_DIR/line.txt)")
    parser.add_argument("--log", help="ngspice log of the run (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--name", default="line", help="name printed before the figure")
    args = parser.parse_args(argv)

    try:
        path, log = run_files(args.file, args.log, "line.txt", "FILE")
        check_log(log)
        figure = line_figure(*read_curve(path))
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(figure):
        print("error: the line figure is not a finite number", file=sys.stderr)
        return 1
    print(f"{args.name} = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
