"""Running testbench decks side by side and reading what they print."""

import re
from concurrent.futures import ThreadPoolExecutor


def figure(printed, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", printed)
    assert found, f"no {name} in: {printed[-1500:]}"
    return float(found[1])


def run_all(tmp_path, ngspice, decks):
    """Each deck in a folder of its own, at the same time; what each printed, by name."""
    def run(item):
        name, text = item
        folder = tmp_path / name
        folder.mkdir()
        (folder / "bench.spice").write_text(text)
        return ngspice(folder, "bench.spice")

    with ThreadPoolExecutor(len(decks)) as pool:
        return dict(zip(decks, pool.map(run, decks.items())))
