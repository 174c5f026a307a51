"""One generator per signed-off cell."""

from winplane import primitives

CELLS = {
    "wp_pair_n": primitives.pair_n,
    "wp_pair_p": primitives.pair_p,
    "wp_mirror_n": primitives.mirror_n,
    "wp_cascode_p": primitives.cascode_p,
    "wp_switch_n": primitives.switch_n,
    "wp_wilson_n": primitives.wilson_n,
}


ARRAYS = {
    "wp_array_2x2": primitives.pair_n,
}


def build(name, out_dir="build/gds"):
    if name in ARRAYS:
        return primitives.array_2x2(name, ARRAYS[name](), out_dir)
    if name not in CELLS:
        raise SystemExit(f"no generator for cell {name!r}; known: {', '.join(sorted([*CELLS, *ARRAYS]))}")
    return primitives.assemble(CELLS[name](), out_dir)
