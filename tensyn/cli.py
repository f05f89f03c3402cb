"""Command line of tensyn: `tensyn size`, `tensyn bound`, `tensyn verify`, `tensyn views`, `tensyn layout`,
`tensyn tables`."""
import argparse
import sys


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "verify":
        from tensyn import verify
        return verify.main(argv[1:])
    if argv and argv[0] == "area":
        from tensyn import area
        return area.main(argv[1:])
    if argv and argv[0] == "bias":
        from tensyn import bias
        return bias.main(argv[1:])
    if argv and argv[0] in ("size", "bound"):
        from tensyn import size
        return size.main_size(argv[1:]) if argv[0] == "size" else size.main_bound(argv[1:])
    ap = argparse.ArgumentParser(prog="tensyn", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("size", help="size the stage from a specification (tensyn size --help)")
    sub.add_parser("bound", help="the loaded Ad*UGB bound of a specification")
    sub.add_parser("verify", help="size and simulate a file of specifications (tensyn verify --help)")
    sub.add_parser("area", help="least area over (L, gm/ID) and the area-against-power curve (tensyn area --help)")
    sub.add_parser("bias", help="the reference's 15 points from the tables, flat and card (tensyn bias --help)")
    v = sub.add_parser("views", help="schematic, symbol, netlist and bench parameters of a design into build/")
    v.add_argument("design_dir", nargs="?", default="designs/ota5t")
    v.add_argument("--out", default="build/views")
    lay = sub.add_parser("layout", help="Magic devices and klayout.db assembly into build/gds/")
    lay.add_argument("design", nargs="?", default="designs/ota5t/design.toml")
    lay.add_argument("--out", default="build/gds/ota5t.gds")
    tab = sub.add_parser("tables", help="gm/ID table sets swept in ngspice into build/tables/")
    tab.add_argument("--corner", choices=("tt", "ss", "ff", "sf", "fs"))
    tab.add_argument("--temp", type=float, help="-40, 27 or 125 (C)")
    tab.add_argument("--all", action="store_true", help="all 15 sets (5 corners x 3 temperatures)")
    tab.add_argument("--force", action="store_true", help="rebuild even a set whose manifest is current")
    tab.add_argument("--root", default="build/tables")
    tab.add_argument("--jobs", type=int, default=1, help="sets built at once, one ngspice thread each")
    args = ap.parse_args(argv)
    if args.cmd == "tables":
        from tensyn import ngspice, sweep
        try:
            return sweep.main(args.corner, args.temp, args.all, args.force, args.root, args.jobs)
        except (sweep.SweepError, ngspice.NgspiceError) as err:
            print(f"tensyn tables: {err}", file=sys.stderr)
            return 2
    if args.cmd == "views":
        from tensyn import views
        return views.main(args.design_dir, args.out)
    if args.cmd == "layout":
        from tensyn.layout import top
        return top.main(args.design, args.out)
    return 2


if __name__ == "__main__":
    sys.exit(main())
