# ----------------------------------------------------------------------------
# cli.py   temsa command line
# ----------------------------------------------------------------------------
import sys

COMMANDS = {
    "table1": "temsa.table1",
    "first-order": "temsa.first_order",
    "size": "temsa.refine",
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: temsa {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[argv[0]], fromlist=["main"])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
