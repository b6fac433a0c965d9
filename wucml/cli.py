import argparse
import sys

from . import __version__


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
    from .build import build
    from .cells import catalogue
    names = sorted(catalogue()) if args.cell == "all" else [args.cell]
    for name in names:
        digest = build(name, args.out, kit=args.kit, untimed=args.untimed)
        print(f"{name}: built, shapes {digest[:12]}")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wucml", description="CML cells for IHP SG13G2")
    parser.add_argument("--version", action="version", version=__version__)
    commands = parser.add_subparsers(dest="command", required=True)

    sticks = commands.add_parser("sticks", help="print a cell's stick diagram")
    sticks.add_argument("cell")
    sticks.add_argument("--show", action="store_true", help="columns, strips and Euler order")
    sticks.set_defaults(run=_sticks)

    build = commands.add_parser("build", help="write CDL, GDS, LEF and Verilog under build/")
    build.add_argument("cell", help="a cell name, or all")
    build.add_argument("--out", default="build")
    build.add_argument("--kit", default="ihp-sg13g2")
    build.add_argument("--untimed", action="store_true",
                       help="Verilog with no specify delays, for a cell being characterised again")
    build.set_defaults(run=_build)

    char = commands.add_parser("char", help="swing, tail, delays and toggle rate on the klayout-pex netlist")
    char.add_argument("cell")
    char.add_argument("--corners", default="tt,ss")
    char.add_argument("--out", default="build")
    char.add_argument("--jobs", type=int, default=2, help="parallel extractions and ngspice runs")
    char.set_defaults(run=_char)

    demo = commands.add_parser("demo", help="tile, route and merge a demonstrator under build/demo/")
    demo.add_argument("block", nargs="?", default="cml_demo1")
    demo.add_argument("--out", default="build")
    demo.add_argument("--threads", type=int, default=1)
    demo.set_defaults(run=_demo)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (KeyError, ValueError, RuntimeError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"wucml {args.command}: {message}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
