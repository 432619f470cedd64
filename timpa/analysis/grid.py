import argparse
import math
import sys
import tomllib
from pathlib import Path

from timpa.analysis import nested, response
from timpa.analysis.oppoint import OpPointError, read_stack
from timpa.spice import CORNERS, TEMPERATURES

VOUTS = (0.5, 1.65, 2.8)
IOUTS = (-100.0, 0.0, 100.0)

# rows 1 and 2 of the amplifier's specification, then the minor loop's own bounds from its design
LIMITS = {"f3db_mhz": 10.0, "pm_deg": 45.0}
MINOR_LIMITS = {"minor_gain": 30.0, "minor_pm_deg": 45.0}

CHOICE = {
    "ea": ("gm_us", "out_ms", "out_pf"),
    "driver_p": ("gm_ms", "out_ms", "out_pf"),
    "driver_n": ("gm_ms", "out_ms", "out_pf"),
    "comp": ("cm1_pf", "cm2p_pf", "cm2n_pf"),
    "minor": ("gain_p", "gain_n", "pole_mhz"),
    "load": ("ohm", "pf"),
}


class ChoiceError(Exception):
    pass


def read_choice(path):
    path = Path(path)
    if not path.is_file():
        raise ChoiceError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ChoiceError(f"{path}: {error}") from None
    unknown = sorted(set(data) - set(CHOICE))
    if unknown:
        raise ChoiceError(f"{path}: unknown table [{unknown[0]}]")
    for table, keys in CHOICE.items():
        if table not in data:
            raise ChoiceError(f"{path}: no table [{table}]")
        extra = sorted(set(data[table]) - set(keys))
        if extra:
            raise ChoiceError(f"{path}: [{table}] has an unknown key {extra[0]}")
        for key in keys:
            value = data[table].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ChoiceError(f"{path}: [{table}] {key} must be a number, not {value!r}")
    return data


def shares(iout_ma):
    """The minor loop holds the smaller current: the NMOS while sourcing, the PMOS while sinking, both at zero."""
    if iout_ma > 0:
        return 0.0, 1.0
    if iout_ma < 0:
        return 1.0, 0.0
    return 0.5, 0.5


def loop_at(choice, pmos, nmos):
    """The loop at one condition, from the first choice and the two stacks' points."""
    w_p, w_n = shares(pmos.iout_ma)
    return nested.Loop(
        gm_ea=choice["ea"]["gm_us"] * 1e-6,
        g_e=choice["ea"]["out_ms"] * 1e-3,
        c_e=choice["ea"]["out_pf"] * 1e-12,
        gd_p=choice["driver_p"]["gm_ms"] * 1e-3,
        g_pg=choice["driver_p"]["out_ms"] * 1e-3,
        c_pg=(choice["driver_p"]["out_pf"] + pmos.cgate_pf) * 1e-12,
        gd_n=choice["driver_n"]["gm_ms"] * 1e-3,
        g_ng=choice["driver_n"]["out_ms"] * 1e-3,
        c_ng=(choice["driver_n"]["out_pf"] + nmos.cgate_pf) * 1e-12,
        gm_p=pmos.gm_s,
        go_p=pmos.go_s,
        gm_n=nmos.gm_s,
        go_n=nmos.go_s,
        c_out=(pmos.cout_pf + nmos.cout_pf) * 1e-12,
        cm1=choice["comp"]["cm1_pf"] * 1e-12,
        cm2p=choice["comp"]["cm2p_pf"] * 1e-12,
        cm2n=choice["comp"]["cm2n_pf"] * 1e-12,
        r_load=choice["load"]["ohm"],
        c_load=choice["load"]["pf"] * 1e-12,
        a_p=choice["minor"]["gain_p"],
        a_n=choice["minor"]["gain_n"],
        w_p=w_p,
        w_n=w_n,
        minor_hz=choice["minor"]["pole_mhz"] * 1e6,
    )


def judge(row):
    """The figures of a condition that miss their least value, by name; nan misses."""
    bounds = {**LIMITS, **MINOR_LIMITS}
    return [name for name, limit in bounds.items() if not row[name] >= limit]


def least(rows, name):
    """The row with the least value of name; a nan counts as least."""
    if not rows:
        raise ValueError("no rows")
    return min(rows, key=lambda row: -math.inf if math.isnan(row[name]) else row[name])


def evaluate(choice, points):
    rows = []
    for corner in CORNERS:
        for temp in TEMPERATURES:
            for vout in VOUTS:
                for iout in IOUTS:
                    stacks = []
                    for side in ("p", "n"):
                        key = (side, corner, float(temp), vout, iout)
                        if key not in points:
                            raise OpPointError(f"no {side} stack point at {corner}, {temp} C, {vout} V, {iout:g} mA")
                        stacks.append(points[key])
                    loop = loop_at(choice, *stacks)
                    figures = nested.analyse(loop)
                    rows.append({
                        "corner": corner, "temp": temp, "vout": vout, "iout_ma": iout,
                        "gm_p_ms": loop.gm_p * 1e3, "go_p_ms": loop.go_p * 1e3,
                        "gm_n_ms": loop.gm_n * 1e3, "go_n_ms": loop.go_n * 1e3,
                        "ugf_mhz": figures["ugf_hz"] / 1e6, "pm_deg": figures["pm_deg"],
                        "f3db_mhz": figures["f3db_hz"] / 1e6, "peaking_db": figures["peaking_db"],
                        "poles_mhz": [abs(pole) / 1e6 for pole in figures["poles_hz"][1:]],
                        "minor_gain": figures["minor_gain"], "minor_pm_deg": figures["minor_pm_deg"],
                    })
    return rows


def table(rows):
    header = ["Corner", "Temp (C)", "Vout (V)", "Iout (mA)", "gm P (mS)", "go P (mS)", "gm N (mS)", "go N (mS)",
              "Unity gain (MHz)", "PM (deg)", "Follower -3 dB (MHz)", "Peaking (dB)", "Non-dominant poles (MHz)",
              "Minor gain", "Minor PM (deg)", "Misses"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    for row in rows:
        cells = [row["corner"], f"{row['temp']}", f"{row['vout']:g}", f"{row['iout_ma']:g}",
                 f"{row['gm_p_ms']:.1f}", f"{row['go_p_ms']:.2f}", f"{row['gm_n_ms']:.1f}", f"{row['go_n_ms']:.2f}",
                 f"{row['ugf_mhz']:.1f}", f"{row['pm_deg']:.1f}", f"{row['f3db_mhz']:.1f}", f"{row['peaking_db']:.1f}",
                 " ".join(f"{pole:.3g}" for pole in row["poles_mhz"]),
                 f"{row['minor_gain']:.1f}", "" if math.isnan(row["minor_pm_deg"]) else f"{row['minor_pm_deg']:.0f}",
                 ", ".join(judge(row)) or "none"]
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines)


def document(rows, command):
    worst_pm = least(rows, "pm_deg")
    worst_bw = least(rows, "f3db_mhz")
    misses = [row for row in rows if set(judge(row)) & set(LIMITS)]
    minor_misses = [row for row in rows if set(judge(row)) & set(MINOR_LIMITS)]
    worst_minor = least(rows, "minor_gain")
    worst_minor_pm = least(rows, "minor_pm_deg")

    def where(row):
        return f"{row['corner']}, {row['temp']} C, {row['vout']:g} V, {row['iout_ma']:g} mA"

    text = [f".. generated by {command}; edit the generator or its inputs, not this file", "",
            f"The least phase margin is {worst_pm['pm_deg']:.1f} deg ({where(worst_pm)}) and the least follower "
            f"bandwidth {worst_bw['f3db_mhz']:.1f} MHz ({where(worst_bw)}). "
            f"{len(misses)} of {len(rows)} conditions miss row 1 or row 2. The minor loop's least gain is "
            f"{worst_minor['minor_gain']:.1f} ({where(worst_minor)}) and its least phase margin "
            f"{worst_minor_pm['minor_pm_deg']:.1f} deg ({where(worst_minor_pm)}), and {len(minor_misses)} conditions "
            f"miss its bounds of {MINOR_LIMITS['minor_gain']:g} and {MINOR_LIMITS['minor_pm_deg']:g} deg.",
            "", table(rows), ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m timpa.analysis.grid",
                                     description="The nested loop model over every condition of rows 1 and 2.")
    parser.add_argument("choice", help="the loop's first choice (TOML)")
    parser.add_argument("stacks", help="the output-stage operating points (CSV)")
    parser.add_argument("output", help="the reStructuredText fragment to write")
    arguments = parser.parse_args(argv)
    try:
        rows = evaluate(read_choice(arguments.choice), read_stack(arguments.stacks))
    except (ChoiceError, OpPointError, nested.AnalysisError, response.ResponseError) as error:
        print(f"grid: {error}", file=sys.stderr)
        return 1
    command = f"python3 -m timpa.analysis.grid {arguments.choice} {arguments.stacks} {arguments.output}"
    Path(arguments.output).write_text(document(rows, command))
    worst = least(rows, "pm_deg")
    print(f"least phase margin {worst['pm_deg']:.1f} deg, least bandwidth {least(rows, 'f3db_mhz')['f3db_mhz']:.1f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
