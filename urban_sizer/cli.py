"""The urban-sizer command."""

import argparse
import sys
from pathlib import Path

from . import design, gain_boost, limits, sim, tables
from .equations import SizingError
from .parasitics import ParasiticsError

BLOCKS = ("ldo",)
STUDIES = ("gain-boost",)


def command_kit(arguments) -> None:
    from . import kit
    kit.write(kit.fit_all())
    print(f"wrote {kit.FIT_FILE}")


def command_tables(arguments) -> None:
    devices = arguments.device or list(tables.DEVICES)
    corners = arguments.corner or tables.corner_keys()
    lengths = sorted(set(arguments.length)) if arguments.length else tables.design_lengths()
    command = " ".join(["urban-sizer tables"]
                       + [f"--device {device}" for device in arguments.device or []]
                       + [f"--corner {corner}" for corner in arguments.corner or []]
                       + [f"--length {length:g}" for length in arguments.length or []]
                       + ([f"--out {arguments.out}"] if arguments.out != str(tables.TABLES) else []))
    for path in tables.sweep_all(devices, corners, lengths, Path(arguments.out), command, arguments.workers):
        print(f"wrote {path}")


def command_size(arguments) -> None:
    from . import ldo
    specification = limits.load(Path("signoff") / f"{arguments.block}.limits.toml")
    point = ldo.size(specification)
    out = Path(arguments.out or f"design/{arguments.block}.toml")
    design.write(point, out, ldo.HEADER)
    print(f"wrote {out}")
    for line in ldo.summary(point):
        print(line)


def command_emit(arguments) -> None:
    from . import emit
    point = design.load(Path(arguments.design or f"design/{arguments.block}.toml"))
    out = Path(arguments.out) if arguments.out else Path(".")
    for path in emit.render(arguments.block, point, out, f"design/{arguments.block}.toml"):
        print(f"wrote {path}")


def command_netlist(arguments) -> None:
    from . import emit
    print(f"wrote {emit.netlist(arguments.block)}")


def command_layout(arguments) -> None:
    from . import emit
    print(f"wrote {emit.layout(arguments.block)}")


def command_check(arguments) -> None:
    from . import check
    point = design.load(Path(f"design/{arguments.block}.toml"))
    for line in check.run(arguments.block, point):
        print(line)


def command_parasitics(arguments) -> None:
    from . import parasitics
    header = Path(arguments.header) if arguments.header else None
    folder = Path(arguments.folder) if arguments.folder else None
    for line in parasitics.run(Path(arguments.netlist), Path(arguments.design), header, folder):
        print(line, flush=True)


def command_study(arguments) -> None:
    lines = gain_boost.run(Path(arguments.tables), Path(arguments.design), Path(arguments.report), arguments.workers)
    for line in lines:
        print(line)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="urban-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("kit", help="fit square-law constants to the kit's devices").set_defaults(handler=command_kit)
    sub = commands.add_parser("tables", help="sweep the kit's devices into gm/ID tables")
    sub.add_argument("--device", action="append", choices=tables.DEVICES, help="device to sweep, all four if not given")
    sub.add_argument("--corner", action="append", help="corner such as tt_27, the sizer's corners if not given")
    sub.add_argument("--length", action="append", type=float, help="length in um, the design's lengths if not given")
    sub.add_argument("--out", default="build/tables", help="folder for the tables")
    sub.add_argument("--workers", type=int, help="ngspice runs at once, at most the core count")
    sub.set_defaults(handler=command_tables)
    sub = commands.add_parser("study", help="a design study outside the sign-off")
    sub.add_argument("study", choices=STUDIES)
    sub.add_argument("--tables", default=str(tables.TABLES), help="folder of the gm/ID tables")
    sub.add_argument("--design", default=str(gain_boost.DESIGN), help="design point to read")
    sub.add_argument("--report", default=str(gain_boost.REPORT), help="report to write")
    sub.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    sub.set_defaults(handler=command_study)
    for name, handler, text in [
        ("size", command_size, "size a block from its limits file"),
        ("emit", command_emit, "render schematics and the layout script from the design point"),
        ("netlist", command_netlist, "netlist the schematics with xschem"),
        ("layout", command_layout, "draw the layout with Magic"),
        ("check", command_check, "quick simulations beside the sizer's predictions"),
        ("parasitics", command_parasitics, "wiring of the amplifier's nodes and the pass array's series resistance"),
    ]:
        sub = commands.add_parser(name, help=text)
        sub.add_argument("block", choices=BLOCKS)
        if name == "size":
            sub.add_argument("--out", help="design point to write")
        if name == "emit":
            sub.add_argument("--design", help="design point to read")
            sub.add_argument("--out", help="folder to render into")
        if name == "parasitics":
            sub.add_argument("--netlist", default="build/extracted/ldo.spice", help="extracted netlist to read")
            sub.add_argument("--design", default="design/ldo.toml", help="design point with the pass array's resistance")
            sub.add_argument("--header", help="corner header to include in place of the typical corner")
            sub.add_argument("--folder", help="folder for the ngspice run, kept as it is")
        sub.set_defaults(handler=handler)
    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except (limits.LimitsError, design.DesignError, sim.SimulationError, SizingError, ParasiticsError,
            tables.TableError, gain_boost.StudyError) as error:
        print(f"urban-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
