# Winplane

Winplane is a Python library of sky130 layout primitives for readout cells that sit under a pixel: matched pairs, current mirrors, switches with charge-cancelling dummies, guard rings and small tiled arrays. Its first user is the pixel-level ADC of the MCBS scheme from *Techniques for Pixel Level Analog to Digital Conversion* (section 3.2).

Magic draws every transistor with the kit's own device generators (`magic::gencell`, `guard 0`). klayout.db then places the devices in rows with shared diffusion, adds end dummies on the net of the ring around them, wires them on li1, met1 and met2, closes a tap ring around each matched group, and writes one cell per GDS file. Every cell has an xschem schematic, and the sign-off command holds the drawn cell to it.

## Set-up

On a machine with Magic, Netgen, xschem, ngspice, KLayout, the sky130A kit under `$PDK_ROOT` and the `signoff` command:

```
make        # every layout and netlist from source, then signoff run on each configuration
make test   # the tests
```

`.ci/run` does the same from a fresh clone: it installs the Python packages, builds, runs `make test`, runs `signoff run` on each configuration and prints `signoff/pending`.

| tool | used for |
|---|---|
| Magic 8.3 | drawing each device, and Magic's DRC and extraction inside `signoff` |
| KLayout 0.30 (`klayout` Python module) | placement, wiring, rings and GDS |
| xschem 3.4 | schematics, symbols and testbenches |
| ngspice 45 | simulation, with the kit's `combined/sky130.lib.spice` |
| Netgen | LVS inside `signoff` |
| `signoff` | the sign-off: DRC, LVS, extraction, the specification rows and the planted faults |
| numpy, scipy, klayout, spicelib, pytest | Python packages, all served by PyPI |

`signoff` is the project's sign-off. A configuration is signed off only when the last line of `signoff run` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

## Layout

| folder | contents |
|---|---|
| `winplane/` | the Magic driver (`magic`), layers and rules (`layers`), rows (`place`), wiring (`route`), tap rings (`ring`), the Release 1 generators (`primitives`), one entry per signed-off cell (`cells`), the layout check (`check`, `connectivity`), layout pictures (`picture`) and the MCBS comparator's sizing (`sizing`) |
| `xschem/` | cell schematics and symbols, and testbenches (`NAME_tb.sch`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, with inputs we write in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` and planted fault patches in `tests/faults/` |
| `doc/` | datasheets, the design review, the CI budget and the crossing configurations (`doc/crossings/`) |
| `build/` | everything built (never committed) |

A cell is built with `python -m winplane.cells NAME`, which writes `build/gds/NAME.gds` and its match groups in `build/gds/NAME.json`, and `make` also writes a picture of each cell to `build/pictures/NAME.png`. Device GDS files are cached in `build/devices/` under a hash of their parameters, so one Magic run draws only what is new.

`make check-layout` runs our own layout check (`python -m winplane.check build/gds/NAME.gds`) over every cell. It fails a matched group whose rows do not end in dummies of the group's size, that no closed tap ring of the right implant encloses, or whose dummies are not on the ring's net. `signoff` plants three faults in a copy of the project to show that it does (`tests/faults/`).

The MCBS comparator (`xschem/mcbs_comparator.sch`) is drawn in xschem and held on its schematic until it is laid out. `make sizing` runs `python -m winplane.sizing --sweep`, which calibrates the paper's gain and GBW equations on the kit models at every corner and crossing and writes its tables to `doc/mcbs_comparator_sizing.txt` (about three minutes on eight cores, outside CI). `doc/mcbs_comparator.rst` is the comparator's datasheet.
