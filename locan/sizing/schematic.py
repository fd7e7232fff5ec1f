from dataclasses import dataclass


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str                   # empty on an element that is not a subcircuit call
    parameters: tuple


def logical_lines(text):
    """SPICE lines with continuations joined and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError("a continuation line comes before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element(fields):
    bare = [field for field in fields[1:] if "=" not in field]
    parameters = tuple(sorted(field.lower() for field in fields[1:] if "=" in field))
    if fields[0][0] in "Xx":
        if not bare:
            raise SchematicError(f"{fields[0]} names no subcircuit")
        return Instance(fields[0], tuple(bare[:-1]), bare[-1], parameters)
    return Instance(fields[0], tuple(bare), "", parameters)


def read_subckt(text, name, source):
    """Ports and {lower-case name: Instance} of the one .subckt name in a SPICE text."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if [field.lower() for field in line.split()[:2]] == [".subckt", name.lower()]]
    if not starts:
        raise SchematicError(f"the {source} has no .subckt {name}")
    if len(starts) > 1:
        raise SchematicError(f"the {source} has {len(starts)} .subckt {name} lines")

    ports = [field for field in lines[starts[0]].split()[2:] if "=" not in field]
    instances = {}
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".ends":
            return ports, instances
        if keyword == ".subckt":
            raise SchematicError(f"the {source} opens '{line}' inside .subckt {name}")
        if keyword.startswith("."):
            continue            # .param and the like place nothing
        found = element(fields)
        if found.name.lower() in instances:
            raise SchematicError(f"the {source} places {found.name} twice in .subckt {name}")
        instances[found.name.lower()] = found
    raise SchematicError(f"the {source} never closes .subckt {name}")


def lower(values):
    return [value.lower() for value in values]


def compare(expected, found, name):
    """Compares .subckt name of two SPICE texts instance by instance and raises SchematicError at the
    first difference. Names, nets and cells compare without case, as SPICE reads them."""
    expected_ports, expected_instances = read_subckt(expected, name, "expected text")
    found_ports, found_instances = read_subckt(found, name, "found text")

    # PORTS
    if lower(found_ports) != lower(expected_ports):
        index = next(index for index in range(max(len(expected_ports), len(found_ports)))
                     if index >= len(expected_ports) or index >= len(found_ports)
                     or expected_ports[index].lower() != found_ports[index].lower())
        want = expected_ports[index] if index < len(expected_ports) else "nothing"
        got = found_ports[index] if index < len(found_ports) else "nothing"
        raise SchematicError(f".subckt {name}: port {index + 1} is {got}, expected {want} "
                             f"(ports {' '.join(found_ports)}, expected {' '.join(expected_ports)})")

    # INSTANCE NAMES
    for key, instance in expected_instances.items():
        if key not in found_instances:
            raise SchematicError(f".subckt {name}: {instance.name} is missing")
    for key, instance in found_instances.items():
        if key not in expected_instances:
            raise SchematicError(f".subckt {name}: {instance.name} is not expected")

    # CELLS, NETS AND PARAMETERS
    for key, want in expected_instances.items():
        got = found_instances[key]
        if want.cell.lower() != got.cell.lower():
            raise SchematicError(f".subckt {name}: {got.name} places {got.cell or 'no subcircuit'}, "
                                 f"expected {want.cell or 'no subcircuit'}")
        if lower(want.nets) != lower(got.nets):
            if len(want.nets) != len(got.nets):
                raise SchematicError(f".subckt {name}: {got.name} has {len(got.nets)} nets, expected "
                                     f"{len(want.nets)} ({' '.join(got.nets)}, expected {' '.join(want.nets)})")
            pin = next(index for index, (a, b) in enumerate(zip(lower(want.nets), lower(got.nets)), start=1)
                       if a != b)
            raise SchematicError(f".subckt {name}: pin {pin} of {got.name} is on {got.nets[pin - 1]}, expected "
                                 f"{want.nets[pin - 1]} ({' '.join(got.nets)}, expected {' '.join(want.nets)})")
        if want.parameters != got.parameters:
            raise SchematicError(f".subckt {name}: {got.name} carries {' '.join(got.parameters) or 'no parameter'}, "
                                 f"expected {' '.join(want.parameters) or 'no parameter'}")


def compare_part(expected, expected_name, found, found_name):
    """Every instance of .subckt expected_name of the expected text must stand in .subckt found_name
    of the found text under the same name, with the same cell, nets in order and parameters; the
    found subcircuit may hold more. Nets are compared by name, so the expected subcircuit's ports
    must carry the names of the found one's nets. Raises SchematicError at the first difference."""
    _, expected_instances = read_subckt(expected, expected_name, "expected text")
    _, found_instances = read_subckt(found, found_name, "found text")
    if not expected_instances:
        raise SchematicError(f".subckt {expected_name} of the expected text places nothing")
    for key, want in expected_instances.items():
        if key not in found_instances:
            raise SchematicError(f".subckt {found_name}: {want.name} is missing")
        got = found_instances[key]
        if want.cell.lower() != got.cell.lower():
            raise SchematicError(f".subckt {found_name}: {got.name} places {got.cell or 'no subcircuit'}, "
                                 f"expected {want.cell or 'no subcircuit'}")
        if lower(want.nets) != lower(got.nets):
            raise SchematicError(f".subckt {found_name}: {got.name} is on {' '.join(got.nets)}, expected "
                                 f"{' '.join(want.nets)}")
        if want.parameters != got.parameters:
            raise SchematicError(f".subckt {found_name}: {got.name} carries {' '.join(got.parameters) or 'no parameter'}, "
                                 f"expected {' '.join(want.parameters) or 'no parameter'}")
