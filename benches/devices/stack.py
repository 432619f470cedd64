import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from timpa import spice
from timpa.analysis.oppoint import StackPoint, write_stack

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 benches/devices/stack.py"
TEMPLATE = ROOT / "benches/devices/stack.sp"
BUILD = ROOT / "build/stack"
CSV = ROOT / "doc/output_stage.csv"
RST = ROOT / "doc/output_stage.rst"
WORKERS = 6

VOUTS = (0.5, 1.65, 2.8)
IOUTS_MA = (-100, 0, 100)
CROSSOVER_MA = 2.0

# the stack current must reach its target within this share
CURRENT_TOLERANCE = 1e-3

# loop limits at the row 3 end points, ss and 125 C
GM_MIN_S = 0.05
GO_MAX_S = 0.1
DROP_MAX_V = 0.1
END_CORNER, END_TEMP = "ss", 125
END_POINTS = {"p": (2.8, 100), "n": (0.5, -100)}

# sizing ladder, in fingers of main device and cascode alike
SIZE_STEP = 20
SIZE_STEPS = 160


@dataclass(frozen=True)
class Stack:
    main: str
    cascode: str
    finger_um: float
    length_um: float
    fingers: int


PLANNED = {
    "p": Stack("MP", "MPC", 10.0, 0.5, 800),
    "n": Stack("MN", "MNC", 5.0, 0.6, 800),
}
NAMES = ("full_ma", "i_ma", "vgs", "drop_v", "gm_s", "cgate_pf", "go_s", "cout_pf")


class Unreached(Exception):
    pass


def target_ma(side, iout_ma):
    carried = iout_ma if side == "p" else -iout_ma
    return CROSSOVER_MA + max(carried, 0.0)


def signed(value):
    return f"{value:+g}" if value else "0"


def label(side, corner, temp, vout, iout_ma, fingers=None):
    size = "" if fingers is None else f" of {fingers} fingers"
    return f"{side} stack{size} at {corner}, {temp} C, {vout} V, {signed(iout_ma)} mA"


def deck(side, corner, temp, vout, iout_ma, fingers=None):
    stack = PLANNED[side]
    fingers = stack.fingers if fingers is None else fingers
    title, body = TEMPLATE.read_text().split("\n", 1)
    point = (f".param side={1 if side == 'p' else 0} vout={vout} itarget={target_ma(side, iout_ma)}m "
             f"finger={stack.finger_um}u length={stack.length_um}u fingers={fingers}")
    return f"{title}\n{spice.header(corner, temp)}\n{point}\n{body}"


def reached(side, corner, temp, vout, iout_ma, figures, fingers=None):
    """Raises Unreached unless the stack carries its target current with the gate inside the rails."""
    target = target_ma(side, iout_ma)
    where = label(side, corner, temp, vout, iout_ma, fingers)
    if figures["full_ma"] < target * (1 - CURRENT_TOLERANCE):
        raise Unreached(f"{where}: {figures['full_ma']:.4g} mA with the gate at the far rail, "
                        f"short of {target:g} mA")
    if not 0 <= figures["vgs"] <= spice.VDD:
        raise Unreached(f"{where}: |VGS| {figures['vgs']:.4g} V is outside 0 to {spice.VDD} V")
    if abs(figures["i_ma"] - target) > target * CURRENT_TOLERANCE:
        raise Unreached(f"{where}: {figures['i_ma']:.6g} mA instead of {target:g} mA")


def measure(side, corner, temp, vout, iout_ma, folder, fingers=None):
    """One stack at one point as a StackPoint. A point the stack cannot reach raises Unreached."""
    stack = PLANNED[side]
    fingers = stack.fingers if fingers is None else fingers
    figures = spice.run(deck(side, corner, temp, vout, iout_ma, fingers), folder, NAMES)
    reached(side, corner, temp, vout, iout_ma, figures, fingers)
    return StackPoint(side=side, corner=corner, temp=temp, vout=vout, iout_ma=iout_ma,
                      w_um=fingers * stack.finger_um, l_um=stack.length_um, i_ma=figures["i_ma"],
                      vgs=figures["vgs"], gm_s=figures["gm_s"], go_s=figures["go_s"],
                      cgate_pf=figures["cgate_pf"], cout_pf=figures["cout_pf"], drop_v=figures["drop_v"])


def check(point):
    """Each loop limit at a point as (figure, passed)."""
    return {
        "gm": (point.gm_s, point.gm_s >= GM_MIN_S),
        "go": (point.go_s, point.go_s <= GO_MAX_S),
        "drop": (point.drop_v, point.drop_v <= DROP_MAX_V),
    }


def meets(point, limits=("gm", "go")):
    return point is not None and all(check(point)[name][1] for name in limits)


def smallest(candidates, limits=("gm", "go")):
    """The least finger count among (fingers, point) whose point meets the limits, or None.

    A point of None is a size that cannot carry the current at all.
    """
    passing = [fingers for fingers, point in candidates if meets(point, limits)]
    return min(passing) if passing else None


def folder_name(side, corner, temp, vout, iout_ma):
    return f"{side}_{corner}_{temp}_{vout}_{signed(iout_ma)}"


def grid():
    for side in PLANNED:
        for corner in spice.CORNERS:
            for temp in spice.TEMPERATURES:
                for vout in VOUTS:
                    for iout_ma in IOUTS_MA:
                        yield side, corner, temp, vout, iout_ma


def run_grid(pool):
    jobs = [(condition, pool.submit(measure, *condition, BUILD / folder_name(*condition))) for condition in grid()]
    points, failures = [], []
    for condition, job in jobs:
        try:
            points.append(job.result())
        except Unreached as error:
            failures.append(str(error))
        except spice.SpiceError as error:
            failures.append(f"{label(*condition)}: {error}")
    return points, failures


def sizing_point(side, fingers):
    vout, iout_ma = END_POINTS[side]
    folder = BUILD / f"size_{side}_{fingers:04d}"
    try:
        return measure(side, END_CORNER, END_TEMP, vout, iout_ma, folder, fingers)
    except Unreached:
        return None


def run_sizing(pool):
    ladder = [SIZE_STEP * step for step in range(1, SIZE_STEPS + 1)]
    jobs = {side: [(fingers, pool.submit(sizing_point, side, fingers)) for fingers in ladder] for side in PLANNED}
    return {side: [(fingers, job.result()) for fingers, job in side_jobs] for side, side_jobs in jobs.items()}


def end_point(points, side):
    vout, iout_ma = END_POINTS[side]
    return next(point for point in points if point.key == (side, END_CORNER, END_TEMP, vout, iout_ma))


def size_text(side, fingers):
    if fingers is None:
        return f"none up to {SIZE_STEP * SIZE_STEPS} fingers"
    stack = PLANNED[side]
    return f"{fingers} x {stack.finger_um:g} um ({fingers * stack.finger_um / 1000:g} mm)"


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def verdict(passed):
    return "pass" if passed else "miss"


def fragment(points, sizes):
    p, n = PLANNED["p"], PLANNED["n"]
    lines = [
        f".. generated by {COMMAND}; edit the generator, not this file",
        "",
        f"Each output stack was simulated alone in ngspice on the kit's models, {p.main} and {p.cascode} at "
        f"{p.fingers} fingers of {p.finger_um:g} um and L = {p.length_um:g} um, {n.main} and {n.cascode} at "
        f"{n.fingers} fingers of {n.finger_um:g} um and L = {n.length_um:g} um. OUT was held at vout by a voltage "
        "source and each cascode gate at its far rail. The main gate was set by a 48-step bisection of \\|VGS\\| over "
        f"0 to {spice.VDD:g} V until the stack carried {CROSSOVER_MA:g} mA plus the output current that it sources "
        "(PMOS) or sinks (NMOS). The conductances gm (from the main gate) and go (at OUT, with the gate held) are "
        "the real parts of the AC currents at 1 kHz. Cgate (with OUT held) and Cout (with the gate held) are "
        "the imaginary parts at 1 MHz divided by the angular frequency. The drop is V(X) - V(OUT) across the "
        "cascode.",
        "",
    ]

    for side, title in (("p", "PMOS stack"), ("n", "NMOS stack")):
        header = ["Corner", "T (C)", "vout (V)", "iout (mA)", "I (mA)", "\\|VGS\\| (V)", "gm (mS)", "go (mS)",
                  "Cgate (pF)", "Cout (pF)", "Drop (mV)"]
        rows = [[point.corner, f"{point.temp:g}", f"{point.vout:g}", signed(point.iout_ma), f"{point.i_ma:.2f}",
                 f"{point.vgs:.3f}", f"{1e3 * point.gm_s:.1f}", f"{1e3 * point.go_s:.3g}", f"{point.cgate_pf:.2f}",
                 f"{point.cout_pf:.2f}", f"{1e3 * point.drop_v:.1f}"]
                for point in points if point.side == side]
        lines += [f".. table:: {title}", ""]
        lines += ["   " + line for line in simple_table(header, rows)]
        lines.append("")

    lines += [
        f"The loop needs each main device to give gm of at least {1e3 * GM_MIN_S:g} mS, and its stack an output "
        f"conductance of at most {1e3 * GO_MAX_S:g} mS, at the row 3 end points at {END_CORNER} and {END_TEMP} C. "
        f"Each cascode should drop at most {1e3 * DROP_MAX_V:g} mV there. The gm checked is the stack's, which "
        "is at most that of its main device alone. The smallest sizes come from a ladder of "
        f"{SIZE_STEPS} finger counts in steps of {SIZE_STEP}, with the main device and its cascode scaled together "
        "at the planned finger width and length. A smallest size where the planned one passes is given for sizing "
        "only.",
        "",
    ]
    header = ["Device", "End point", "gm (mS)", "go (mS)", "Drop (mV)", "Planned", "Smallest for gm and go",
              "Smallest for gm, go and drop"]
    rows = []
    for side in PLANNED:
        stack = PLANNED[side]
        point = end_point(points, side)
        figures = check(point)
        vout, iout_ma = END_POINTS[side]
        gm_least = smallest(sizes[side])
        all_least = smallest(sizes[side], ("gm", "go", "drop"))
        planned_loop = figures["gm"][1] and figures["go"][1]
        planned_all = planned_loop and figures["drop"][1]
        rows.append([
            f"{stack.main} with {stack.cascode}",
            f"{vout:g} V, {signed(iout_ma)} mA",
            f"{1e3 * figures['gm'][0]:.1f} ({verdict(figures['gm'][1])})",
            f"{1e3 * figures['go'][0]:.1f} ({verdict(figures['go'][1])})",
            f"{1e3 * figures['drop'][0]:.1f} ({verdict(figures['drop'][1])})",
            size_text(side, stack.fingers),
            size_text(side, gm_least) + ("" if not planned_loop else ", for sizing only"),
            size_text(side, all_least) + ("" if not planned_all else ", for sizing only"),
        ])
    lines += list_table(f"Loop limits at {END_CORNER} and {END_TEMP} C", header, rows)
    return "\n".join(lines) + "\n"


def main():
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        points, failures = run_grid(pool)
        if not failures:
            try:
                sizes = run_sizing(pool)
            except spice.SpiceError as error:
                failures.append(f"sizing: {error}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        print(f"{len(failures)} failures, nothing written", file=sys.stderr)
        return 1

    write_stack(CSV, points, COMMAND)
    RST.write_text(fragment(points, sizes))
    for side in PLANNED:
        figures = check(end_point(points, side))
        print(f"{PLANNED[side].main}: " + ", ".join(f"{name} {value:.4g} {verdict(passed)}"
                                                      for name, (value, passed) in figures.items()))
        print(f"{PLANNED[side].main}: smallest for gm and go {size_text(side, smallest(sizes[side]))}, "
              f"with drop {size_text(side, smallest(sizes[side], ('gm', 'go', 'drop')))}")
    print(f"wrote {CSV.relative_to(ROOT)} and {RST.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
