import argparse
import signal
import sys
from pathlib import Path

from . import __version__

DEFAULT_OUT = "build"


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """Usage errors end in one line, as every other refusal of wucml does."""

    def error(self, message):
        raise UsageError(f"{self.prog}: {message}")


def count(text):
    """A whole number of at least 1, for --jobs and --threads."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number, got {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {value}")
    return value


def _cells(args):
    from .cells import catalogue
    rows = [("cell", "kind", "sites", "function")]
    rows += [(spec.name, spec.kind, str(spec.sites), function_of(spec)) for spec in catalogue().values()]
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    for name, kind, sites, function in rows:
        print(f"{name:<{widths[0]}}  {kind:<{widths[1]}}  {sites:>{widths[2]}}  {function}")
    return 0


def function_of(spec):
    """A cell's outputs as text: logic expressions, then outputs with no logic function."""
    logic = [f"{pin} = {expression}" for pin, expression in spec.function.items() if expression]
    other = [pin for pin, expression in spec.function.items() if not expression]
    if other:
        logic.append(f"{' and '.join(other)} out")
    return ", ".join(logic) or "-"


def _sticks(args):
    from .cells import lookup
    from .netlist import devices
    from .stick import netlist_orders, show
    spec = lookup(args.cell)
    if spec.sticks is None:
        print(f"{spec.name} has no sticks: it is a {spec.kind} cell with no devices of its own")
        return 0
    if args.show:
        print(show(spec.sticks))
        print("\nEuler orders found from the netlist's fingers:")
        orders = netlist_orders(spec.sticks, devices(spec.module()))
        for strip, order in orders.items():
            print(f"  {strip}: {' - '.join(order) if order else 'none, the fingers need more than one strip'}")
        if spec.kind == "logic":
            print("\nPull networks, Euler orders of their fingers:")
            for output, order in pull_orders(spec).items():
                print(f"  {output}: {' - '.join(order) if order else 'none, the fingers need more than one strip'}")
    else:
        print(f"{spec.name}: {len(spec.sticks.strips)} strips")
    return 0


def pull_orders(spec):
    """Each output's pull network, from the tail that reaches the outputs, as one Euler order."""
    from .netlist import devices
    from .network import pull_networks
    from .stick import euler_order
    found = devices(spec.module())
    outputs = tuple(name for name, direction in spec.ports if direction == "output")
    for device in found:
        if device.kind == "nmos" and device.g == "VBN":
            networks = pull_networks(found, device.d, outputs)
            if all(networks.values()):
                return {output: euler_order(fingers) for output, fingers in networks.items()}
    raise ValueError(f"{spec.name}: no tail reaches {' and '.join(outputs)}")


def _build(args):
    from .build import VIEWS, build
    from .cells import catalogue
    names = sorted(catalogue()) if args.cell == "all" else [args.cell]
    for name in names:
        digest = build(name, args.out, kit=args.kit, untimed=args.untimed)
        print(f"{name}: built, shapes {digest[:12]}")
    print(f"{', '.join(VIEWS[:-1])} and {VIEWS[-1]} views in {Path(args.out).resolve()}")
    return 0


def _char(args):
    from .char.run import characterise
    print(characterise(args.cell, args.corners, args.out, jobs=args.jobs))
    return 0


def _demo(args):
    from .demo.flow import demo
    floorplan, _ = demo(args.block, args.out, threads=args.threads)
    width, height = floorplan.die
    print(f"{args.block}: {floorplan.rows} rows, {width} x {height} um, "
          f"{len(floorplan.placed)} instances; {args.out}/demo/{args.block}.odb and .gds")
    return 0


def parser():
    top = Parser(prog="wucml", description="CML cells for IHP SG13G2")
    top.add_argument("--version", action="version", version=__version__)
    commands = top.add_subparsers(dest="command", required=True, metavar="command",
                                  help="one of the commands below")

    cells = commands.add_parser("cells", help="list every cell with its kind, sites and function")
    cells.set_defaults(run=_cells)

    sticks = commands.add_parser("sticks", help="print a cell's stick diagram")
    sticks.add_argument("cell", help="a cell name, as wucml cells lists them")
    sticks.add_argument("--show", action="store_true", help="columns, strips and Euler order")
    sticks.set_defaults(run=_sticks)

    build = commands.add_parser("build", help="write CDL, GDS, LEF and Verilog under build/")
    build.add_argument("cell", help="a cell name, or all")
    build.add_argument("--out", default=DEFAULT_OUT, help="folder for the views (default %(default)s)")
    build.add_argument("--kit", default="ihp-sg13g2", help="the kit to draw for; only %(default)s is known")
    build.add_argument("--untimed", action="store_true",
                       help="Verilog with no specify delays, for a cell being characterised again")
    build.set_defaults(run=_build)

    char = commands.add_parser("char", help="swing, tail, delays and toggle rate on the klayout-pex netlist")
    char.add_argument("cell", help="cml_buf or cml_and2")
    char.add_argument("--corners", default="tt,ss", help="corners of the specification, comma-separated "
                                                         "(default %(default)s)")
    char.add_argument("--out", default=DEFAULT_OUT,
                      help="folder holding the built views; the results go to OUT/char (default %(default)s)")
    char.add_argument("--jobs", type=count, default=2,
                      help="parallel extractions and ngspice runs (default %(default)s)")
    char.set_defaults(run=_char)

    demo = commands.add_parser("demo", help="tile, route and merge a demonstrator under build/demo/")
    demo.add_argument("block", nargs="?", default="cml_demo1", help="the block (default %(default)s)")
    demo.add_argument("--out", default=DEFAULT_OUT,
                      help="folder holding the built views; the block goes to OUT/demo (default %(default)s)")
    demo.add_argument("--threads", type=count, default=1, help="OpenROAD threads (default %(default)s)")
    demo.set_defaults(run=_demo)
    return top


def file_problem(error):
    """A failed file operation in one line: the path and the cause."""
    path = error.filename
    if path is None:
        return str(error)
    if isinstance(error, FileExistsError) and not Path(path).is_dir():
        return f"{path} is a file, not a folder"
    if isinstance(error, NotADirectoryError):
        return f"{path}: a folder on this path is a file"
    return f"{path}: {error.strerror}"


def _stop(number, frame):
    # SIGTERM ends the command as an exception would, so that scratch folders are removed
    # and half-moved views are put back
    raise SystemExit(128 + number)


def main(argv=None):
    try:
        args = parser().parse_args(argv)
    except UsageError as error:
        print(error, file=sys.stderr)
        return 2

    previous = signal.signal(signal.SIGTERM, _stop)
    try:
        return args.run(args)
    except (KeyError, ValueError, RuntimeError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"wucml {args.command}: {message}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"wucml {args.command}: {file_problem(error)}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"wucml {args.command}: interrupted", file=sys.stderr)
        return 130
    finally:
        signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
