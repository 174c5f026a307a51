"""Netlist one xschem schematic with the kit's xschemrc."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path


class NetlistError(RuntimeError):
    pass


def kit_rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's xschemrc can't be found")
    rcfile = Path(root, "sky130A/libs.tech/xschem/xschemrc")
    if not rcfile.is_file():
        raise NetlistError(f"no xschemrc at {rcfile}")
    return rcfile


def netlist(schematic, output, subckt=False):
    schematic, output = Path(schematic).resolve(), Path(output).resolve()
    if not schematic.is_file():
        raise NetlistError(f"{schematic}: no such schematic")
    xschem = shutil.which("xschem")
    if not xschem:
        raise NetlistError("xschem is not on PATH")
    rcfile = kit_rcfile()

    # Without ~/.xschem some runs exit 1 and write nothing, and CI starts with an empty HOME.
    Path.home().joinpath(".xschem").mkdir(parents=True, exist_ok=True)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)

    # Undo is kept in memory, because runs started within one second can collide on disk.
    # The schematic's own folder is searched for symbols, so a testbench finds the cells beside it.
    setup = ["set undo_type memory", f"append XSCHEM_LIBRARY_PATH {{:{schematic.parent}}}"]
    if subckt:
        setup.append("set top_is_subckt 1")
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "; ".join(setup),
               "-o", str(output.parent), "-N", output.name, str(schematic)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem took over 120 s on {schematic}") from None

    said = (done.stdout + done.stderr).strip()
    if done.returncode:
        raise NetlistError(f"xschem exited {done.returncode} on {schematic}: {said[-600:]}")
    if not output.is_file():
        raise NetlistError(f"xschem wrote no netlist for {schematic}: {said[-600:]}")
    text = output.read_text()
    if missing := re.findall(r"(?m)^\*\s*(\S+)\s+-\s+(\S+)\s+IS MISSING", text):
        raise NetlistError(f"{schematic}: symbols not found: " + ", ".join(f"{name} ({symbol})" for name, symbol in missing))
    if subckt and not re.search(rf"(?mi)^\.subckt\s+{re.escape(schematic.stem)}(\s|$)", text):
        raise NetlistError(f"{output} has no .subckt {schematic.stem}")
    return output


def subckt_devices(text, cell):
    """Ports of one subcircuit in a netlist's text, and each device line in it as its words and its
    parameters (lower-case keys, values as written)."""
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"the netlist has no .subckt {cell}")
    devices = []
    for line in body[2].split("\n"):
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        parameters = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)}
        devices.append((words, parameters))
    return tuple(body[1].split()), devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m winplane.netlist", description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--subckt", action="store_true", help="write the top level as a .subckt")
    args = parser.parse_args(argv)
    try:
        netlist(args.schematic, args.output, args.subckt)
    except NetlistError as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
