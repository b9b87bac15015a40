# ----------------------------------------------------------------------------
# __main__.py   command line of the SG13G2 rule checks
# ----------------------------------------------------------------------------
import argparse
import sys

from temsa.ihprules import RuleError, layer_map_path, load_cell, read_layer_map

RULES = ("lu_b", "wide_spacing")


def _module(rule):
    if rule == "lu_b":
        from temsa.ihprules import lu_b as module
    else:
        from temsa.ihprules import wide_spacing as module
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m temsa.ihprules",
                                     description="the project's own SG13G2 layout rule checks")
    parser.add_argument("--rule", choices=RULES, action="append", required=True)
    parser.add_argument("--layers", help="KLayout layer properties file, default the kit's")
    parser.add_argument("--cell", help="cell to check, default the top cell")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    failed = False
    try:
        for rule in arguments.rule:
            module = _module(rule)
            layers = read_layer_map(layer_map_path(arguments.layers), module.LAYERS)
            for path in arguments.gds:
                layout, cell = load_cell(path, arguments.cell)
                violations = module.check(layout, cell, layers)
                for violation in violations:
                    print(f"{path}: {violation}")
                print(f"{path}: {rule} {'fails' if violations else 'passes'}, "
                      f"{len(violations)} violations")
                failed = failed or bool(violations)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
