"""Magic driver: draws sky130_fd_pr devices with the kit's own generators."""

import hashlib
import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

GENERATORS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "diode_pw2nd_05v5": "sky130_fd_pr__diode_pw2nd_05v5",
}
MOS = {"nfet_01v8", "pfet_01v8"}
CACHE = Path("build/devices")


class MagicError(RuntimeError):
    pass


def _number(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value < minimum:
        raise ValueError(f"{name} = {value} is below {minimum} or not finite")
    return float(value)


@dataclass(frozen=True)
class Device:
    """One generator call. For a MOS device, w is the width of one finger."""

    kind: str
    w: float
    l: float
    nf: int = 1
    extra: tuple = field(default=())

    def __post_init__(self):
        if self.kind not in GENERATORS:
            raise ValueError(f"no generator for device kind {self.kind!r}")
        _number("w", self.w, 0.42)
        _number("l", self.l, 0.15)
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise ValueError(f"nf must be a whole number of at least 1, not {self.nf!r}")

    @property
    def total_width(self):
        """The schematic's W: Magic draws w per finger."""
        return self.w * self.nf

    def parameters(self):
        if self.kind in MOS:
            words = ["w", f"{self.w:g}", "l", f"{self.l:g}", "nf", str(self.nf),
                     "guard", "0", "topc", "1", "botc", "0"]
        else:
            words = ["w", f"{self.w:g}", "l", f"{self.l:g}"]
        for key, value in self.extra:
            words += [key, str(value)]
        return words

    @property
    def cell_name(self):
        text = " ".join([GENERATORS[self.kind], *self.parameters()])
        return f"wpdev_{self.kind}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"the kit's Magic start-up file is missing: {path}")
    return path


def script(devices):
    lines = [
        "proc wp_draw {name generator arguments} {",
        "    load wp_holder_$name -silent",
        "    box 0 0 0 0",
        "    magic::gencell sky130::$generator wp_inst {*}$arguments",
        "    set child [lindex [cellname list children wp_holder_$name] 0]",
        "    if {$child eq {}} { puts stderr \"WPFAIL $name\"; exit 1 }",
        "    cellname rename $child $name",
        "    load $name",
        "    gds write $name.gds",
        "}",
    ]
    for device in devices:
        lines.append(f"wp_draw {device.cell_name} {GENERATORS[device.kind]} {{{' '.join(device.parameters())}}}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def _complete(path, name):
    if not path.is_file() or path.stat().st_size == 0:
        return False
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError:
        return False
    cell = layout.cell(name)
    return cell is not None and not cell.bbox().empty()


def draw(devices, cache=CACHE):
    """Draws every device not yet in the cache in one Magic run, and returns {device: gds path}."""
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    wanted = list(dict.fromkeys(devices))
    missing = [d for d in wanted if not _complete(cache / f"{d.cell_name}.gds", d.cell_name)]
    if missing:
        if shutil.which("magic") is None:
            raise MagicError("magic is not on PATH")
        tcl = cache / f"draw_{missing[0].cell_name}.tcl"
        tcl.write_text(script(missing))
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), tcl.name],
            cwd=cache, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
        (cache / f"{tcl.stem}.out").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "WPFAIL" in run.stderr:
            raise MagicError(f"Magic failed (exit {run.returncode}); see {cache / (tcl.stem + '.out')}")
        for device in missing:
            if not _complete(cache / f"{device.cell_name}.gds", device.cell_name):
                raise MagicError(f"Magic did not produce {device.cell_name} for {device}")
    return {d: cache / f"{d.cell_name}.gds" for d in wanted}
