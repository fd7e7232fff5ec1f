import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

KNOWN = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters",
         "port", "node", "substrate", "attr", "equiv", "merge", "cap", "killnode", "use"}
DEVICES = {"device", "fet"}
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
MAGIC_TIMEOUT = 120         # s
LOG_TAIL = 15               # lines quoted from the Magic log on a failure


class RingCheckError(Exception):
    pass


def magic_command(script):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RingCheckError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise RingCheckError(f"no Magic startup file at {rcfile}")
    magic = shutil.which("magic")
    if magic is None:
        raise RingCheckError("magic is not on PATH")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse_ext(text):
    records = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            fields = shlex.split(line)
        except ValueError:
            raise RingCheckError(f"line {number} cannot be parsed: {line!r}")
        kind, rest = fields[0], fields[1:]
        if kind not in KNOWN | DEVICES:
            raise RingCheckError(f"line {number} has an unknown record {kind!r}: {line!r}")
        if not rest:
            raise RingCheckError(f"line {number} is an empty {kind} record")

        # port NAME NUMBER X0 Y0 X1 Y1 TYPE, node and substrate NAME R C X Y TYPE AREAS
        if kind == "port":
            shaped = len(rest) == 7 and all(is_number(value) for value in rest[1:6])
        elif kind in ("node", "substrate"):
            shaped = len(rest) >= 6 and all(is_number(value) for value in rest[1:5] + rest[6:])
        else:
            shaped = True
        if not shaped:
            raise RingCheckError(f"line {number} is a malformed {kind} record: {line!r}")
        records.append((number, kind, rest))
    return records


def check_ext_text(text):
    records = parse_ext(text)
    for number, kind, rest in records:
        if kind in DEVICES:
            raise RingCheckError(f"holds a device (line {number}: {kind} {' '.join(rest)})")
        if kind == "use":
            raise RingCheckError(f"holds a subcell ({' '.join(rest)}), "
                                 "whose contents this check does not see")

    ports = [rest[0] for _, kind, rest in records if kind == "port"]
    if len(ports) != 1:
        raise RingCheckError(f"has {len(ports)} ports ({', '.join(ports) or 'none'}), expected one")
    port = ports[0]

    # A p-tap ring is the substrate contact, so Magic folds its net into the
    # substrate record. The substrate counts as a net only when drawn geometry
    # touches it, which Magic marks with a layer other than space.
    nets = [rest[0] for _, kind, rest in records if kind == "node"]
    substrates = [rest for _, kind, rest in records if kind == "substrate"]
    if len(substrates) > 1:
        raise RingCheckError(f"has {len(substrates)} substrate records")
    nets += [rest[0] for rest in substrates if rest[5] != "space"]
    if len(nets) != 1:
        raise RingCheckError(f"has {len(nets)} nets ({', '.join(nets) or 'none'}), expected one")
    if nets[0] != port:
        raise RingCheckError(f"port {port} is not on the net, which is named {nets[0]}")
    where = "the substrate" if any(rest[0] == port for rest in substrates) else "an isolated node"
    return f"one net {port} on {where}, no device"


def check_ext(path):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"no extraction file {path}")
    return check_ext_text(path.read_text(errors="replace"))


def log_tail(text):
    return "\n".join(text.splitlines()[-LOG_TAIL:])


def check_gds(gds, cell):
    gds = Path(gds).resolve()
    if not CELL_NAME.match(cell):
        raise RingCheckError(f"{cell!r} is not a plain cell name")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise RingCheckError(f"no GDS at {gds}")
    if any(character in str(gds) for character in "{}\\\n"):
        raise RingCheckError(f"the GDS path {gds} cannot be quoted for Magic")

    with tempfile.TemporaryDirectory(prefix="ring_net_") as run:
        run = Path(run)
        script = run / "script.tcl"
        script.write_text(f"gds read {{{gds}}}\nload {cell}\nextract all\nquit -noprompt\n")
        command = magic_command(script)
        try:
            result = subprocess.run(command, cwd=run, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, errors="replace",
                                    timeout=MAGIC_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RingCheckError(f"magic did not finish within {MAGIC_TIMEOUT} s")
        except OSError as error:
            raise RingCheckError(f"magic could not be started: {error}")
        if result.returncode < 0:
            raise RingCheckError(f"magic was killed by signal {-result.returncode}\n{log_tail(result.stdout)}")
        if result.returncode != 0:
            raise RingCheckError(f"magic exited with status {result.returncode}\n{log_tail(result.stdout)}")
        ext = run / f"{cell}.ext"
        if not ext.is_file():
            raise RingCheckError(f"magic wrote no {cell}.ext (is {cell} in {gds.name}?)\n"
                                 f"{log_tail(result.stdout)}")
        return check_ext(ext)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a guard ring extracts to one net on its port and no device.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        summary = check_gds(args.gds, args.cell)
    except RingCheckError as error:
        print(f"FAIL {args.cell}: {error}")
        return 1
    print(f"PASS {args.cell}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
