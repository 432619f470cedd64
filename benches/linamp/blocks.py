import sys
from pathlib import Path

from timpa import spice
from timpa.analysis.schematic import NETLIST, follower

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ("BIAS", "EA", "DRVP", "DRVN", "SENSE", "XOVER", "DAC", "FLAG", "IMON")


def metered(text):
    """The netlist with a 0 V source in each block's VDD and VDDP connection of the top cell."""
    start = text.index(".subckt linamp ")
    end = text.index(".ends linamp", start)
    lines = []
    for line in text[start:end].splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            block = words[0][1:]
            lines.append(" ".join(f"{word}_{block}" if word in ("VDD", "VDDP") else word for word in words))
            lines.append(f"VM{block} VDD VDD_{block} 0")
            lines.append(f"VMP{block} VDDP VDDP_{block} 0")
        else:
            lines.append(line)
    return text[:start] + "\n".join(lines) + "\n" + text[end:]


def deck(netlist):
    lines = ["linamp supply current of each block", spice.header("tt", 27), *follower(1.65, 0.0, netlist)]
    for block in BLOCKS:
        lines.append(f"let {block.lower()}_ua = i(v.xdut.vm{block.lower()})*1e6")
        lines.append(f"print {block.lower()}_ua")
    lines += ["let power_ua = i(v.xdut.vmppower)*1e6", "print power_ua",
              "let total_ua = -i(vdd)*1e6", "print total_ua",
              "let imon_pin_ua = i(vimon)*1e6", "print imon_pin_ua", ".endc", ".end", ""]
    return "\n".join(lines)


def main(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "linamp_metered.spice"
    netlist.write_text(metered(NETLIST.read_text()))
    names = [f"{block.lower()}_ua" for block in BLOCKS] + ["power_ua", "total_ua", "imon_pin_ua"]
    figures = spice.run(deck(netlist), folder / "op", names)
    for name in names:
        print(f"{name} = {figures[name]:.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: blocks.py FOLDER")
    try:
        main(sys.argv[1])
    except (spice.SpiceError, OSError, ValueError) as error:
        sys.exit(f"blocks.py: {error}")
