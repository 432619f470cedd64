"""Runs the linamp start-up transient and the operating point that its end is held against."""
import os
import sys
from pathlib import Path

from timpa import spice, working

HERE = Path(__file__).parent
TRANSIENT = HERE / "startup.sp"
OPERATING_POINT = HERE / "startup_op.sp"
STARTS = (1, 2, 3, 4, 5, 6)
# starts 5 and 6 force the high state long after the release, so their peak is the forcing's own
THROUGH_HOLD = (1, 2, 3, 4)
CODES = range(32)


class StartupError(Exception):
    pass


def parameter(environment, name, allowed):
    word = environment.get(f"SIGNOFF_{name.upper()}")
    if word is None:
        raise StartupError(f"SIGNOFF_{name.upper()} is not set")
    try:
        value = float(word)
    except ValueError:
        raise StartupError(f"SIGNOFF_{name.upper()} is {word!r}, not a number") from None
    if not value.is_integer() or int(value) not in allowed:
        raise StartupError(f"SIGNOFF_{name.upper()} is {word}, not one of {min(allowed)} to {max(allowed)}")
    return int(value)


def temperature(environment):
    word = environment.get("SIGNOFF_TEMP")
    if word is None:
        raise StartupError("SIGNOFF_TEMP is not set")
    try:
        return float(word)
    except ValueError:
        raise StartupError(f"SIGNOFF_TEMP is {word!r}, not a number") from None


def figures(environment, run=spice.run):
    """The run's figures by name, the operating point's first."""
    header, netlist, folder = spice.command_paths(environment, "startup.py")
    code = parameter(environment, "code", CODES)
    start = parameter(environment, "start", STARTS)
    temp = temperature(environment)
    folder.mkdir(parents=True, exist_ok=True)
    settings = folder / "startup_parameters.spice"
    settings.write_text(f".include {header}\n.param code={code} start={start} tcorner={temp:g}\n")

    point = None
    tried = []
    for first in dict.fromkeys([temp - 1, temp + 1, 26 if temp == 27 else 27]):
        sweep = folder / f"op_from_{first:g}"
        sweep.mkdir(parents=True, exist_ok=True)
        start_file = sweep / "first.spice"
        start_file.write_text(f".include {settings}\n.param tfirst={first:g}\n")
        try:
            found = run(spice.command_deck(OPERATING_POINT, start_file, netlist), sweep, ["op_ma", "out_v", "inp_v"])
        except spice.SpiceError as error:
            tried.append(f"from {first:g} C: {error}")
            continue
        if working.fell_back((sweep / "run.log").read_text()):
            tried.append(f"from {first:g} C: ngspice's transient fallback, which is no DC solution")
            continue
        point = found
        break
    if point is None:
        raise StartupError(f"no operating point ({'; '.join(tried)})")
    working.check(point["op_ma"], point["out_v"], point["inp_v"], code)

    names = ["end_ma", "peak_ma", "release_us"]
    transient = run(spice.command_deck(TRANSIENT, settings, netlist), folder / "startup", names)
    found = {
        "op_ma": point["op_ma"],
        "end_ma": transient["end_ma"],
        "end_err_pct": 100 * (transient["end_ma"] - point["op_ma"]) / point["op_ma"],
        "release_us": transient["release_us"],
    }
    if start in THROUGH_HOLD:
        found["peak_ma"] = transient["peak_ma"]
    return found


def main(environment=os.environ):
    try:
        found = figures(environment)
    except (OSError, spice.SpiceError, StartupError, working.StateError) as error:
        sys.exit(f"startup.py: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
