import argparse
import importlib
import sys

COMMANDS = {
    "size": ("padtripsizer.size", "size a design from its target file"),
    "netlist": ("padtripsizer.netlist", "write the schematic, symbol and netlist"),
    "layout": ("padtripsizer.layout.block", "draw the block layout"),
    "rings": ("padtripsizer.layout.rings", "check the guard rings of a GDS"),
    "check": ("padtripsizer.check", "size targets and compare their predicted levels with DC sweeps"),
    "fit": ("padtripsizer.fit", "fit the device figures"),
    "cases": ("padtripsizer.cases", "write the targets of the accuracy study"),
    "views": ("padtripsizer.views", "draw the views"),
    "datasheet": ("padtripsizer.datasheet", "write the datasheet"),
    "stretch": ("padtripsizer.stretch", "check that every stretch row of a block was measured at each point"),
}


def parser():
    top = argparse.ArgumentParser(prog="padtripsizer",
                                  description="Sizing, views and layout of porbod on SKY130.")
    commands = top.add_subparsers(dest="command", metavar="COMMAND", required=True)
    for name, (_, summary) in COMMANDS.items():
        # the command's own module parses its options, including --help
        command = commands.add_parser(name, help=summary, add_help=False, prefix_chars="\0")
        command.add_argument("arguments", nargs="*")
    return top


def main(argv=None):
    args = parser().parse_args(sys.argv[1:] if argv is None else argv)
    module_name = COMMANDS[args.command][0]
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as missing:
        if missing.name is None or not (module_name + ".").startswith(missing.name + "."):
            raise
        print(f"padtripsizer {args.command}: not built yet", file=sys.stderr)
        return 2
    status = module.main(args.arguments)
    return 0 if status is None else int(status)


if __name__ == "__main__":
    sys.exit(main())
