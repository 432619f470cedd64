import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from timpa import spice

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
COMMAND = "python3 benches/devices/characterise.py"
WORKERS = 6
SIDES = ("n", "p")

# devices under test
WIDTH_UM = 1000
FINGERS = 100
LENGTHS_UM = {"minimum": {"n": 0.45, "p": 0.4}, "power": {"n": 0.6, "p": 0.5}}

# conditions
DRIVE_VDS = 0.25
BIAS_A = 2e-3
BIAS_VDS = 1.65
# the operating point found for the bias must carry the bias current to this fraction
BIAS_TOLERANCE = 1e-3
PAIRS = 40
PAIR_A = 10e-6
PAIR_WIDTH_UM = 20
PAIR_LENGTH_UM = 1
PAIR_FINGERS = 2
SEED = 1

# planning table, at the conditions it names
PLAN = {
    "drive": {("tt", 27): {"n": "168", "p": "50"}, ("ss", 125): {"n": "116", "p": "33"}},
    "vgs": {("tt", 27): {"n": "0.70", "p": "0.80"}},
    "gm": {("tt", 27): {"n": "27", "p": "16"}},
    "cgg": {("tt", 27): {"n": "0.9", "p": "1.1"}},
    "sigma": {("tt", 27): {"n": "1.6", "p": "1.6"}},
}


class BenchError(Exception):
    pass


def drive_figures(printed):
    """Drain current per um of width, in uA."""
    figures = {}
    for side in SIDES:
        current = printed[f"id_{side}"]
        if current <= 0:
            raise BenchError(f"{side.upper()}MOS drain current is {current} A, not positive")
        figures[side] = 1e6 * current / WIDTH_UM
    return figures


def bias_figures(printed):
    """VGS in V, gm in mS and gate capacitance in pF of each side at the bias current."""
    figures = {}
    for side in SIDES:
        current = printed[f"id_{side}"]
        if abs(current / BIAS_A - 1) > BIAS_TOLERANCE:
            raise BenchError(f"{side.upper()}MOS carries {current} A at the VGS found, not {BIAS_A} A")
        for name in ("gm", "cgg"):
            if printed[f"{name}_{side}"] <= 0:
                raise BenchError(f"{side.upper()}MOS {name} is {printed[f'{name}_{side}']}, not positive")
        figures[side] = {"vgs": printed[f"vgs_{side}"], "gm": 1e3 * printed[f"gm_{side}"],
                         "cgg": 1e12 * printed[f"cgg_{side}"]}
    return figures


def pair_figures(printed):
    """Sample standard deviation (n - 1) of the pairs' offsets, in mV."""
    return {side: 1e3 * statistics.stdev(printed[f"offset_{side}{pair}"] for pair in range(1, PAIRS + 1))
            for side in SIDES}


def bias_parameters(lengths):
    return {"bias": BIAS_A, "vds": BIAS_VDS, "width": f"{WIDTH_UM}u", "fingers": FINGERS,
            "length_n": f"{lengths['n']}u", "length_p": f"{lengths['p']}u"}


# bench: deck, printed names, figures, parameters, mismatch
SETUPS = {
    "drive": ("drive", [f"id_{side}" for side in SIDES], drive_figures,
              {"vds": DRIVE_VDS, "width": f"{WIDTH_UM}u", "fingers": FINGERS,
               "length_n": f"{LENGTHS_UM['minimum']['n']}u", "length_p": f"{LENGTHS_UM['minimum']['p']}u"}, False),
    "bias_minimum": ("bias", [f"{name}_{side}" for name in ("vgs", "id", "gm", "cgg") for side in SIDES],
                     bias_figures, bias_parameters(LENGTHS_UM["minimum"]), False),
    "bias_power": ("bias", [f"{name}_{side}" for name in ("vgs", "id", "gm", "cgg") for side in SIDES],
                   bias_figures, bias_parameters(LENGTHS_UM["power"]), False),
    "pairs": ("pairs", [f"offset_{side}{pair}" for side in SIDES for pair in range(1, PAIRS + 1)], pair_figures,
              {"pairs": PAIRS, "current": PAIR_A, "pair_width": f"{PAIR_WIDTH_UM}u",
               "pair_length": f"{PAIR_LENGTH_UM}u", "pair_fingers": PAIR_FINGERS}, True),
}


def deck(bench, corner, temp):
    """The bench's deck with the kit's libraries and the bench's parameters placed under its title."""
    name, _, _, parameters, mismatch = SETUPS[bench]
    text = (BENCHES / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{title}\n{spice.header(corner, temp, mismatch=mismatch, seed=SEED)}\n.param {values}\n{body}"


def read(bench, text):
    """The bench's figures from what ngspice printed."""
    _, names, figures, _, _ = SETUPS[bench]
    return figures(spice.parse(text, names))


def measure(bench, corner, temp, build):
    _, names, figures, _, _ = SETUPS[bench]
    folder = Path(build) / f"{corner}_{temp}" / bench
    return figures(spice.run(deck(bench, corner, temp), folder, names))


def characterise(build, points, workers=WORKERS):
    """Every bench at every (corner, temp) point, run in parallel, keyed by point and bench."""
    jobs = [(point, bench) for point in points for bench in SETUPS]
    with ThreadPoolExecutor(max_workers=min(workers, WORKERS)) as pool:
        futures = {job: pool.submit(measure, job[1], *job[0], build) for job in jobs}
    results, failures = {}, []
    for (point, bench), future in futures.items():
        try:
            results.setdefault(point, {})[bench] = future.result()
        except (spice.SpiceError, BenchError) as error:
            failures.append(f"{bench} at {point[0]} {point[1]} C: {error}")
    if failures:
        raise BenchError("\n".join(failures))
    return results


def difference(measured, plan):
    """The measured figure's difference from the plan, in percent of the plan."""
    return 100 * (measured - plan) / plan


def planned(figure, point, side, measured):
    plan = PLAN[figure].get(point)
    if plan is None:
        return ""
    return f"{plan[side]} ({int(round(difference(measured, float(plan[side])))):+d} %)"


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return "\n".join(lines)


def section(title, text):
    return f"{title}\n{'-' * len(title)}\n\n{text}"


def figure_table(results, figure, title, unit, digits):
    minimum, power = LENGTHS_UM["minimum"], LENGTHS_UM["power"]
    header = ["Corner", "Temperature (C)",
              f"NMOS, L {minimum['n']} um", f"PMOS, L {minimum['p']} um",
              f"NMOS, L {power['n']} um", f"PMOS, L {power['p']} um", "NMOS plan", "PMOS plan"]
    rows = []
    for point, found in results.items():
        short, long = found["bias_minimum"], found["bias_power"]
        cells = [f"{bench[side][figure]:.{digits}f}" for bench in (short, long) for side in SIDES]
        rows.append([*point, *cells] + [planned(figure, point, side, short[side][figure]) for side in SIDES])
    return table(f"{title} ({unit})", header, rows)


def document(results):
    minimum, power = LENGTHS_UM["minimum"], LENGTHS_UM["power"]
    drive_rows = [[*point, f"{found['drive']['n']:.1f}", f"{found['drive']['p']:.1f}",
                   planned("drive", point, "n", found["drive"]["n"]), planned("drive", point, "p", found["drive"]["p"])]
                  for point, found in results.items()]
    pair_rows = [[*point, f"{found['pairs']['n']:.2f}", f"{found['pairs']['p']:.2f}",
                  planned("sigma", point, "n", found["pairs"]["n"]), planned("sigma", point, "p", found["pairs"]["p"])]
                 for point, found in results.items()]
    pair_header = ["Corner", "Temperature (C)", "NMOS", "PMOS", "NMOS plan", "PMOS plan"]
    parts = [
        f".. generated by {COMMAND}; edit the generator, not this file\n\nHV device figures\n=================",
        "The thick-oxide devices (``sg13_hv_nmos`` and ``sg13_hv_pmos``) are characterised on the kit's ngspice "
        "models at the process corners tt, ss and ff, each at -40, 27 and 125 C. Apart from the mismatch pairs, "
        "every device is a single instance "
        f"of {WIDTH_UM / 1000:g} mm total width in {FINGERS} fingers of {WIDTH_UM / FINGERS:g} um. The NMOS source "
        f"and bulk are at 0 V and the PMOS source and bulk at {spice.VDD} V, and PMOS figures are magnitudes. "
        "Where the planning table gives a figure, it is shown beside the measured one, followed by the measured "
        "figure's difference from it in percent.",
        section("Drain current",
                f"The drain current per um of width is taken with VGS at {spice.VDD} V, {DRIVE_VDS} V across the "
                f"channel and minimum length (NMOS {minimum['n']} um, PMOS {minimum['p']} um).\n\n"
                + table("Drain current per um (uA)", ["Corner", "Temperature (C)", "NMOS", "PMOS", "NMOS plan",
                                                      "PMOS plan"], drive_rows)),
        section(f"Bias at {BIAS_A * 1e3:g} mA",
                f"Each device has {BIAS_VDS} V across its channel, and its gate voltage is set for a drain current of "
                f"{BIAS_A * 1e3:g} mA, found from a DC sweep in 1 mV steps and confirmed to "
                f"{BIAS_TOLERANCE * 100:g} % by an operating point. The figures are given at minimum length and at "
                f"the lengths of the power devices (NMOS {power['n']} um, PMOS {power['p']} um). gm and the gate "
                "capacitance come from an AC analysis at 1 MHz with 1 V on the gate and the drain, source and bulk "
                "held. gm is the real part of the drain current. The gate capacitance is the imaginary part of the "
                "gate current over the angular frequency, and it includes the overlap capacitances. The plan's "
                "figures are compared with the minimum-length columns. They match the models' intrinsic gate "
                "capacitance alone, without the overlaps (about 0.5 pF of the NMOS figure at tt and 27 C), which "
                "a driver also has to charge.\n\n"
                + figure_table(results, "vgs", f"Gate-source voltage at {BIAS_A * 1e3:g} mA", "V", 3) + "\n\n"
                + figure_table(results, "gm", f"Transconductance at {BIAS_A * 1e3:g} mA", "mS", 1) + "\n\n"
                + figure_table(results, "cgg", f"Gate capacitance at {BIAS_A * 1e3:g} mA", "pF", 2)),
        section("Pair mismatch",
                f"{PAIRS} pairs of each type, each device {PAIR_WIDTH_UM} um by {PAIR_LENGTH_UM} um in "
                f"{PAIR_FINGERS} fingers, are simulated in one run with the kit's mismatch sections "
                f"(``mos_<corner>_mismatch``, seed {SEED}), which give every device its own random threshold, "
                f"mobility and size deviations. Every device is diode-connected at {PAIR_A * 1e6:g} uA, and the offset of a pair is the "
                "difference of its two gate-source voltages. The table gives the sample standard deviation "
                f"(n - 1) of the {PAIRS} offsets. The seed is the same at every corner and temperature, so the "
                "rows differ only through the devices' response to the same draws. The kit draws a threshold "
                "deviation of 7.0 mV um (NMOS) and 4.5 mV um (PMOS) over the root of each device's area, so a "
                "pair's offset has sqrt(2) times that, 2.2 and 1.4 mV at this size. The plan's 1.6 mV for both types "
                "matches neither. It equals 7.3 mV um over the root of 20 um2, the spread of one device at that "
                "A_VT.\n\n"
                + table("Standard deviation of the pair offset (mV)", pair_header, pair_rows)),
    ]
    return "\n\n".join(parts) + "\n"


def main(build=ROOT / "build/devices", output=ROOT / "doc/devices.rst"):
    points = [(corner, temp) for corner in spice.CORNERS for temp in spice.TEMPERATURES]
    try:
        results = characterise(build, points)
    except (spice.SpiceError, BenchError) as error:
        print(error, file=sys.stderr)
        return 1
    Path(output).write_text(document(results))
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
