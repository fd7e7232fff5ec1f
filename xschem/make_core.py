import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from locan.primitives import cells as library, symbol  # noqa: E402
from locan.sizing import loop  # noqa: E402

SIZES = ROOT / "design" / "vref.toml"
SHEET = ROOT / "xschem" / f"{loop.SUBCKT}.sch"

# SHEET GEOMETRY (xschem units)
COLUMNS = 2
COLUMN = 400            # between instance origins
ROW = 200
PORT_X = -400
PORT_PITCH = 40


class SheetError(ValueError):
    pass


def check_sizes(path=SIZES, core=loop.CHOSEN):
    """The [cells] table of the size file against the cells that the core places, role by role."""
    with open(path, "rb") as file:
        listed = tomllib.load(file).get("cells")
    if listed is None:
        raise SheetError(f"{path} has no [cells] table")
    placed = {role: params.name for role, params in loop.cells(core).items()}
    for role, name in placed.items():
        if role not in listed:
            raise SheetError(f"{path} [cells] has no {role}, which the core places as {name}")
        if listed[role] != name:
            raise SheetError(f"{path} [cells] gives {role} = {listed[role]}, the core places {name}")
    for role in listed:
        if role not in placed:
            raise SheetError(f"{path} [cells] lists {role}, which the core does not place")


def pins(text):
    """(name, x, y) of every pin box of a symbol, at the box centre."""
    found = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", text, flags=re.MULTILINE):
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        found.append((match.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return found


def sheet_text(script, ports, placed):
    """The text of a sheet: ports as iopins numbered in the order given (xschem orders the ports of
    the top .subckt by sim_pinnumber), and each (instance, params, nets, comment) of placed as its
    cell's symbol with a net label on every pin."""
    listed = library.every_cell()
    text = [f"v {{{symbol.XSCHEM_FORMAT}",
            f"* written by xschem/{script} from design/vref.toml, do not edit",
            "}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    # PORTS
    # A symbol of the sheet's own name on the library path would set the order instead, so none
    # must be written.
    for number, port in enumerate(ports, start=1):
        text.append(f"C {{devices/iopin.sym}} {PORT_X} {(number - 1) * PORT_PITCH} 0 0 "
                    f"{{name=p{number} lab={port} sim_pinnumber={number}}}")

    # CELLS WITH A LABEL ON EVERY PIN
    # make writes symbols only of the listed primitives, so a cell that the list does not hold
    # carries its symbol embedded in the sheet.
    labels = 0
    for index, (instance, params, nets, comment) in enumerate(placed):
        drawn = symbol.symbol(params.name, loop.generator_text(params))
        found = pins(drawn)
        if len(found) != len(nets):
            raise SheetError(f"{instance}: {params.name} has {len(found)} pins and the sheet gives {len(nets)} nets")
        x, y = (index % COLUMNS) * COLUMN, (index // COLUMNS) * ROW
        if comment:
            text.append(f"T {{{comment}}} {x - 60} {y - 80} 0 0 0.2 0.2 {{}}")
        if params.name in listed:
            text.append(f"C {{{params.name}.sym}} {x} {y} 0 0 {{name={instance}}}")
        else:
            text += [f"C {{{params.name}.sym}} {x} {y} 0 0 {{name={instance} embed=true}}", "[", drawn.rstrip("\n"), "]"]
        for (_, pin_x, pin_y), net in zip(found, nets):
            labels += 1
            text.append(f"C {{devices/lab_pin.sym}} {x + pin_x:g} {y + pin_y:g} 0 {1 if pin_x > 0 else 0} "
                        f"{{name=l{labels} lab={net}}}")
    return "\n".join(text) + "\n"


def core_placed(core=loop.CHOSEN):
    """(instance, params, nets, comment) of every cell of the core, from the study's description."""
    parts = loop.cells(core)
    return [(instance, parts[role], nets, comment) for instance, role, nets, comment in loop.connections(core)]


def schematic_text(core=loop.CHOSEN):
    return sheet_text("make_core.py", loop.PORTS.split(), core_placed(core))


def main():
    try:
        check_sizes()
        text = schematic_text()
    except SheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    SHEET.write_text(text)
    print(f"wrote {SHEET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
