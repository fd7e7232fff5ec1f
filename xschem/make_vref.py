"""Writes xschem/vref.sch, the reference block: the core from the sizes in design/vref.toml, wired by
the study's one description of the core (locan.sizing.loop.connections), and the start-up and
enable circuit of the table STARTUP below, every device an instance of a primitive cell.

    python xschem/make_vref.py                  writes xschem/vref.sch
    python xschem/make_vref.py --assemble NETLIST OUT
                                                writes OUT: xschem's netlist of the sheet followed by
                                                the .subckt of every cell that it places, each once

The assembly reads only build/spice, so make runs it with the system's Python; the sheet is written
with the project's venv, whose numpy the study's module needs."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "xschem"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

SIZES = ROOT / "design" / "vref.toml"
SHEET = ROOT / "xschem" / "vref.sch"
SPICE = ROOT / "build" / "spice"
NAME = "vref"
PORTS = ("VDD", "VSS", "EN", "VREF", "IBIAS")
CORE_NETS = {"VDD", "VSS", "VREF", "IBIAS", "A", "B", "PG1", "PG2", "VCP", "D2", "D3"}


class SheetError(ValueError):
    pass


# START-UP AND ENABLE
# (instance, (kind, device, W um, L um, stack), nets D G S B or T1 BOT, role). The sizes come from the
# start-up runs of the reference note (Start-up and enable); every cell is a listed primitive. The
# logic is of 0.42/0.15 um units; every switch on a core node is 0.42/1 um, whose off-state leakage
# at 85 C stays far under the core's branch currents.
LOGIC_P = ("mos", "pfet_01v8", 0.42, 0.15, 1)
LOGIC_N = ("mos", "nfet_01v8", 0.42, 0.15, 1)
SWITCH_P = ("mos", "pfet_01v8", 0.42, 1, 1)
SWITCH_N = ("mos", "nfet_01v8", 0.42, 1, 1)
MIRROR_UNIT = ("mos", "pfet_01v8_lvt", 0.42, 11, 2)         # one unit of P5 to P10
SATURATION_UNIT = ("mos", "nfet_01v8", 0.42, 10, 5)         # one unit of M3, M4 and M9
BIAS_SINK = ("mos", "nfet_01v8", 0.42, 10, 20)              # the cell of MB
INJECTOR = ("mos", "pfet_01v8_lvt", 0.42, 20, 16)
VCP_SINK = ("mos", "nfet_01v8", 0.42, 10, 10)
VCP_CAP = ("mim", "cap_mim_m3_1", 25, 25, 1)
ARM_DIODE = ("mos", "nfet_01v8_lvt", 1, 1, 1)               # the cell of MC2
CLAMP = ("mos", "nfet_01v8_lvt", 4, 1, 1)                   # the cell of MC3
SENSE_CAP = ("mim", "cap_mim_m3_1", 5, 5, 1)
HOLD_CAP = ("mim", "cap_mim_m3_1", 5, 5, 1)

STARTUP = [
    # EN inverter
    ("XIE_P", LOGIC_P, "ENB EN VDD VDD", "EN inverter"),
    ("XIE_N", LOGIC_N, "ENB EN VSS VSS", "EN inverter"),
    # EN low: mirror gates to VDD, A, B and VREF to VSS
    ("XSPG1", SWITCH_P, "PG1 EN VDD VDD", "EN low pulls PG1 to VDD"),
    ("XSPG2", SWITCH_P, "PG2 EN VDD VDD", "EN low pulls PG2 to VDD"),
    ("XSA", SWITCH_N, "A ENB VSS VSS", "EN low pulls A to VSS"),
    ("XSB", SWITCH_N, "B ENB VSS VSS", "EN low pulls B to VSS"),
    ("XSR", SWITCH_N, "VREF ENB VSS VSS", "EN low pulls VREF to VSS"),
    # injector: a long pMOS always on, switched into A at its drain end, so that its drain sits at
    # VDD while the switch is open and the current flows from the first moment
    ("XINJ", INJECTOR, "INJD VSS VDD VDD", "injector, gate on VSS"),
    ("XINJS", SWITCH_P, "A GINJ INJD VDD", "injector switch into A"),
    # sense S: copies of the P5 and P7 units in series charge the MIM on S; EN low empties it
    ("XQ1", MIRROR_UNIT, "N1 PG1 VDD VDD", "PG1 sense, a P5 unit"),
    ("XQ2", MIRROR_UNIT, "S PG2 N1 VDD", "PG2 sense, a P7 unit"),
    ("XCS", SENSE_CAP, "S VSS", "sense capacitor, sets the hold"),
    ("XRS", SWITCH_N, "S ENB VSS VSS", "EN low empties S"),
    # sense T: a copy of M4 on B empties T, which EN low fills and a VDD ramp carries up
    ("XQ3", SATURATION_UNIT, "T B VSS VSS", "B sense, an M4 unit"),
    ("XRT", SWITCH_P, "T EN VDD VDD", "EN low fills T"),
    ("XCT", HOLD_CAP, "T VDD", "holds T at VDD during a VDD ramp"),
    # release logic: RELB = NAND(S, not T), GINJ = NAND(EN, RELB), STR = not GINJ
    ("XIT_P", LOGIC_P, "TB T VDD VDD", "T inverter"),
    ("XIT_N", LOGIC_N, "TB T VSS VSS", "T inverter"),
    ("XNR_PA", LOGIC_P, "RELB S VDD VDD", "release NAND"),
    ("XNR_PB", LOGIC_P, "RELB TB VDD VDD", "release NAND"),
    ("XNR_NA", LOGIC_N, "RELB S X1 VSS", "release NAND"),
    ("XNR_NB", LOGIC_N, "X1 TB VSS VSS", "release NAND"),
    ("XNG_PA", LOGIC_P, "GINJ EN VDD VDD", "injector NAND"),
    ("XNG_PB", LOGIC_P, "GINJ RELB VDD VDD", "injector NAND"),
    ("XNG_NA", LOGIC_N, "GINJ EN X2 VSS", "injector NAND"),
    ("XNG_NB", LOGIC_N, "X2 RELB VSS VSS", "injector NAND"),
    ("XIS_P", LOGIC_P, "STR GINJ VDD VDD", "start inverter"),
    ("XIS_N", LOGIC_N, "STR GINJ VSS VSS", "start inverter"),
    # until the release, D2 is clamped by a diode of the MC3 cell
    ("XD2S", SWITCH_N, "D2 STR DC VSS", "D2 clamp switch"),
    ("XD2C", CLAMP, "DC DC VSS VSS", "D2 clamp diode"),
    # VCP arm: an MB cell and an MC2 cell as diodes in series pull VCP against PB while EN is low
    # and until the release, and a stack of ten gates on A pulls it until the release
    ("XVA1", SWITCH_N, "VCP ENB VA VSS", "VCP arm switch, EN low"),
    ("XVA2", SWITCH_N, "VCP STR VA VSS", "VCP arm switch, until the release"),
    ("XVA3", BIAS_SINK, "VA VA VA2 VSS", "VCP arm diode, an MB cell"),
    ("XVA4", ARM_DIODE, "VA2 VA2 VSS VSS", "VCP arm diode, an MC2 cell"),
    ("XVS", SWITCH_N, "VCP STR VK VSS", "VCP pull-down switch, until the release"),
    ("XVK", VCP_SINK, "VK A VSS VSS", "VCP pull-down on A"),
    # a capacitor from VCP to VSS, so that VCP does not follow VDD up during a ramp
    ("XCV", VCP_CAP, "VCP VSS", "holds VCP down during a VDD ramp"),
]


def size_text(value):
    return f"{value:g}".replace(".", "p")


def params_of(spec):
    """Generator parameters of a (kind, device, W, L, stack) entry, named in the library's way."""
    from locan.primitives import mim, mos
    kind, device, w, l, stack = spec
    if kind == "mim":
        return mim.MimParams(f"locan_mim_w{size_text(w)}_l{size_text(l)}_1", device, w=w, l=l, counts=(1,))
    name = f"locan_{device}_w{size_text(w)}_l{size_text(l)}" + (f"_s{stack}" if stack > 1 else "")
    return mos.MosParams(name, device, w=w, l=l, stack=stack)


# THE CORE FROM THE SIZE FILE

def unit(entry):
    from locan.sizing.loop import Unit
    return Unit(entry["device"], entry["w"], entry["l"], entry.get("stack", 1))


def core_of(sizes):
    """The study's Core described by a size file, checked against the file's own [cells] table, so
    that a change of one size without its cell (or the reverse) is refused."""
    from locan.sizing import loop
    try:
        device = sizes["device"]
        m1, m2, m3, m4, m9 = (device[key] for key in ("M1", "M2", "M3", "M4", "M9"))
        cap = device.get("CD2")
        core = loop.Core(
            sub=unit(m1), ratio=m2["units"] // m1["units"], sat=unit(m3), pair_ratio=m4["units"] // m3["units"],
            load=unit(m9), load_units=m9["units"],
            mirror_sub=unit(device["P5"]), sub_counts=(device["P5"]["units"], device["P6"]["units"]),
            mirror_sat=unit(device["P7"]),
            sat_counts=tuple(device[key]["units"] for key in ("P7", "P8", "P9", "P10")),
            sat_cascoded=sizes["cells"]["saturation_mirror"].endswith("_c"),
            sub_cascoded=sizes["cells"]["subthreshold_mirror"].endswith("_c"),
            cascode_m2=unit(device["MC2"]), cascode_m3=unit(device["MC3"]),
            bias_diode=unit(device["PB"]), bias_sink=unit(device["MB"]),
            drain_cap=(cap["w"], cap["l"]) if cap else (), style=sizes["drawing"]["style"],
            extracted=False, routing=0)
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise SheetError(f"the size file lacks or garbles {error}")
    if m2["units"] % m1["units"] or m2["units"] // m1["units"] != sizes["ratios"]["N"]:
        raise SheetError(f"M2 has {m2['units']} units against {m1['units']} of M1, and [ratios] gives N = "
                         f"{sizes['ratios']['N']}")
    parts = loop.cells(core)
    for role, params in parts.items():
        listed = sizes["cells"].get(role)
        if listed != params.name:
            raise SheetError(f"[cells] gives {role} = {listed!r}, the sizes make {params.name}")
    return core


def placed(core):
    """(instance, params, nets, comment) of the core's cells and of the start-up, in sheet order."""
    import make_core
    startup = [(instance, params_of(spec), nets.split(), comment) for instance, spec, nets, comment in STARTUP]
    every = make_core.core_placed(core) + startup
    names = [entry[0].lower() for entry in every]
    if len(set(names)) != len(names):
        raise SheetError("two instances of the sheet share a name")
    return every


def load_core(path=SIZES):
    with open(path, "rb") as file:
        return core_of(tomllib.load(file))


def sheet_of(placements):
    import make_core
    return make_core.sheet_text("make_vref.py", PORTS, placements)


def schematic_text(path=SIZES):
    return sheet_of(placed(load_core(path)))


# ASSEMBLY OF THE BLOCK NETLIST

def instance_cells(text, name=NAME):
    """Cells that the .subckt name of an xschem netlist places, in order of first use."""
    inside, found = False, []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            return found
        elif inside and keyword.startswith("x"):
            cell = [field for field in fields[1:] if "=" not in field][-1]
            if cell not in found:
                found.append(cell)
        elif inside and not keyword.startswith("."):
            raise SheetError(f"the netlist places {fields[0]}, which is no subcircuit of a cell")
    raise SheetError(f"the netlist has no complete .subckt {name}")


def assemble(netlist, spice=SPICE):
    text = Path(netlist).read_text()
    parts, defined = [text.rstrip()], set()
    for cell in instance_cells(text):
        path = Path(spice) / f"{cell}.spice"
        if not path.is_file():
            raise SheetError(f"{path} is missing: {cell} is not a built primitive")
        body = path.read_text()
        names = re.findall(r"^\.subckt\s+(\S+)", body, flags=re.MULTILINE | re.IGNORECASE)
        if names != [cell]:
            raise SheetError(f"{path} defines {names}, only {cell} is expected")
        if cell.lower() in defined:
            raise SheetError(f"{cell} would be defined twice")
        defined.add(cell.lower())
        parts.append(body.rstrip())
    return "\n".join(parts) + "\n"


def write_unlisted(placements, spice=SPICE):
    """The netlist of every placed cell that make does not build (a size file under test), written
    from its generator, so that the assembly finds it."""
    from locan.primitives import cells as library
    from locan.sizing import loop
    listed = library.every_cell()
    for _, params, _, _ in placements:
        if params.name not in listed:
            Path(spice).mkdir(parents=True, exist_ok=True)
            (Path(spice) / f"{params.name}.spice").write_text(loop.generator_text(params))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the reference block's sheet, or assembles its netlist.")
    parser.add_argument("--assemble", nargs=2, metavar=("NETLIST", "OUT"))
    args = parser.parse_args(argv)
    try:
        if args.assemble:
            text = assemble(args.assemble[0])
            Path(args.assemble[1]).write_text(text)
            print(f"wrote {args.assemble[1]}")
            return 0
        placements = placed(load_core())
        text = sheet_of(placements)
        write_unlisted(placements)
    except (SheetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    SHEET.write_text(text)
    print(f"wrote {SHEET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
