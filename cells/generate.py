#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# generate.py   cell netlists and benches from the sizing record
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from temsa.kits import KitError        # noqa: E402
from temsa.netlist import write_benches, write_cells  # noqa: E402
from temsa.record import RecordError   # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="write cell netlists from a sizing record")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", help="cell folder, default cells/KIT")
    parser.add_argument("--bench-out", help="bench folder, default benches/KIT")
    args = parser.parse_args(argv)
    try:
        written = write_cells(args.kit, args.out) + write_benches(args.kit, args.bench_out)
        for path in written:
            print(f"wrote {path}")
    except (KitError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
