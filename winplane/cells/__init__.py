"""One generator per signed-off cell."""

from winplane import primitives

CELLS = {
    "wp_pair_n": primitives.pair_n,
    "wp_wilson_n": primitives.wilson_n,
}


def build(name, out_dir="build/gds"):
    if name not in CELLS:
        raise SystemExit(f"no generator for cell {name!r}; known: {', '.join(sorted(CELLS))}")
    return primitives.assemble(CELLS[name](), out_dir)
