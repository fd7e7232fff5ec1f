"""Settling time of a transient bench: from each rising edge to the last time a waveform leaves its
band around the operating value.

The deck prints the operating value (the DC solution of the same netlist with EN high) and the
supply current at it, then runs the transient and writes the waveform with wrdata. A core that sits
in its zero state at the operating point carries no current and fails here, so a dead core is never
taken as the value to settle to. A window whose waveform is still outside the band at its end gives
the window's length, a lower bound that misses the row rather than leaving it without a value."""
import argparse
import math
import re
import sys

from locan.post.log import check_log, run_files
from locan.post.tc import CurveError, read_curve, real

BAND = 0.01                 # of the operating value
MIN_CURRENT = 10e-9         # A, the least supply current of a running core at the operating point
NAME = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed(text, name):
    """The one value that the log prints as 'name = number'; a missing, repeated or garbled one fails."""
    found = [match.group(2) for match in map(NAME.match, text.splitlines()) if match and match.group(1) == name]
    if not found:
        raise CurveError(f"the run log prints no {name}")
    if len(found) > 1:
        raise CurveError(f"the run log prints {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise CurveError(f"{name} = {found[0]!r} is not a number")
    if not math.isfinite(value):
        raise CurveError(f"{name} = {found[0]} is not a finite number")
    return value


def windows(edges, end):
    """(edge, end of its window) for each rising edge; the windows must not overlap."""
    if not edges:
        raise CurveError("no edge given")
    if len(end) != len(edges):
        raise CurveError(f"{len(edges)} edges against {len(end)} window ends")
    pairs = []
    for edge, stop in zip(edges, end):
        if not (real(edge) and real(stop)) or not stop > edge:
            raise CurveError(f"window {edge!r} to {stop!r} is not a span of time")
        pairs.append((float(edge), float(stop)))
    for (_, first_end), (second_edge, _) in zip(pairs, pairs[1:]):
        if second_edge < first_end:
            raise CurveError("the windows overlap or are out of order")
    return pairs


def settling(times, values, target, edge, stop, band=BAND):
    """Time from edge to the last moment in [edge, stop] that values leave target within band, with
    the crossing found by linear interpolation; stop - edge when the last sample of the window is
    still outside the band; 0 when no sample of the window is outside."""
    if not (real(target) and target != 0):
        raise CurveError(f"operating value {target!r} is not a finite non-zero number")
    limit = abs(target) * band
    inside = [(time, value) for time, value in zip(times, values) if edge <= time <= stop]
    if len(inside) < 2:
        raise CurveError(f"the waveform has {len(inside)} samples from {edge:g} to {stop:g} s")
    if inside[-1][0] < stop - (stop - edge) * 1e-3:
        raise CurveError(f"the waveform ends at {inside[-1][0]:g} s, before the window's end at {stop:g} s")
    outside = [index for index, (_, value) in enumerate(inside) if abs(value - target) > limit]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(inside) - 1:
        return stop - edge
    (t0, v0), (t1, v1) = inside[last], inside[last + 1]
    error0, error1 = abs(v0 - target) - limit, abs(v1 - target) - limit
    share = error0 / (error0 - error1) if error0 != error1 else 0.0
    return t0 + min(max(share, 0.0), 1.0) * (t1 - t0) - edge


def figures(times, values, target, current, pairs, band=BAND):
    """Settling of each window and the slowest, after checking that the operating point runs."""
    if not real(current) or current < MIN_CURRENT:
        raise CurveError(f"the operating point draws {current!r} A, under {MIN_CURRENT:g} A: the core is not running")
    times, values = list(times), list(values)
    for first, second in zip(times, times[1:]):
        if second < first:
            raise CurveError("the waveform's times do not ascend")
    each = [settling(times, values, target, edge, stop, band) for edge, stop in pairs]
    return each, max(each)


def seconds_list(text):
    try:
        return [float(field) for field in text.split(",") if field.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of seconds: {text!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time of an ngspice wrdata waveform after each edge.")
    parser.add_argument("--file", help="wrdata file of time and values (default $SIGNOFF_DIR/settle.txt)")
    parser.add_argument("--log", help="ngspice log of the run (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--edges", type=seconds_list, required=True, help="rising edges, s, comma-separated")
    parser.add_argument("--ends", type=seconds_list, required=True, help="end of each edge's window, s")
    parser.add_argument("--column", type=int, default=1, help="column of the waveform in the file")
    parser.add_argument("--target", default="vref_op", help="printed name of the operating value")
    parser.add_argument("--current", default="idd_op", help="printed name of the operating supply current, A")
    parser.add_argument("--name", default="t_settle", help="name printed before the figure, in us")
    parser.add_argument("--each", nargs="*", default=(), help="names of each window's figure, printed too")
    args = parser.parse_args(argv)

    try:
        path, log = run_files(args.file, args.log, "settle.txt")
        if args.each and len(args.each) != len(args.edges):
            raise CurveError(f"{len(args.each)} names for {len(args.edges)} edges")
        text = check_log(log)
        target, current = printed(text, args.target), printed(text, args.current)
        times, values = read_curve(path, args.column)
        each, slowest = figures(times, values, target, current, windows(args.edges, args.ends))
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in zip(args.each, each):
        print(f"{name} = {value * 1e6:.4g}")
    print(f"{args.name} = {slowest * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
