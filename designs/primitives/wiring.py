import sys
from pathlib import Path

from instances import instances
from timpa.checks.wiring import InputError, wiring_ohm

PORTS = ["D", "G", "GC", "S", "B", "X", "SD", "SX"]
# each pin with the gates of the devices that it feeds
FEEDS = {"S": ["G"], "D": ["GC"]}


def over(figures, bound):
    """The pins whose extracted wiring is over the bound."""
    return [pin for pin, ohm in figures.items() if ohm > bound]


def main(folder):
    failed = 0
    for cell in instances():
        if cell.subckt.ports != PORTS:
            continue
        power = cell.child.power
        try:
            figures = {pin: wiring_ohm(Path(folder) / f"{cell.name}.spice", pin, gates) for pin, gates in FEEDS.items()}
        except InputError as error:
            print(f"{cell.name}: {error}")
            failed += 1
            continue
        high = over(figures, power["wiring_bound"])
        failed += bool(high)
        words = "  ".join(f"{pin} {ohm:.4f}" for pin, ohm in figures.items())
        verdict = f"over {power['wiring_bound']:g} ohm at {', '.join(high)}" if high else f"within {power['wiring_bound']:g} ohm"
        print(f"{cell.name}: extracted {words} ohm, generator {power['wiring_ohm']:.4f} ohm at the high corner, {verdict}")
    if failed:
        print(f"WIRING FAIL: {failed} arrays")
        return 1
    print("WIRING PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
