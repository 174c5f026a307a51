import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["magic", "netgen", "xschem", "ngspice", "klayout", "signoff"]


def tool_folder(folder, leave_out=()):
    """A folder of links to the tools that the Makefile looks for, less some."""
    folder.mkdir()
    for name in ["python3", "sha256sum", "cut", *TOOLS]:
        if name in leave_out:
            continue
        found = sys.executable if name == "python3" else shutil.which(name)
        assert found, f"{name} is not on this machine's PATH"
        (folder / name).symlink_to(found)
    return folder


def run_make(work, *goals, path, pdk_root=None, dry=True):
    """Make from the project's Makefile in a scratch folder, so that no build of the project is touched."""
    make = shutil.which("make")
    assert make, "make is not on PATH"
    if not (work / "pyproject.toml").exists():
        shutil.copy(ROOT / "pyproject.toml", work / "pyproject.toml")

    # An outer make passes its command line down, such as BASE_PYTHON=...
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "BASE_PYTHON")}
    environment.update(PATH=str(path), HOME=str(work / "home"))
    environment["PDK_ROOT"] = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    command = [make, "-f", str(ROOT / "Makefile"), *(["-n"] if dry else []), *goals]
    return subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True, timeout=60)


def test_every_tool_found(tmp_path):
    done = run_make(tmp_path, "layouts", path=tool_folder(tmp_path / "bin"))
    assert done.returncode == 0, done.stderr
    assert "-m winplane.cells wp_pair_n" in done.stdout


@pytest.mark.parametrize("tool", ["python3", *TOOLS])
def test_missing_tool_one_line(tmp_path, tool):
    done = run_make(tmp_path, "layouts", path=tool_folder(tmp_path / "bin", leave_out=[tool]))
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert f"{tool} is not on PATH" in lines[0]
    assert "Traceback" not in done.stdout + done.stderr


def test_missing_tool_stops_test_too(tmp_path):
    done = run_make(tmp_path, "test", path=tool_folder(tmp_path / "bin", leave_out=["ngspice"]))
    assert done.returncode != 0
    assert "ngspice is not on PATH" in done.stderr


@pytest.mark.parametrize("kit", ["nokit", ""])
def test_wrong_kit_root(tmp_path, kit):
    root = ""
    if kit:
        (tmp_path / kit).mkdir()
        root = str(tmp_path / kit)
    done = run_make(tmp_path, "layouts", path=tool_folder(tmp_path / "bin"), pdk_root=root)
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert "PDK_ROOT" in lines[0] and f'"{root}"' in lines[0]


def test_clean_needs_no_tools(tmp_path):
    done = run_make(tmp_path, "clean", path=tool_folder(tmp_path / "bin", leave_out=TOOLS))
    assert done.returncode == 0, done.stderr


def stamp(done):
    touched = [line.split()[-1] for line in done.stdout.splitlines() if line.startswith("touch ")]
    assert len(touched) == 1, done.stdout
    return Path(touched[0]).name


def test_environment_follows_pyproject(tmp_path):
    path = tool_folder(tmp_path / "bin")
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    same = stamp(run_make(first, "environment", path=path))
    assert stamp(run_make(second, "environment", path=path)) == same

    # a raised pin must make a new environment
    pyproject = second / "pyproject.toml"
    text = pyproject.read_text()
    assert '"klayout==0.30.12"' in text
    pyproject.write_text(text.replace('"klayout==0.30.12"', '"klayout==0.30.13"'))
    changed = run_make(second, "environment", path=path)
    assert changed.returncode == 0, changed.stderr
    assert stamp(changed) != same
    assert f"rm -rf {second}/build/venv" in changed.stdout


def test_python_without_venv_stops(tmp_path):
    path = tool_folder(tmp_path / "bin", leave_out=["python3"])
    old = path / "python3"
    old.write_text("#!/bin/sh\nexit 1\n")
    old.chmod(0o755)
    done = run_make(tmp_path, "environment", path=path, dry=False)
    assert done.returncode != 0
    assert "must be Python 3.11 or newer" in done.stderr
    assert not (tmp_path / "build/venv").exists()


def test_every_package_pinned():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    pins = [*project["dependencies"], *project["optional-dependencies"]["test"]]
    assert all(re.fullmatch(r"[A-Za-z0-9_.-]+==[0-9][0-9A-Za-z.]*", pin) for pin in pins), pins

    # what build/venv holds is exactly what is pinned
    python = ROOT / "build" / "venv" / "bin" / "python"
    assert python.is_file(), "build/venv is made by make test"
    frozen = subprocess.run([str(python), "-m", "pip", "freeze", "--disable-pip-version-check"],
                            capture_output=True, text=True, timeout=120, check=True).stdout.split()
    assert sorted(line.lower() for line in frozen) == sorted(pin.lower() for pin in pins)
