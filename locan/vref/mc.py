"""make mc: the larger Monte Carlo runs of the reference block on its schematic netlist.

    python -m locan.vref.mc [--jobs N] [--samples 300] [--release-samples 40]

Three sets of operating points, each run one ngspice thread in a folder of its own under build/mc,
as many at once as the process may use cores, with fixed seeds (1 to N):
- mismatch: the kit's tt_mm section at 27 C and 1.8 V, SAMPLES samples;
- global and local: the kit's mc section at 27 C and 1.8 V, which switches process variation on and
  mismatch off, with MC_MM_SWITCH set to 1 after it so that mismatch is drawn as well;
- release: the mismatch sections of the five corners at -40 and 85 C and 1.4 and 1.95 V,
  RELEASE_SAMPLES samples each, for the lowest final subthreshold current and the largest
  injector share (the release rows of signoff/vref.toml run 10 of them in CI).
The deck is the mc bench (benches/vref_mc.sp) with the model section, seed, temperature and
supply put in front. The report, design/mc.txt, gives mean, sigma, sigma over mean, 3 sigma over
mean, the lowest and highest sample and a text histogram, and compares the first 40 mismatch
samples (the spread row's count) with all of them."""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from locan.post.log import LOG_FAULTS

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "vref_mc.sp"
NETLIST = ROOT / "build" / "spice" / "vref.spice"
RUNS = ROOT / "build" / "mc"
REPORT = ROOT / "design" / "mc.txt"
SAMPLES = 300
RELEASE_SAMPLES = 40
ROW_SAMPLES = 40            # the spread row's count
CORNERS = ("tt", "ss", "ff", "sf", "fs")
RELEASE_POINTS = [(temp, vdd) for temp in (-40, 85) for vdd in (1.4, 1.95)]
NAMES = ("vref", "isub_na", "injector_share")
RELEASE_BOUND = 0.860       # nA, design/vref.toml [release] lowest_nA
SHARE_LIMIT = 1.0           # %
BINS = 12
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class McError(ValueError):
    pass


# STATISTICS

def statistics(values):
    """mean, sigma (sample, n - 1), sigma over mean, 3 sigma over mean, lowest and highest."""
    values = list(values)
    if len(values) < 2:
        raise McError(f"{len(values)} values, at least 2 are needed")
    for value in values:
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)):
            raise McError(f"not a finite number: {value!r}")
    mean = math.fsum(values) / len(values)
    if not mean > 0:
        raise McError(f"mean {mean:g} is not positive")
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"n": len(values), "mean": mean, "sigma": sigma, "sigma_mean": sigma / mean,
            "three_sigma_mean": 3 * sigma / mean, "lowest": min(values), "highest": max(values)}


def histogram(values, bins=BINS, width=40):
    """Lines of a text histogram of values in equal bins from the lowest to the highest."""
    values = list(values)
    low, high = min(values), max(values)
    if high == low:
        return [f"{low:.5f}  {'#' * width} {len(values)}"]
    step = (high - low) / bins
    counts = [0] * bins
    for value in values:
        counts[min(int((value - low) / step), bins - 1)] += 1
    peak = max(counts)
    return [f"{low + index * step:.5f} to {low + (index + 1) * step:.5f}  "
            f"{'#' * round(width * count / peak):<{width}} {count}" for index, count in enumerate(counts)]


# RUNS

def printed(text, names=NAMES):
    """The values that the deck prints as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise McError(f"{match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise McError(f"{match.group(1)} = {match.group(2)!r} is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        raise McError(f"the run prints no {', '.join(missing)}")
    for line in text.lower().splitlines():
        if any(fault in line for fault in LOG_FAULTS):
            raise McError(f"ngspice says {line.strip()!r}")
    return found


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        raise McError("PDK_ROOT does not name a folder with sky130A")
    return root


def deck(section, seed, temp, vdd):
    body = BENCH.read_text().split("\n", 1)[1]
    head = [f"vref mc, {section}, seed {seed}, {temp:g} C, {vdd:g} V, written by locan.vref.mc (make mc)",
            f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
            f".option seed={seed}", f".temp {temp:g}", f".param vdd={vdd:g}", f".include {NETLIST}"]
    if section == "mc":
        head[2:2] = ["* the kit's mc section sets MC_MM_SWITCH=0; the last .param of a name holds",
                     ".param MC_MM_SWITCH=1"]
    return "\n".join(head) + "\n" + body


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise McError(f"{folder}: ngspice exited with {result.returncode}")
    try:
        return printed(log)
    except McError as error:
        raise McError(f"{folder}: {error}")


def jobs_default():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def tasks(samples, release_samples):
    found = []
    for seed in range(1, samples + 1):
        found.append(("mismatch", "tt_mm", seed, 27, 1.8))
        found.append(("global", "mc", seed, 27, 1.8))
    for corner in CORNERS:
        for temp, vdd in RELEASE_POINTS:
            for seed in range(1, release_samples + 1):
                found.append((f"release_{corner}_{temp:g}_{vdd:g}", f"{corner}_mm", seed, temp, vdd))
    return found


def read_all(samples, release_samples):
    """The results of an earlier make mc, from the run logs under build/mc."""
    found = []
    for task in tasks(samples, release_samples):
        folder = RUNS / task[0] / str(task[2])
        try:
            text = (folder / "run.log").read_text()
        except OSError as error:
            raise McError(f"{folder}: no run log ({error.strerror or error})")
        try:
            found.append((task, printed(text)))
        except McError as error:
            raise McError(f"{folder}: {error}")
    return found


def run_all(samples, release_samples, jobs):
    if not NETLIST.is_file():
        raise McError(f"{NETLIST} is missing: run make first")
    work = tasks(samples, release_samples)

    def one(task):
        kind, section, seed, temp, vdd = task
        return task, run(RUNS / kind / str(seed), deck(section, seed, temp, vdd))

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, work))


# REPORT

def block(title, values, unit="V"):
    figures = statistics(values)
    lines = [f"{title}: {figures['n']} samples",
             f"  mean {figures['mean']:.5f} {unit}, sigma {figures['sigma'] * 1e3:.3f} m{unit}, "
             f"sigma/mean {figures['sigma_mean'] * 100:.3f} %, 3 sigma/mean {figures['three_sigma_mean'] * 100:.2f} %",
             f"  lowest {figures['lowest']:.5f} {unit}, highest {figures['highest']:.5f} {unit}"]
    return lines + ["  " + line for line in histogram(values)], figures


def report(results, samples, release_samples, when=None):
    by_kind = {}
    for (kind, section, seed, temp, vdd), values in results:
        by_kind.setdefault(kind, []).append((seed, values))
    for kind in by_kind:
        by_kind[kind].sort()
    mismatch = [values["vref"] for _, values in by_kind.get("mismatch", [])]
    global_local = [values["vref"] for _, values in by_kind.get("global", [])]
    if len(mismatch) != samples or len(global_local) != samples:
        raise McError(f"{len(mismatch)} mismatch and {len(global_local)} global samples, {samples} expected")
    lines = ["# written by locan.vref.mc (make mc), do not edit",
             f"# make mc on {when or date.today().isoformat()}: {samples} samples a set, "
             f"{release_samples} a release condition, seeds 1 to N, on build/spice/vref.spice (the schematic)",
             "", "## V_REF at tt, 27 C, 1.8 V"]
    text, mismatch_figures = block("mismatch alone (tt_mm)", mismatch)
    lines += text + [""]
    text, global_figures = block("global and local variation (mc)", global_local)
    lines += text + [""]
    first = statistics(mismatch[:ROW_SAMPLES])
    lines += [f"the first {ROW_SAMPLES} samples here (the spread row's count, seeds 1 to {ROW_SAMPLES}, mismatch "
              f"alone): sigma/mean {first['sigma_mean'] * 100:.3f} % against {mismatch_figures['sigma_mean'] * 100:.3f} % "
              f"over {samples}; the row allows 2.667 %. signoff's own {ROW_SAMPLES} samples are other draws (the "
              "same seed numbers give other values in its runs; why was not looked into), so its tt figure is "
              "compared in the reference note, not here", ""]
    lines += ["## release check: lowest final subthreshold current and largest injector share",
              f"bound of design/vref.toml: {RELEASE_BOUND} nA; injector limit {SHARE_LIMIT} %"]
    lowest, largest = None, None
    for corner in CORNERS:
        for temp, vdd in RELEASE_POINTS:
            kind = f"release_{corner}_{temp:g}_{vdd:g}"
            rows = by_kind.get(kind, [])
            if len(rows) != release_samples:
                raise McError(f"{kind}: {len(rows)} samples, {release_samples} expected")
            low_seed, low = min(((seed, values["isub_na"]) for seed, values in rows), key=lambda item: item[1])
            high_seed, high = max(((seed, values["injector_share"]) for seed, values in rows), key=lambda item: item[1])
            lines.append(f"{corner} {temp:g} C {vdd:g} V: lowest {low:.4g} nA (seed {low_seed}), "
                         f"largest share {high:.3g} % (seed {high_seed})")
            if lowest is None or low < lowest[0]:
                lowest = (low, f"{corner}, {temp:g} C, {vdd:g} V, seed {low_seed}")
            if largest is None or high > largest[0]:
                largest = (high, f"{corner}, {temp:g} C, {vdd:g} V, seed {high_seed}")
    lines += [f"lowest final current {lowest[0]:.4g} nA at {lowest[1]}: "
              f"{'above' if lowest[0] >= RELEASE_BOUND else 'UNDER'} the bound",
              f"largest injector share {largest[0]:.3g} % at {largest[1]}: "
              f"{'under' if largest[0] < SHARE_LIMIT else 'OVER'} the limit"]
    return "\n".join(lines) + "\n", {"mismatch": mismatch_figures, "global": global_figures, "row": first,
                                     "lowest": lowest, "largest": largest}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The reference block's Monte Carlo runs and their report.")
    parser.add_argument("--jobs", type=int, default=jobs_default())
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--release-samples", type=int, default=RELEASE_SAMPLES)
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--from-runs", action="store_true", help="rewrite the report from the logs under build/mc")
    args = parser.parse_args(argv)
    try:
        if args.samples < ROW_SAMPLES or args.release_samples < 1 or args.jobs < 1:
            raise McError(f"at least {ROW_SAMPLES} samples, one release sample and one job are needed")
        if args.from_runs:
            results = read_all(args.samples, args.release_samples)
        else:
            results = run_all(args.samples, args.release_samples, args.jobs)
        text, _ = report(results, args.samples, args.release_samples)
    except (McError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
