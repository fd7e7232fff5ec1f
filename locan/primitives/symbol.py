from pathlib import Path

XSCHEM_FORMAT = "xschem version=3.4.7 file_version=1.2"

# GEOMETRY (xschem units)
PITCH = 20          # between pins on one side
LEAD = 20           # pin stub outside the body
HALF_WIDTH = 60
PIN_BOX = 2.5       # half side of a pin box
TEXT_SIZE = 0.2


class NetlistError(ValueError):
    pass


def subckt_ports(name, netlist):
    """Ports of the .subckt line of cell name, in their order."""
    lines = netlist.splitlines()
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] != name:
            continue
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            fields += more[1:].split()
        found.append(fields[2:])
    if not found:
        raise NetlistError(f"{name}: the netlist has no .subckt {name} line")
    if len(found) > 1:
        raise NetlistError(f"{name}: the netlist has {len(found)} .subckt {name} lines")
    ports = found[0]
    if not ports:
        raise NetlistError(f"{name}: .subckt {name} has no port")
    for port in ports:
        if "=" in port:
            raise NetlistError(f"{name}: .subckt {name} carries the parameter {port}, which the symbol cannot pass")
        if any(character in port for character in '{}"\\'):
            raise NetlistError(f"{name}: port {port} holds a character that xschem reads as syntax")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise NetlistError(f"{name}: .subckt {name} repeats the port {', '.join(repeated)}")
    return ports


def pin(port, number, x, y):
    """Stub, pin box and label of one pin, x at the pin end."""
    side = -1 if x < 0 else 1
    body = side * HALF_WIDTH
    label_x = body - side * 5
    return [f"L 4 {x} {y} {body} {y} {{}}",
            f"B 5 {x - PIN_BOX} {y - PIN_BOX} {x + PIN_BOX} {y + PIN_BOX} "
            f"{{name={port} dir=inout sim_pinnumber={number}}}",
            f"T {{{port}}} {label_x} {y - 6} 0 {0 if side < 0 else 1} {TEXT_SIZE} {TEXT_SIZE} {{}}"]


def symbol(name, netlist):
    ports = subckt_ports(name, netlist)
    rows = (len(ports) + 1) // 2           # left side, the rest on the right
    x = HALF_WIDTH + LEAD
    top, bottom = -PITCH, rows * PITCH

    # The cell name is written into the format rather than @symname, so the instance
    # line names the .subckt even when the symbol is copied under another file name.
    # spice_primitive keeps xschem from looking for CELL.sch and writing an empty
    # .subckt CELL beside the generator's own netlist.
    text = [f"v {{{XSCHEM_FORMAT}",
            f"* {name}: written by locan.primitives.symbol from spice/{name}.spice, do not edit",
            "}",
            "G {}",
            "K {type=subcircuit",
            f'format="@name @pinlist {name}"',
            'template="name=X1"',
            "spice_primitive=true",
            "}",
            "V {}",
            "S {}",
            "E {}"]

    # BODY
    corners = [(-HALF_WIDTH, top), (HALF_WIDTH, top), (HALF_WIDTH, bottom), (-HALF_WIDTH, bottom)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        text.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    # PINS IN .SUBCKT ORDER
    for number, port in enumerate(ports, start=1):
        if number <= rows:
            text += pin(port, number, -x, (number - 1) * PITCH)
        else:
            text += pin(port, number, x, (number - 1 - rows) * PITCH)

    text += [f"T {{{name}}} {-HALF_WIDTH} {top - 20} 0 0 {TEXT_SIZE} {TEXT_SIZE} {{}}",
             f"T {{@name}} {-HALF_WIDTH} {bottom + 5} 0 0 {TEXT_SIZE} {TEXT_SIZE} {{}}"]
    return "\n".join(text) + "\n"


def write(name, root="build"):
    """Writes sym/CELL.sym from spice/CELL.spice under root."""
    root = Path(root)
    text = symbol(name, (root / "spice" / f"{name}.spice").read_text())
    path = root / "sym" / f"{name}.sym"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
