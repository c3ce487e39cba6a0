import argparse
import sys

from .cell import ParamError, WriteError
from .kit import KitError, load_kit
from .checks import ring as ring_check
from .primitives import array, decap, ladder, mim, mirror, pair, resistor, ring
from .rail.parts import parts
from .rail.schematic import rail


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"pherail: {message}\n")


def _parser():
    parser = _Parser(prog="pherail", description="Analog layout primitives and the local power-rail pair.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    prim = commands.add_parser("prim", help="draw one primitive")
    kinds = prim.add_subparsers(dest="kind", required=True, parser_class=_Parser)

    mos = kinds.add_parser("array", help="multi-finger MOS array with strapped rails")
    mos.add_argument("--kit", required=True)
    mos.add_argument("--dev", required=True)
    mos.add_argument("--fingers", required=True, type=int)
    mos.add_argument("--w", required=True, type=float, help="finger width in um")
    mos.add_argument("--l", required=True, type=float, help="gate length in um")
    mos.add_argument("--name")
    mos.add_argument("--out", help="folder (default build/KIT)")

    matched = kinds.add_parser("pair", help="differential pair with dummies, common centroid or interdigitated")
    matched.add_argument("--kit", required=True)
    matched.add_argument("--dev", required=True)
    matched.add_argument("--w", required=True, type=float, help="finger width in um")
    matched.add_argument("--l", required=True, type=float, help="gate length in um")
    matched.add_argument("--style", default="centroid", help="centroid or interdigitated")
    matched.add_argument("--dummies", type=int, default=2, help="dummy fingers at each end of each row")
    matched.add_argument("--fingers", type=int, default=2, help="fingers of each half")
    matched.add_argument("--name")
    matched.add_argument("--out", help="folder (default build/KIT)")

    ratio = kinds.add_parser("mirror", help="current mirror of unit fingers in a common-centroid order")
    ratio.add_argument("--kit", required=True)
    ratio.add_argument("--dev", required=True)
    ratio.add_argument("--ratio", required=True, help="input units : output units, such as 1:8")
    ratio.add_argument("--l", required=True, type=float, help="gate length in um")
    ratio.add_argument("--w", type=float, default=2.0, help="unit width in um")
    ratio.add_argument("--name")
    ratio.add_argument("--out", help="folder (default build/KIT)")

    cap = kinds.add_parser("decap", help="MOS decap: gate on G, source, drain and body on S")
    cap.add_argument("--kit", required=True)
    cap.add_argument("--dev", required=True)
    cap.add_argument("--fingers", required=True, type=int)
    cap.add_argument("--w", required=True, type=float, help="finger width in um")
    cap.add_argument("--l", required=True, type=float, help="gate length in um")
    cap.add_argument("--name")
    cap.add_argument("--out", help="folder (default build/KIT)")

    chain = kinds.add_parser("ladder", help="resistor ladder with a tap between each two segments")
    chain.add_argument("--kit", required=True)
    chain.add_argument("--dev", required=True)
    chain.add_argument("--segments", help="count of equal segments, each --l long, or a comma-separated list of "
                                          "lengths in um")
    chain.add_argument("--l", type=float, help="segment length in um, with a count of segments")
    chain.add_argument("--w", type=float, help="body width in um, where the device does not set it")
    chain.add_argument("--body", type=float, default=50.0, help="longest straight body in um")
    chain.add_argument("--name")
    chain.add_argument("--out", help="folder (default build/KIT)")

    single = kinds.add_parser("resistor", help="one resistor, folded into straight bodies")
    single.add_argument("--kit", required=True)
    single.add_argument("--dev", required=True)
    single.add_argument("--l", required=True, type=float, help="length in um")
    single.add_argument("--w", type=float, help="body width in um, where the device does not set it")
    single.add_argument("--body", type=float, default=50.0, help="longest straight body in um")
    single.add_argument("--name")
    single.add_argument("--out", help="folder (default build/KIT)")

    plates = kinds.add_parser("mim", help="MIM capacitor, top plate first")
    plates.add_argument("--kit", required=True)
    plates.add_argument("--w", required=True, type=float, help="width in um")
    plates.add_argument("--l", required=True, type=float, help="length in um")
    plates.add_argument("--name")
    plates.add_argument("--out", help="folder (default build/KIT)")

    guard = kinds.add_parser("ring", help="tap ring closed around a cell from a GDS file")
    guard.add_argument("--kit", required=True)
    guard.add_argument("--around", required=True, help="GDS file of the cell to ring, with its .spice beside it")
    guard.add_argument("--tie", required=True, help="ptap (p+ tap on the substrate) or ntap (n+ tap in an nwell ring)")
    guard.add_argument("--cell", help="the cell to ring, where the file has several top cells")
    guard.add_argument("--name")
    guard.add_argument("--out", help="folder (default build/KIT)")

    check = commands.add_parser("check", help="an own check of a drawn cell")
    checks = check.add_subparsers(dest="check", required=True, parser_class=_Parser)
    loop = checks.add_parser("ring", help="continuity of a guard ring: one closed loop a layer, and its contacts")
    loop.add_argument("gds")
    loop.add_argument("--cell", help="the ring cell, where the file has several top cells")
    loop.add_argument("--kit", help="the kit, where the file's layers leave it open")

    pair = commands.add_parser("rail", help="the local power-rail pair, sized by its hand model")
    pair.add_argument("--kit", required=True)
    pair.add_argument("--vdd", type=float, default=1.8, help="main supply in V")
    pair.add_argument("--offset", type=float, default=0.150, help="drop of VDDL and rise of VSSL at code --trim, in V")
    pair.add_argument("--trim", type=int, default=3, help="trim code, 0 to 7")
    pair.add_argument("--parts", action="store_true",
                      help="also draw its ladder, reference resistor, Miller capacitors and laid-out cells")
    pair.add_argument("--attempt", help="write a supply-rejection attempt of the rail study in place of the design")
    pair.add_argument("--out", help="folder (default build/KIT)")
    return parser


def _segments(text):
    """A count such as 8, or lengths such as 44.305,22.135."""
    if text is None:
        raise ParamError("segments is missing: a count of equal segments or a comma-separated list of lengths")
    if "," not in text and text.strip().lstrip("+-").isdigit():
        return int(text)
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise ParamError(f"segments {text!r} is not a count or a comma-separated list of lengths in um") from None


def main(argv=None):
    args = _parser().parse_args(argv)
    if args.command == "check":
        options = [args.gds] + [f"--{key}={value}" for key in ("cell", "kit")
                                if (value := getattr(args, key)) is not None]
        return ring_check.main(options)
    try:
        extra = []
        if args.command == "rail":
            cell = rail(args.kit, vdd=args.vdd, offset=args.offset, trim=args.trim, attempt=args.attempt)
            if args.parts:
                extra = parts(cell.params["design"])
        elif args.kind == "pair":
            cell = pair(load_kit(args.kit), args.dev, args.w, args.l, style=args.style, dummies=args.dummies,
                        fingers=args.fingers, name=args.name)
        elif args.kind == "mirror":
            cell = mirror(load_kit(args.kit), args.dev, args.ratio, args.l, w=args.w, name=args.name)
        elif args.kind == "ladder":
            cell = ladder(load_kit(args.kit), args.dev, _segments(args.segments), args.l, w=args.w, body=args.body,
                          name=args.name)
        elif args.kind == "resistor":
            cell = resistor(load_kit(args.kit), args.dev, args.l, w=args.w, body=args.body, name=args.name)
        elif args.kind == "mim":
            cell = mim(load_kit(args.kit), args.w, args.l, name=args.name)
        elif args.kind == "ring":
            cell = ring(load_kit(args.kit), args.around, args.tie, cell=args.cell, name=args.name)
        elif args.kind == "decap":
            cell = decap(load_kit(args.kit), args.dev, args.fingers, args.w, args.l, name=args.name)
        else:
            cell = array(load_kit(args.kit), args.dev, args.fingers, args.w, args.l, name=args.name)
        files = [path for each in (cell, *extra) for path in each.write(args.out or f"build/{args.kit}")]
    except (KitError, ParamError, WriteError) as error:
        print(f"pherail: {error}", file=sys.stderr)
        return 2
    for path in files:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
