# Winplane

Winplane is a Python library of sky130 layout primitives for readout cells that sit under a pixel: matched pairs, current mirrors, switches with charge-cancelling dummies, guard rings and small tiled arrays. Its first user is the pixel-level ADC of the MCBS scheme from *Techniques for Pixel Level Analog to Digital Conversion* (section 3.2).

Magic draws every transistor with the kit's own device generators (`magic::gencell`, `guard 0`). klayout.db then places the devices in rows with shared diffusion, adds end dummies on the net of the ring around them, wires them on li1, met1 and met2, closes a tap ring around each matched group, and writes one cell per GDS file. Every cell has an xschem schematic, and the sign-off command holds the drawn cell to it.

## Set-up

On a machine with Magic, Netgen, xschem, ngspice, KLayout, the sky130A kit under `$PDK_ROOT`, the `signoff` command and Python 3.11 or newer with its `venv` module:

```
make        # every layout and netlist from source, then signoff run on each configuration
make test   # the tests
```

Both commands first make the project's Python environment in `build/venv` from the dependencies in `pyproject.toml` and run every Python step in it, so the machine's own Python needs none of the packages. The environment is made again whenever `pyproject.toml` changes. The `winplane` package itself is not installed into it, because the Makefile puts the project's root on `PYTHONPATH`. A tool that is missing stops `make` at once with one line that names it, and so does a `PDK_ROOT` without the sky130A kit. Where `HOME` is empty or cannot be written, the Makefile points it at `build/home`, because xschem and pip both keep files there.

`.ci/run` runs the same two commands on a fresh clone, after checking the tools and installing `make`, `patch` and Debian's `python3-venv` where they are missing, and then prints `signoff/pending`.

| tool | used for |
|---|---|
| Magic 8.3 | drawing each device, and Magic's DRC and extraction inside `signoff` |
| KLayout 0.30 (`klayout` Python module) | placement, wiring, rings and GDS |
| xschem 3.4 | schematics, symbols and testbenches |
| ngspice 45 | simulation, with the kit's `combined/sky130.lib.spice` |
| Netgen | LVS inside `signoff` |
| `signoff` | the sign-off: DRC, LVS, extraction, the specification rows and the planted faults |
| klayout 0.30.12, scipy 1.17.1, numpy 2.4.6, pytest 9.2.0 | Python packages from PyPI, installed into `build/venv` |

`pyproject.toml` pins every package that goes into `build/venv` to one exact version, pytest's own requirements included, so that two machines build with the same ones. To raise a version, change its pin in `pyproject.toml` and commit it with whatever the new version changes. The next `make` or `make test` sees the changed file and makes the environment again.

The comparator's sizing takes its roots and integrals from scipy, and the conversion bench its fit (`scipy.stats.linregress`) and its interpolation of photocurrent against V5. The requirements also name spicelib, which no code imports, so the environment does not install it. The sizing and the conversion bench run their ngspice decks themselves and read the figures that the decks print (`meas` and `print`), not a raw file, so spicelib is not taken in for that.

`signoff` is the project's sign-off. A configuration is signed off only when the last line of `signoff run` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

## Layout

| folder | contents |
|---|---|
| `winplane/` | the Magic driver (`magic`), layers and rules (`layers`), rows (`place`), wiring (`route`), tap rings (`ring`), the Release 1 generators (`primitives`), one entry per signed-off cell (`cells`), the layout check (`check`, `connectivity`), layout pictures (`picture`), the primitives' characterisation (`datasheet`, `pelgrom`, `sweep`) the MCBS comparator's sizing (`sizing`, a package of one module per concern) and the MCBS conversion bench (`conversion`) |
| `xschem/` | cell schematics and symbols, and testbenches (`NAME_tb.sch`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, with inputs we write in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` and planted fault patches in `tests/faults/` |
| `doc/` | datasheets (primitives, comparator, tile), the design review, the CI budget, the crossing configurations (`doc/crossings/`) and the primitives' characterisation runs and figures (`doc/datasheet/`) |
| `build/` | everything built (never committed) |

A cell is built with `python -m winplane.cells NAME`, which writes `build/gds/NAME.gds` and its match groups in `build/gds/NAME.json`, and `make` also writes a picture of each cell to `build/pictures/NAME.png`. Device GDS files are cached in `build/devices/` under a hash of their parameters, so one Magic run draws only what is new.

`make check-layout` runs our own layout check (`python -m winplane.check build/gds/NAME.gds`) over every cell. It fails a matched group whose rows do not end in dummies of the group's size level with the row, that no closed rectangular tap ring of the right implant encloses with contacts along every side, whose gates are not in the well that the ring taps, whose floating well has no p+ ring of its own, whose dummies are not on the ring's net, or whose members have a gate on the ring's net. A member's source or drain shorted to the ring's net is left to LVS, because some cells put a source there by design. The table in `doc/primitives.rst` gives each rule and its tolerance. `signoff` plants three faults in a copy of the project to show that the check catches them (`tests/faults/`).

`make datasheet` characterises the primitives for their datasheet outside CI (about eleven minutes on eight cores). It signs off the primitives for their areas, then runs `signoff sim` on the benches of `doc/datasheet/primitives.toml` at every corner and crossing, the three compliance sweeps at 5, 25, 40 and 100 nA, and over 40 and 300 mismatch samples at tt, and writes the figures to `doc/datasheet/figures.csv`. `python -m winplane.datasheet render` makes the tables of `doc/primitives_datasheet.rst` from that file, the kit's mismatch constants and the schematics, and a test fails when the committed tables differ from what it makes.

The MCBS comparator (`xschem/mcbs_comparator.sch`) is drawn in xschem and held on its schematic until it is laid out. `make sizing` runs `python -m winplane.sizing --sweep`, which calibrates the paper's gain and GBW equations on the kit models at every corner and crossing and writes its tables to `doc/mcbs_comparator_sizing.txt` (outside CI, a few minutes on eight cores). With `--search` the same command also moves each sizing lever alone and searches for the smallest footprint that keeps every rule. The target leaves it out, because the re-sized comparator draws more supply than the search's own 125 nA rule and misses its noise rule at the sizing's C_d of 2.5 pF, so the search has no valid start (see the comparator's datasheet). `doc/mcbs_comparator.rst` is the comparator's datasheet.

The MCBS core and tile (`xschem/mcbs_core.sch`, `xschem/mcbs_tile.sch`) are drawn around the comparator in xschem and held on their schematics in the same way: the select switches, pixel clamps, MIM hold capacitor, autozero switch and 2T latch, and in the tile the four photodiodes. Their static, offset, hold, retention and conversion testbenches run in `signoff run signoff/mcbs.toml`. The conversion bench is a command, `python -m winplane.conversion`, because it places its levels from its own runs: it runs `build/bench/conversion.spice` (`xschem/conversion_tb.sch`, sixteen tiles) four times on the cells that `signoff` gives it and prints the codes row's figure. Run outside `signoff`, with `--seeds N` and the `SIGNOFF_` variables pointing at the files of an earlier run's folder, it repeats the first pass of that corner over N noise seeds and prints the scatter of the codes. The requirements ask for the comparator's decision noise as `trnoise`; the bench uses Gaussian `trrandom` steps of the same density instead (one step every T_c, sigma = density / sqrt(2 T_c)), because `trnoise` in ngspice 45 does not repeat with its seed. A two-line deck with `trnoise(1m 1u 0 0)` and `.option seed=5`, run twice, read -1.53 mV and +0.17 mV at 7.5 us, while the same deck with `trrandom(2 1u 0 1m 0)` read -0.64 mV both times (a run of this landing; design review, finding E3). Each corner's seed is fixed in `winplane/conversion.py` (`SEEDS`), so two runs of one commit print the same codes; `tests/test_decision_noise.py` runs the bench's source twice and compares it once at tt with `trnoise` and with the `.noise` density it is sized from. `make hold-sizing` runs `python -m winplane.sizing --hold`, which sizes the hold node, clamps, photodiodes and latch on the kit models and writes its tables to `doc/mcbs_hold_sizing.txt` (under a minute on eight cores, outside CI). `doc/mcbs_tile.rst` is the tile's datasheet.
