import math
import re
from pathlib import Path


class MeasureError(ValueError):
    """Input that a measurement cannot judge: a missing or garbled file, too few points, a sweep out
    of order, a response that has not settled in its window."""


def read_rows(path, columns):
    """Rows of numbers of a wrdata file, each with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a row of numbers: {line!r}") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number}: expected {columns} finite numbers, got {line!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def finite(values, what):
    values = list(values)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"{what} must be finite numbers")
    return values


def increasing(values, what):
    finite(values, what)
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise MeasureError(f"{what} must hold at least two points in increasing order")


# STEP RESPONSE

RISE = 1 - math.exp(-1)     # 63.2 %, one time constant of a single pole
SETTLED_SHARE = 0.1         # the last tenth of the window must lie well inside the band
SMALLEST_CHANGE = 1e-6      # V


def settling(times, values, start, band=0.01):
    """Response to a step applied at `start`: (t63, t_band, change).

    t63 is the time from the step until the response first covers 63.2 % of its final change, and
    t_band the time from the step after which it stays within band times that change of its final
    value. The final value is the last sample, so the window must be long enough: over its last
    tenth the response must stay within a tenth of the band, or the figures are refused.
    """
    increasing(times, "the times of a step response")
    if len(times) != len(values) or len(times) < 10:
        raise MeasureError("a step response needs at least 10 samples, as many values as times")
    finite(values, "the values of a step response")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"the step at {start:g} s lies outside the window {times[0]:g} to {times[-1]:g} s")
    before = [value for time, value in zip(times, values) if time <= start]
    initial, final = before[-1], values[-1]
    change = final - initial
    if abs(change) < SMALLEST_CHANGE:
        raise MeasureError(f"the response changes by {change:.3g} V, too little to time")
    tail_start = times[-1] - SETTLED_SHARE * (times[-1] - start)
    tail = [value for time, value in zip(times, values) if time >= tail_start]
    if max(abs(value - final) for value in tail) > 0.1 * band * abs(change):
        raise MeasureError("the response has not settled within the window")
    t63 = next((time for time, value in zip(times, values)
                if time > start and (value - initial) / change >= RISE), None)
    if t63 is None:
        raise MeasureError("the response never covers 63 % of its change")
    outside = [time for time, value in zip(times, values) if time > start and abs(value - final) > band * abs(change)]
    t_band = (outside[-1] if outside else start) - start
    return t63 - start, t_band, change


def overshoot(times, values, start):
    """The largest excursion of a step response beyond its final value, in the sense of its change,
    as a share of that change; 0 when the response never passes its final value. The final value
    is the last sample, as in settling()."""
    increasing(times, "the times of a step response")
    if len(times) != len(values) or len(times) < 10:
        raise MeasureError("a step response needs at least 10 samples, as many values as times")
    finite(values, "the values of a step response")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"the step at {start:g} s lies outside the window {times[0]:g} to {times[-1]:g} s")
    initial = [value for time, value in zip(times, values) if time <= start][-1]
    change = values[-1] - initial
    if abs(change) < SMALLEST_CHANGE:
        raise MeasureError(f"the response changes by {change:.3g} V, too little to time")
    beyond = max((value - values[-1]) / change for time, value in zip(times, values) if time > start)
    return max(beyond, 0.0)


def ac_time_constant(frequencies, magnitudes):
    """1 / (2 pi f3) of a low-pass response, where f3 is the frequency at which the magnitude falls
    to 1/sqrt(2) of its value at the lowest frequency, interpolated linearly in log f."""
    increasing(frequencies, "the frequencies of an ac run")
    finite(magnitudes, "the magnitudes of an ac run")
    if len(magnitudes) != len(frequencies) or frequencies[0] <= 0 or min(magnitudes) < 0:
        raise MeasureError("an ac run needs positive frequencies and one magnitude for each")
    if magnitudes[0] <= 0:
        raise MeasureError("the response at the lowest frequency is zero")
    corner = magnitudes[0] / math.sqrt(2)
    for (f1, m1), (f2, m2) in zip(zip(frequencies, magnitudes), zip(frequencies[1:], magnitudes[1:])):
        if m1 >= corner > m2:
            share = (m1 - corner) / (m1 - m2)
            f3 = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            return 1 / (2 * math.pi * f3)
    raise MeasureError("the response does not fall by 3 dB within the sweep")


# STATISTICS AND WORST CASES

def spread(values):
    """Mean, sample standard deviation and their ratio."""
    values = list(values)
    if len(values) < 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("a spread needs at least two finite values")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise MeasureError(f"a spread over a mean of {mean:g} has no meaning here")
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, sigma / mean


def lowest(figures):
    """The (label, value) with the lowest value of a {label: value} mapping."""
    return extreme(figures, min)


def highest(figures):
    return extreme(figures, max)


def extreme(figures, pick):
    items = list(dict(figures).items())
    if not items or not all(isinstance(v, (int, float)) and math.isfinite(v) for _, v in items):
        raise MeasureError("a worst case needs at least one finite value")
    return pick(items, key=lambda item: item[1])


# DEVICE TABLES OF NGSPICE'S SHOW COMMAND

def parse_show(log, params):
    """{device: {param: value}} from the tables that `show m : p1 p2 ...` prints in a log.

    A table holds a 'device' line of names, a 'model' line of their models and one line per
    parameter. Every parameter asked for must be present for every device, every value must be a
    finite number, and every table must hold at least one of the parameters.
    """
    devices = {}
    lines = log.splitlines()
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        if fields[:1] != ["device"]:
            index += 1
            continue
        names = fields[1:]
        index += 1
        if index < len(lines) and lines[index].split()[:1] == ["model"]:
            index += 1
        read = 0
        while index < len(lines) and lines[index].split()[:1] and lines[index].split()[0] in params:
            row = lines[index].split()
            if len(row) != len(names) + 1:
                raise MeasureError(f"show table row {row[0]} has {len(row) - 1} values for {len(names)} devices")
            for name, field in zip(names, row[1:]):
                try:
                    value = float(field)
                except ValueError:
                    raise MeasureError(f"show table: {row[0]} of {name} is not a number: {field!r}") from None
                if not math.isfinite(value):
                    raise MeasureError(f"show table: {row[0]} of {name} is {field}")
                devices.setdefault(name, {})[row[0]] = value
            index += 1
            read += 1
        if not read:
            raise MeasureError(f"show table of {', '.join(names)} holds none of {', '.join(params)}")
    if not devices:
        raise MeasureError("the log holds no device table of the show command")
    for name, values in devices.items():
        missing = [param for param in params if param not in values]
        if missing:
            raise MeasureError(f"show table: {name} lacks {', '.join(missing)}")
    return devices


def margin(values):
    """Drain-source voltage above the saturation voltage, in V, of one device of a show table."""
    return abs(values["vds"]) - abs(values["vdsat"])


# SUPPLY, LOAD AND CHARGE

def compliance(voltages, currents, reference=0.5, tolerance=0.01):
    """Highest load voltage up to which the current stays within tolerance of its value at the
    reference voltage, going up from there; the sweep must hold the reference and rise."""
    increasing(voltages, "the load voltages")
    if len(currents) != len(voltages):
        raise MeasureError("one current is needed for each load voltage")
    finite(currents, "the load currents")
    hits = [index for index, voltage in enumerate(voltages) if abs(voltage - reference) < 1e-9]
    if not hits:
        raise MeasureError(f"the load sweep lacks the reference point {reference:g} V")
    base = currents[hits[0]]
    if base == 0 or not math.isfinite(base):
        raise MeasureError("the current at the reference point is zero")
    highest_inside = None
    for voltage, current in zip(voltages[hits[0]:], currents[hits[0]:]):
        if abs(current / base - 1) > tolerance:
            break
        highest_inside = voltage
    if highest_inside == voltages[-1]:
        raise MeasureError("the current stays within its tolerance over the whole sweep; "
                           "the compliance lies beyond it")
    return highest_inside


def charge_time(gate_capacitance, load_capacitance, voltage, current):
    """Time for a constant current to charge a gate and a load to a voltage: (Q_gate + C V) / I."""
    for name, value in (("gate capacitance", gate_capacitance), ("load capacitance", load_capacitance),
                        ("voltage", voltage), ("current", current)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"the {name} must be a finite number of at least zero")
    if current == 0:
        raise MeasureError("no current charges the node")
    return (gate_capacitance + load_capacitance) * voltage / current


def band_entry(times, values, final, band=0.01, start=0.0):
    """Time from start after which values stay within band of final (relative), and whether the
    window ends inside the band; a response still outside at the end gives the window length."""
    increasing(times, "the times of a transient")
    if len(values) != len(times):
        raise MeasureError("one value is needed for each time")
    finite(values, "the values of a transient")
    if not final or not math.isfinite(final):
        raise MeasureError("the final value must be a finite number other than zero")
    if abs(values[-1] / final - 1) > band:
        return times[-1] - start, False
    outside = [time for time, value in zip(times, values) if time >= start and abs(value / final - 1) > band]
    return (outside[-1] - start if outside else 0.0), True


def printed(log, names):
    """{name: value} of 'name = value' lines of a log; every name asked for must be there once."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if len(hits) != 1:
            raise MeasureError(f"the log prints {name} {len(hits)} times, once is needed")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise MeasureError(f"{name} = {hits[0]!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} = {hits[0]}")
    return found
