import argparse
import time

from winplane.cells import ARRAYS, CELLS, build

parser = argparse.ArgumentParser(prog="python -m winplane.cells")
parser.add_argument("names", nargs="*", help="cells to build (default: all)")
parser.add_argument("--out", default="build/gds")
arguments = parser.parse_args()

for name in arguments.names or sorted([*CELLS, *ARRAYS]):
    start = time.monotonic()
    path = build(name, arguments.out)
    print(f"{name}: {path} in {time.monotonic() - start:.1f} s")
