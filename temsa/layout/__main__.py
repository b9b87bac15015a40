# ----------------------------------------------------------------------------
# __main__.py   command line of the layout generators
# ----------------------------------------------------------------------------
import argparse
import sys

from temsa.kits import KitError
from temsa.layout import build_kit
from temsa.record import RecordError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m temsa.layout", description="Write the GDS of every cell of a kit.")
    parser.add_argument("--kit", required=True, help="process kit, such as sky130")
    parser.add_argument("--out", help="folder for the GDS files, default build/gds/KIT")
    parser.add_argument("--record", help="sizing record in place of the kit's own")
    arguments = parser.parse_args(argv)
    try:
        written = build_kit(arguments.kit, arguments.out, arguments.record)
    except (KitError, RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
