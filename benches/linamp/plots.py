"""Datasheet plots of linamp, written by benches/linamp/plots.py.

The loop plot (doc/linamp_loop_tt.png) runs benches/linamp/loop.sp at nine output points and
shows the loop gain and the follower response. The offset plot (doc/linamp_offset.png) is the
histogram of the offset bench's mismatch samples in a sign-off run, read from each sample's log,
because values.csv keeps only the 3 sigma bounds of a row with a statistic. Both name this script
in their caption, together with the netlist or run they were made from.

    python3 benches/linamp/plots.py loop build/linamp/linamp.spice doc/linamp_loop_tt.png
    python3 benches/linamp/plots.py offset build/signoff/linamp_full/spec doc/linamp_offset.png
"""
import argparse
import math
import re
import shutil
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from timpa import spice

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "benches/linamp/plots.py"
BENCH = ROOT / "benches/linamp/loop.sp"

# loop plot
CORNER = "tt"
TEMP = 27
VOUTS = (0.5, 1.65, 2.8)
IOUTS = (-0.1, 0.0, 0.1)
WORKERS = 3
FIGURES = ["ugf_mhz", "pm_deg", "f3db_mhz", "gain_db"]
LOWEST_HZ = 1e3
HIGHEST_HZ = 1e9
# the convergence shunt of the linamp sign-off's [spice] options
OPTIONS = ".option rshunt=1e8"
DEFAULTS = re.compile(r"^\.param\s+vout=.*$", re.MULTILINE)
ASSIGNMENT = re.compile(r"^(\w+)=(\S+)$")

# offset plot
OFFSET_BENCH = "offset"
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
OFFSET = re.compile(r"^vos_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


class PlotError(Exception):
    pass


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install -e .[plot])") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def check_png(path):
    path = Path(path)
    if path.suffix.lower() != ".png":
        raise PlotError(f"{path}: the plot must be written to a .png file")
    if not path.parent.is_dir():
        raise PlotError(f"{path.parent}: no such folder for the plot")


# wrdata output

def read_wrdata(path, name):
    """Frequency and complex values of one vector, as written by wrdata with wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so ngspice wrote no {name}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0].split()
    if header not in (["frequency", name], ["frequency", name, name]):
        raise PlotError(f"{path}: header {lines[0].strip()!r} is not frequency and {name}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise PlotError(f"{path} line {number}: {len(words)} columns where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path} line {number}: not a finite number in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two frequencies")

    table = numpy.array(rows)
    frequency = table[:, 0]
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequencies are not positive and rising")
    if len(header) == 3:
        return frequency, table[:, 1] + 1j * table[:, 2]
    return frequency, table[:, 1].astype(complex)


def bode(values):
    """Magnitude in dB and continuous phase in degrees of complex values along a sweep."""
    magnitude = numpy.abs(values)
    if numpy.any(magnitude == 0):
        raise PlotError("a value of zero has no magnitude in dB")
    return 20 * numpy.log10(magnitude), numpy.degrees(numpy.unwrap(numpy.angle(values)))


def read_response(path, name):
    frequency, values = read_wrdata(path, name)
    magnitude_db, phase_deg = bode(values)
    return frequency, magnitude_db, phase_deg


# loop bench

def deck(netlist, vout, iout, bench=BENCH):
    """The loop bench at one output point, with the loop gain and the follower written to loop.txt and follower.txt."""
    bench = Path(bench)
    title, body = bench.read_text().split("\n", 1)

    found = DEFAULTS.findall(body)
    if len(found) != 1:
        raise PlotError(f"{bench}: expected one .param line with the vout default, found {len(found)}")
    values = {}
    for word in found[0].split()[1:]:
        match = ASSIGNMENT.match(word)
        if not match:
            raise PlotError(f"{bench}: cannot read {word!r} in {found[0]!r}")
        values[match.group(1)] = match.group(2)
    if "iout" not in values:
        raise PlotError(f"{bench}: no iout default in {found[0]!r}")
    values.update(vout=f"{vout:g}", iout=f"{iout:g}")
    body = DEFAULTS.sub(".param " + " ".join(f"{key}={value}" for key, value in values.items()), body)

    if body.count("\n.endc") != 1:
        raise PlotError(f"{bench}: expected one .endc line")
    writes = "\n".join(["set wr_vecnames", "wrdata loop.txt loop", "wrdata follower.txt follower"])
    body = body.replace("\n.endc", f"\n{writes}\n.endc")
    return "\n".join([title, spice.header(CORNER, TEMP), OPTIONS, f".include {Path(netlist).resolve()}", body])


def run_point(netlist, vout, iout, folder):
    figures = spice.run(deck(netlist, vout, iout), folder, FIGURES)
    frequency, loop_db, loop_deg = read_response(folder / "loop.txt", "loop")
    follower_frequency, follower_db, _ = read_response(folder / "follower.txt", "follower")
    if not numpy.array_equal(frequency, follower_frequency):
        raise PlotError(f"{folder}: the loop gain and the follower have different frequencies")
    if frequency[0] > LOWEST_HZ or frequency[-1] < HIGHEST_HZ:
        raise PlotError(f"{folder}: the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the plot")
    return {"vout": vout, "iout": iout, "figures": figures, "frequency": frequency,
            "loop_db": loop_db, "loop_deg": loop_deg, "follower_db": follower_db}


def run_points(netlist, work):
    conditions = [(vout, iout) for vout in VOUTS for iout in IOUTS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_point, netlist, vout, iout, work / f"vout_{vout:g}_iout_{iout:g}")
                   for vout, iout in conditions]
    points, failures = [], []
    for (vout, iout), future in zip(conditions, futures):
        try:
            points.append(future.result())
        except (spice.SpiceError, PlotError, OSError) as error:
            failures.append(f"vout {vout:g} V, iout {iout:g} A: {error}")
    if failures:
        raise PlotError("\n".join(failures))
    return points


# plots

def label(point):
    figures = point["figures"]
    current = f"{1000 * point['iout']:+.0f}" if point["iout"] else "0"
    return (f"{point['vout']:g} V, {current} mA: "
            f"{figures['ugf_mhz']:.1f} MHz, PM {figures['pm_deg']:.0f} deg")


def plot_loop(points, netlist, out):
    plt = pyplot()
    colours = dict(zip(VOUTS, ("tab:blue", "tab:orange", "tab:green")))
    styles = dict(zip(IOUTS, ("--", "-", ":")))
    figure, (gain_axes, phase_axes, follower_axes) = plt.subplots(
        3, 1, sharex=True, figsize=(11, 10), height_ratios=(3, 3, 2))

    for point in points:
        frequency = point["frequency"]
        shown_range = (frequency >= LOWEST_HZ) & (frequency <= HIGHEST_HZ)
        style = {"color": colours[point["vout"]], "linestyle": styles[point["iout"]], "linewidth": 1.3}
        gain_axes.plot(frequency[shown_range], point["loop_db"][shown_range], label=label(point), **style)
        phase_axes.plot(frequency[shown_range], point["loop_deg"][shown_range], **style)
        follower_axes.plot(frequency[shown_range], point["follower_db"][shown_range], **style)

    gain_axes.axhline(0, color="black", linewidth=0.8)
    phase_axes.axhline(-180, color="black", linewidth=0.8)
    follower_axes.axhline(-3, color="black", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("loop phase (deg)")
    follower_axes.set_ylabel("follower |vout/vinp| (dB)")
    follower_axes.set_xlabel("frequency (Hz)")
    follower_axes.set_xscale("log")
    follower_axes.set_xlim(LOWEST_HZ, HIGHEST_HZ)
    for axes in (gain_axes, phase_axes, follower_axes):
        axes.grid(True, which="both", linewidth=0.3)
    gain_axes.legend(title="vout, iout: unity gain, phase margin", loc="upper left",
                     bbox_to_anchor=(1.01, 1.0), fontsize=8, title_fontsize=8)

    figure.suptitle(f"linamp loop gain by Tian probe and follower response, {CORNER}, {TEMP} C")
    figure.text(0.01, 0.005, f"{SCRIPT} on {shown(netlist)} with benches/linamp/loop.sp", fontsize=8)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out, dpi=120, metadata={"Software": SCRIPT})
    plt.close(figure)


def plot_offset(samples, spec, out):
    plt = pyplot()
    offsets = [sample["value"] for sample in samples]
    mean, sigma = offset_statistics(offsets)
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.hist(offsets, bins="auto", color="tab:blue", edgecolor="white")
    axes.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:.2f} mV")
    axes.axvline(mean - 3 * sigma, color="tab:red", linestyle="--", linewidth=1.2,
                 label=f"mean - 3 sigma {mean - 3 * sigma:.2f} mV")
    axes.axvline(mean + 3 * sigma, color="tab:red", linestyle=":", linewidth=1.2,
                 label=f"mean + 3 sigma {mean + 3 * sigma:.2f} mV")
    axes.set_xlabel("follower offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    axes.grid(True, axis="y", linewidth=0.3)

    axes.set_title(f"linamp follower offset at 1.65 V under mismatch, {samples[0]['corner']}, 27 C", fontsize=10)
    figure.text(0.01, 0.01, f"{len(offsets)} samples of the offset bench in {shown(spec)}\n{SCRIPT}", fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(out, dpi=120, metadata={"Software": SCRIPT})
    plt.close(figure)


# sign-off runs

def read_offsets(spec):
    """The offset of every mismatch sample that a sign-off run's offset bench left in its logs, in sample order."""
    folder = Path(spec) / OFFSET_BENCH
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder of offset runs")
    samples = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise PlotError(f"{log}: no such log")
        found = OFFSET.findall(log.read_text())
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} lines of vos_mv, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise PlotError(f"{log}: vos_mv {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{log}: vos_mv {found[0]!r} is not a finite number")
        samples[(match.group(1), int(match.group(2)))] = {"corner": match.group(1), "sample": int(match.group(2)),
                                                          "value": value}
    if not samples:
        raise PlotError(f"{folder}: no mismatch sample runs")
    corners = sorted({corner for corner, _ in samples})
    if len(corners) != 1:
        raise PlotError(f"{folder}: samples of more than one corner {corners}")
    if len(samples) < 2:
        raise PlotError(f"{folder}: one sample has no spread")
    return [samples[key] for key in sorted(samples)]


def offset_statistics(offsets):
    """Mean and sample standard deviation, as the sign-off's 3sigma statistic takes them."""
    return statistics.mean(offsets), statistics.stdev(offsets)


# command line

def loop_command(arguments):
    netlist = Path(arguments.netlist)
    if not netlist.is_file():
        raise PlotError(f"{netlist}: no such netlist (make writes build/linamp/linamp.spice)")
    check_png(arguments.png)
    pyplot()

    # the work folder is kept when a run fails, so that its deck and log can be read
    work = Path(arguments.work or tempfile.mkdtemp(prefix="linamp_plots_")).resolve()
    try:
        points = run_points(netlist, work)
    except PlotError as error:
        raise PlotError(f"{error}\nruns kept in {work}") from None
    plot_loop(points, netlist, arguments.png)
    if not arguments.work:
        shutil.rmtree(work)
    for point in points:
        print(label(point))
    print(f"wrote {arguments.png}")


def offset_command(arguments):
    check_png(arguments.png)
    samples = read_offsets(arguments.spec)
    plot_offset(samples, arguments.spec, arguments.png)
    mean, sigma = offset_statistics([sample["value"] for sample in samples])
    print(f"{len(samples)} samples, mean {mean:.3f} mV, 3 sigma {3 * sigma:.3f} mV")
    print(f"wrote {arguments.png}")


def parser():
    top = argparse.ArgumentParser(prog="plots.py", description="datasheet plots of linamp")
    commands = top.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help=f"loop gain and follower response at {CORNER}, {TEMP} C")
    loop.add_argument("netlist", help="linamp netlist, such as build/linamp/linamp.spice")
    loop.add_argument("png", help="plot to write, such as doc/linamp_loop_tt.png")
    loop.add_argument("--work", help="folder for the ngspice runs, kept afterwards (default: a temporary folder)")
    loop.set_defaults(action=loop_command)
    offset = commands.add_parser("offset", help="histogram of the offset bench's mismatch samples")
    offset.add_argument("spec", help="spec folder of a sign-off run, such as build/signoff/linamp_full/spec")
    offset.add_argument("png", help="plot to write, such as doc/linamp_offset.png")
    offset.set_defaults(action=offset_command)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.action(arguments)
    except (PlotError, spice.SpiceError, OSError) as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
