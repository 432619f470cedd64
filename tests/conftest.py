import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from timpa import spice

ROOT = Path(__file__).resolve().parent.parent


def load_instances():
    spec = importlib.util.spec_from_file_location("instances", ROOT / "designs/primitives/instances.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def written(tmp_path_factory):
    """Every primitive test instance, written from source into a fresh folder."""
    folder = tmp_path_factory.mktemp("primitives")
    cells = load_instances().instances()
    for cell in cells:
        cell.write(folder)
    return folder, cells


def wider_than_slit_free(metal):
    """Metal wider than 30 um, found in the steps of the deck's Slt.c (acute limit is mode 3)."""
    return metal.sized(-3_000, 3).sized(-12_000, 3)


def run_with(folder, bench, stand_ins):
    """A primitive bench deck run on stand-in cells of known figures. Returns ngspice's result and what it printed."""
    text = (ROOT / f"benches/primitives/{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{stand_ins}\n{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M))
    return done, {name: float(number) for name, number in printed.items() if re.match(r"^[-+0-9.eE]+$", number)}


def schematic_sim(folder, names, bench, scratch):
    """signoff sim of a primitive bench at tt on the schematic netlists of the named cells in folder."""
    configuration = scratch / f"{bench}.toml"
    configuration.write_text(
        f'include = "signoff/primitives.limits.toml"\nname = "{bench}_schematic"\n\n[library]\ncells = {sorted(names)!r}\n'
        f'layout = ""\nschematic = "{folder}/{{cell}}.spice"\nparasitics = "rc"\n\n'
        f'[[bench]]\nname = "{bench}"\ndeck = "benches/primitives/{bench}.sp"\n'.replace("'", '"'))
    return subprocess.run(["signoff", "sim", str(configuration), bench, "--schematic", "--corner", "tt", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)


def patched_linamp(folder, patch):
    """The linamp netlist written from a copy of designs/ and timpa/ with a deliberate-test-bug patch applied."""
    copy = folder / "copy"
    for name in ("designs", "timpa"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    if patched.returncode != 0:
        pytest.fail(f"{patch.name} no longer applies to designs/linamp/netlist.py:\n{patched.stdout}{patched.stderr}")

    # the copy's own timpa before the editable install, so the netlister runs wholly from the copy
    environment = os.environ | {"PYTHONPATH": str(copy)}
    built = subprocess.run([sys.executable, "designs/linamp/netlist.py", str(copy / "build")], cwd=copy,
                           env=environment, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return copy / "build/linamp.spice"


class Runs:
    """A stand-in for spice.run that answers each deck in turn and writes the log each would leave."""

    def __init__(self, *answers):
        self.answers = list(answers)
        self.decks = []

    def __call__(self, deck, folder, names):
        self.decks.append(deck)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        answer = self.answers.pop(0)
        log = answer.pop("log", "Note: Dynamic gmin stepping completed\n") if isinstance(answer, dict) else ""
        (folder / "run.log").write_text(log)
        if isinstance(answer, Exception):
            raise answer
        missing = [name for name in names if name not in answer]
        if missing:
            raise spice.SpiceError(f"ngspice printed no {', '.join(missing)}")
        return answer
