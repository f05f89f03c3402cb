"""Command line of tensyn: `tensyn views`, `tensyn layout`."""
import argparse
import sys


def main(argv=None):
    ap = argparse.ArgumentParser(prog="tensyn", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    v = sub.add_parser("views", help="schematic, symbol, netlist and bench parameters of a design into build/")
    v.add_argument("design_dir", nargs="?", default="designs/ota5t")
    v.add_argument("--out", default="build/views")
    lay = sub.add_parser("layout", help="Magic devices and klayout.db assembly into build/gds/")
    lay.add_argument("design", nargs="?", default="designs/ota5t/design.toml")
    lay.add_argument("--out", default="build/gds/ota5t.gds")
    args = ap.parse_args(argv)
    if args.cmd == "views":
        from tensyn import views
        return views.main(args.design_dir, args.out)
    if args.cmd == "layout":
        from tensyn.layout import top
        return top.main(args.design, args.out)
    return 2


if __name__ == "__main__":
    sys.exit(main())
