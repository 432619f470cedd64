"""Lengths in nm (one database unit), areas in nm2.

Rule names and values are those of the SG13G2 layout rules. Current ratings are
those of the SG13G2 Process Specification Rev. 1.2, Section 2.15, at 105 C.
"""

from dataclasses import dataclass

DBU = 0.001
GRID = 5
COORDINATE_MOST = 2**31 - 1

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 0),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

RULES = {
    "Act.a": (150, "Activ width"),
    "Act.b": (210, "Activ space or notch"),
    "Act.c": (230, "Activ drain or source extension beyond GatPoly"),
    "TGO.a": (270, "ThickGateOx extension over Activ"),
    "TGO.c": (340, "ThickGateOx extension over GatPoly over Activ"),
    "TGO.f": (860, "ThickGateOx width"),
    "NW.a": (620, "NWell width"),
    "NW.c": (310, "NWell enclosure of P+Activ outside ThickGateOx"),
    "NW.c1": (620, "NWell enclosure of P+Activ inside ThickGateOx"),
    "NW.e": (240, "NWell enclosure of an NWell tie outside ThickGateOx"),
    "NW.e1": (620, "NWell enclosure of an NWell tie inside ThickGateOx"),
    "NW.f": (240, "NWell space to a substrate tie outside ThickGateOx"),
    "NW.f1": (620, "NWell space to a substrate tie inside ThickGateOx"),
    "Gat.a": (130, "GatPoly width"),
    "Gat.a3": (450, "GatPoly width for the channel length of a 3.3 V NFET"),
    "Gat.a4": (400, "GatPoly width for the channel length of a 3.3 V PFET"),
    "Gat.b": (180, "GatPoly space or notch"),
    "Gat.b1": (250, "space between unrelated 3.3 V GatPoly over Activ"),
    "Gat.c": (180, "GatPoly extension over Activ (end cap)"),
    "Gat.d": (70, "GatPoly space to Activ"),
    "pSD.a": (310, "pSD width"),
    "pSD.b": (310, "pSD space or notch"),
    "pSD.c": (180, "pSD enclosure of P+Activ in NWell"),
    "pSD.c1": (30, "pSD enclosure of P+Activ in PWell"),
    "pSD.d": (180, "pSD space to unrelated N+Activ in PWell"),
    "pSD.d1": (30, "pSD space to N+Activ in NWell"),
    "pSD.i": (300, "pSD enclosure of a PFET gate outside ThickGateOx"),
    "pSD.i1": (400, "pSD enclosure of a PFET gate inside ThickGateOx"),
    "pSD.j": (300, "pSD space to an NFET gate outside ThickGateOx"),
    "pSD.j1": (400, "pSD space to an NFET gate inside ThickGateOx"),
    "EXTB.a": (310, "EXTBlock width"),
    "EXTB.b": (310, "EXTBlock space or notch"),
    "EXTB.c": (310, "EXTBlock space to pSD"),
    "Sal.a": (420, "SalBlock width"),
    "Sal.b": (420, "SalBlock space or notch"),
    "Sal.c": (200, "SalBlock extension over Activ or GatPoly"),
    "Sal.d": (200, "SalBlock space to unrelated Activ or GatPoly"),
    "Sal.e": (200, "SalBlock space to Cont"),
    "Rppd.a": (500, "rppd GatPoly width"),
    "Rppd.b": (180, "pSD enclosure of rppd GatPoly"),
    "Rppd.c": (200, "SalBlock space to Cont of an rppd, exact"),
    "Rppd.d": (180, "EXTBlock enclosure of rppd GatPoly"),
    "Rppd.e": (500, "rppd SalBlock length"),
    "Cnt.a": (160, "Cont width, exact"),
    "Cnt.b": (180, "Cont space"),
    "Cnt.c": (70, "Activ enclosure of Cont"),
    "Cnt.d": (70, "GatPoly enclosure of Cont"),
    "Cnt.e": (140, "Cont on GatPoly space to Activ"),
    "Cnt.f": (110, "Cont on Activ space to GatPoly"),
    "Cnt.g1": (90, "pSD space to Cont on nSD-Activ"),
    "Cnt.g2": (90, "pSD overlap of Cont on pSD-Activ"),
    "M1.a": (160, "Metal1 width"),
    "M1.b": (180, "Metal1 space or notch"),
    "M1.c1": (50, "Metal1 end cap enclosure of Cont"),
    "M1.d": (90_000, "Metal1 area, nm2"),
    "M1.e": (220, "Metal1 space beside a line wider than 0.3 um over a run of more than 1 um"),
    "M1.f": (600, "Metal1 space beside a line wider than 10 um over a run of more than 10 um"),
    "M1.e.width": (300, "line width above which M1.e applies"),
    "M1.f.width": (10_000, "line width above which M1.f applies"),
    "V1.a": (190, "Via1 width, exact"),
    "V1.b": (220, "Via1 space"),
    "V1.c": (10, "Metal1 enclosure of Via1"),
    "V1.c1": (50, "Metal1 end cap enclosure of Via1"),
    "M2.a": (200, "Metal2 width"),
    "M2.b": (210, "Metal2 space or notch"),
    "M2.c": (5, "Metal2 enclosure of Via1"),
    "M2.c1": (50, "Metal2 end cap enclosure of Via1"),
    "M2.d": (144_000, "Metal2 area, nm2"),
    "M2.e": (240, "Metal2 space beside a line wider than 0.39 um over a run of more than 1 um"),
    "M2.f": (600, "Metal2 space beside a line wider than 10 um over a run of more than 10 um"),
    "M2.e.width": (390, "line width above which M2.e applies"),
    "M2.f.width": (10_000, "line width above which M2.f applies"),
    "TV1.a": (420, "TopVia1 width, exact"),
    "TV1.b": (420, "TopVia1 space"),
    "TV1.c": (100, "Metal5 enclosure of TopVia1"),
    "TV1.d": (420, "TopMetal1 enclosure of TopVia1"),
    "MIM.a": (1_140, "MIM width"),
    "MIM.b": (600, "MIM space"),
    "MIM.c": (600, "Metal5 enclosure of MIM"),
    "MIM.d": (360, "MIM enclosure of TopVia1"),
    "MIM.e": (600, "TopMetal1 space to MIM"),
    "MIM.f": (1_300_000, "MIM area per MIM device, nm2"),
    "MIM.g": (5_625_000_000, "MIM area per MIM device at most, nm2"),
    "TM1.a": (1_640, "TopMetal1 width"),
    "TM1.b": (1_640, "TopMetal1 space or notch"),
    "Slt.c": (30_000, "metal width above which a slit is needed, for Metal1 to Metal5"),
    "LU.a": (20_000, "distance from P+Activ in NWell to an NWell tie"),
    "LU.b": (20_000, "distance from N+Activ in PWell to a substrate tie"),
    "LU.d": (6_000, "extension of tie Activ beyond Cont"),
}

# Metal3 to Metal5 and Via2 to Via4 follow the Metal(n) and Via(n) rules, which equal those of Metal2 and Via1
for _metal in (3, 4, 5):
    for _suffix in ("a", "b", "c", "c1", "d", "e", "f", "e.width", "f.width"):
        _value, _text = RULES[f"M2.{_suffix}"]
        RULES[f"M{_metal}.{_suffix}"] = (_value, _text.replace("Metal2", f"Metal{_metal}").replace("Via1", f"Via{_metal - 1}"))
    for _suffix in ("a", "b"):
        _value, _text = RULES[f"V1.{_suffix}"]
        RULES[f"V{_metal - 1}.{_suffix}"] = (_value, _text.replace("Via1", f"Via{_metal - 1}"))
    RULES[f"V{_metal - 1}.c"] = (5, f"Metal{_metal - 1} enclosure of Via{_metal - 1}")
    RULES[f"V{_metal - 1}.c1"] = (50, f"Metal{_metal - 1} end cap enclosure of Via{_metal - 1}")


def rule(name):
    """The value of a layout rule, in nm (nm2 for areas)."""
    return RULES[name][0]


# mA per um of line width, and mA per cut
LINE_CURRENT = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
CUT_CURRENT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

# ohm per square and ohm per cut at the high-resistance corner of the kit's
# Magic extraction rules; generators size wiring against these, though
# signoff's extraction uses the typical values at every corner
SHEET_OHM = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103, "TopMetal1": 0.021}
CUT_OHM = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0}


def on_grid(value):
    return value % GRID == 0


def grid_up(value):
    return -(-value // GRID) * GRID


def grid_down(value):
    return (value // GRID) * GRID


def nm(um):
    """um to nm, refusing what is not a whole nanometre."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6:
        raise ValueError(f"{um} um is not a whole number of nanometres")
    return value


@dataclass(frozen=True)
class Device:
    model: str
    polarity: str
    thick: bool
    l_min: int
    w_min: int
    w_max: int
    l_rule: str


# Finger widths follow the kit's device minimum (0.15 um thin oxide, 0.3 um
# thick oxide) and the project's 10 um finger limit.
DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", "n", False, rule("Gat.a"), 150, 10_000, "Gat.a"),
    "sg13_lv_pmos": Device("sg13_lv_pmos", "p", False, rule("Gat.a"), 150, 10_000, "Gat.a"),
    "sg13_hv_nmos": Device("sg13_hv_nmos", "n", True, rule("Gat.a3"), 300, 10_000, "Gat.a3"),
    "sg13_hv_pmos": Device("sg13_hv_pmos", "p", True, rule("Gat.a4"), 300, 10_000, "Gat.a4"),
}
