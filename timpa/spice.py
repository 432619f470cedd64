import math
import os
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
VDD = 3.3

# resistor and capacitor corners, paired with each process corner as in the primitives' limits
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# an error line, a failed measure and a print of a vector that does not exist
TROUBLE = re.compile(r"^\s*error\b|\bfailed!|warning from checkvalid", re.IGNORECASE)


class SpiceError(Exception):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2/libs.tech/ngspice"
    if not (folder / "models/cornerMOShv.lib").is_file():
        raise SpiceError(f"no SG13G2 ngspice models under {folder}")
    return folder


def header(corner, temp, mismatch=False, seed=1):
    """The kit's model libraries at a process corner and temperature, with the mismatch sections if asked."""
    if corner not in CORNERS:
        raise SpiceError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    models = kit() / "models"
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not -55 <= temp <= 175:
        raise SpiceError(f"temperature {temp!r} is not a number of degrees from -55 to 175")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SpiceError(f"seed {seed!r} is not a whole number from 1")
    suffix = "_mismatch" if mismatch else ""
    passive = PASSIVES[corner]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{corner}{suffix}",
        f".lib {models}/cornerRES.lib res_{passive}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{passive}{suffix}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={VDD}",
    ])


def command_deck(bench, header, netlist):
    """A bench deck with signoff's header and netlist included just before its .control line.

    The header's .param lines then come after the bench's defaults, so that they win.
    """
    text = Path(bench).read_text()
    if text.count(".control") != 1:
        raise SpiceError(f"{bench}: expected one .control line")
    return text.replace(".control", f".include {header}\n.include {netlist}\n.control", 1)


def command_paths(environment, program):
    """signoff's header, netlist and run folder for a command bench; exits naming any that is not set."""
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        sys.exit(f"{program}: {', '.join(missing)} not set")
    netlist, header, folder = (Path(environment[name]) for name in names)
    return header, netlist, folder


def spiceinit():
    osdi = kit() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def parse(text, names):
    """The figures printed as "name = value". Each of names must be there, once, as a finite number."""
    if isinstance(names, str):
        raise SpiceError("names must be a list of figure names, not one string")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise SpiceError(f"{name} is printed twice")
        if not NUMBER.match(word):
            raise SpiceError(f"{name} is not a number: {word}")
        value = float(word)
        if not math.isfinite(value):
            raise SpiceError(f"{name} is {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return found


def run(deck, folder, names):
    """Runs a deck in batch mode, one thread, in its own folder, and returns the named figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"ngspice did not start ({error})") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"ngspice failed in {folder} with status {done.returncode}")
    for line in (done.stdout + done.stderr).splitlines():
        if TROUBLE.search(line):
            raise SpiceError(f"ngspice reported trouble in {folder}: {line.strip()}")
    return parse(done.stdout, names)
