import argparse
import math
import sys
from pathlib import Path

MIN_POINTS = 3


class CurveError(ValueError):
    pass


def real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def finite(result, what):
    if not math.isfinite(result):
        raise CurveError(f"{what} is out of floating-point range")
    return result


def checked(temperatures, values):
    """The curve as two float lists in ascending temperature."""
    if temperatures is None or values is None:
        raise CurveError("curve is missing its temperatures or its values")
    try:
        temperatures, values = list(temperatures), list(values)
    except TypeError:
        raise CurveError("temperatures and values must each be a sequence of numbers")
    if len(temperatures) != len(values):
        raise CurveError(f"{len(temperatures)} temperatures against {len(values)} values")
    if not temperatures:
        raise CurveError("curve is empty")
    if len(temperatures) < MIN_POINTS:
        raise CurveError(f"curve has {len(temperatures)} points, at least {MIN_POINTS} are needed")

    for index, (temperature, value) in enumerate(zip(temperatures, values)):
        if not real(temperature):
            raise CurveError(f"temperature {index} is not a finite number: {temperature!r}")
        if not real(value):
            raise CurveError(f"value {index} is not a finite number: {value!r}")

    points = sorted(zip(map(float, temperatures), map(float, values)))
    for (first, _), (second, _) in zip(points, points[1:]):
        if first == second:
            raise CurveError(f"temperature {first:g} appears more than once")
    return [point[0] for point in points], [point[1] for point in points]


def mean(numbers):
    try:
        return math.fsum(numbers) / len(numbers)
    except OverflowError:
        raise CurveError("sum is out of floating-point range")


def box_tc(temperatures, values):
    """Box-method TC in ppm/C from temperatures in C and values in V."""
    temperatures, values = checked(temperatures, values)
    average = mean(values)
    if not average > 0:
        raise CurveError(f"mean value {average:g} is not positive")
    spread = finite(max(values) - min(values), "value spread")
    span = finite(temperatures[-1] - temperatures[0], "temperature span")
    return finite(spread / (average * span) * 1e6, "TC")


def slope(temperatures, values):
    """Least-squares dV/dT in V/K, signed."""
    temperatures, values = checked(temperatures, values)
    temperature_mean, value_mean = mean(temperatures), mean(values)
    try:
        covariance = math.fsum((temperature - temperature_mean) * (value - value_mean)
                               for temperature, value in zip(temperatures, values))
        variance = math.fsum((temperature - temperature_mean) ** 2 for temperature in temperatures)
    except OverflowError:
        raise CurveError("slope sums are out of floating-point range")
    if not variance > 0:
        raise CurveError("temperatures are too close together for a slope")
    return finite(covariance / finite(variance, "temperature variance"), "slope")


def worst(curves):
    """(name, TC) of the curve with the largest box TC, the first one on a tie."""
    if not isinstance(curves, dict) or not curves:
        raise CurveError("no curves given")
    worst_name, worst_tc = None, None
    for name, curve in curves.items():
        try:
            temperatures, values = curve
            tc = box_tc(temperatures, values)
        except (TypeError, ValueError) as error:
            raise CurveError(f"curve {name}: {error}")
        if worst_tc is None or tc > worst_tc:
            worst_name, worst_tc = name, tc
    return worst_name, worst_tc


def read_curve(path, column=1):
    """Temperatures and values from an ngspice wrdata file, in file order."""
    path = Path(path)
    if not real(column) or column != int(column) or column < 1:
        raise CurveError(f"{path}: value column must be a whole number of 1 or more, not {column!r}")
    column = int(column)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror or error})")

    temperatures, values = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) <= column:
            raise CurveError(f"{path} line {number}: {len(fields)} columns, "
                             f"column {column} is needed: {line.strip()!r}")
        try:
            temperature, value = float(fields[0]), float(fields[column])
        except ValueError:
            raise CurveError(f"{path} line {number}: not a number: {line.strip()!r}")
        if not (math.isfinite(temperature) and math.isfinite(value)):
            raise CurveError(f"{path} line {number}: not a finite number: {line.strip()!r}")
        temperatures.append(temperature)
        values.append(value)

    if not temperatures:
        raise CurveError(f"{path}: holds no data")
    return temperatures, values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Box-method temperature coefficient of an ngspice wrdata curve.")
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/temp.txt)")
    parser.add_argument("--column", type=int, default=1, help="column that holds the value")
    parser.add_argument("--name", default="tc", help="name printed before the figure")
    parser.add_argument("--log", help="ngspice log of the run, read for missing nets (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        from locan.post.log import check_log, run_files     # log imports this module
        path, log = run_files(args.file, args.log, "temp.txt", "FILE")
        check_log(log)
        tc = box_tc(*read_curve(path, args.column))
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {tc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
