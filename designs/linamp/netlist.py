import sys
from pathlib import Path

from timpa.cell import ParameterError, Subckt
from timpa.primitives import cascode_mirror, cc_pair, cmim_array, finger_array, guard_ring, power_array, rppd_array

NHV, PHV = "sg13_hv_nmos", "sg13_hv_pmos"

# the Pins table, in order
PINS = [
    ("VDD", "supply"), ("VDDP", "supply"), ("VSS", "ground"),
    ("INP", "input"), ("INN", "input"), ("OUT", "output"), ("IREF", "bias"),
    ("TRIM[4]", "digital"), ("TRIM[3]", "digital"), ("TRIM[2]", "digital"), ("TRIM[1]", "digital"),
    ("TRIM[0]", "digital"),
    ("DUTY", "digital"), ("IMON", "analog"),
]

# the Topology table, in order
BLOCKS = ("BIAS", "EA", "DRVP", "DRVN", "COMP", "POWER", "SENSE", "XOVER", "DAC", "FLAG", "IMON")

PRIMITIVES = {
    "finger": finger_array,
    "pair": cc_pair,
    "mirror": cascode_mirror,
    "power": power_array,
    "rppd": rppd_array,
    "cmim": cmim_array,
}

RINGS = {NHV: "p", PHV: "n"}

# the sizes that the sizing study moves: finger counts of 2.5 uA bias units (5 uA for the drivers' tails),
# mirror units, MIM unit sides in um, and (units or fingers, width, length) of XOVER's integrating stage
SIZES = {
    "ea_tail": 10,
    "ea_ppair_units": 8,
    "drvp_tail": 120,
    "drvn_tail": 60,
    "drvp_units": 12,
    "drvn_units": 8,
    "xo_inject": 2,
    "pcasd_l": 8,
    "ncasd_w": 0.5,
    "ea_bottom": (2, 2),
    "ea_cascode_l": 0.5,
    "recv_l": 1,
    "cm1_side": 22.3,
    "cm2_side": 25.8,
    "xo_ipair": (2, 1, 20),
    "xo_iload": (2, 1, 40),
    "xo_ci_side": 25.8,
    "xo_iinject": (1, 5, 4),
    "xo_stack": 8,
    "reg_cc_side": 18.2,
}


class NetlistError(Exception):
    pass


class Parts:
    """The primitive cells of one netlist, one cell for each name, drawn once however often it is placed."""

    def __init__(self, primitives=None):
        self.primitives = PRIMITIVES if primitives is None else primitives
        self.cells = {}

    def cell(self, name, primitive, ring=False, **parameters):
        if primitive not in self.primitives:
            raise NetlistError(f"{name}: no primitive '{primitive}' (the library has {', '.join(sorted(self.primitives))})")
        key = (name, primitive, ring, tuple(sorted(parameters.items())))
        if key in self.cells:
            return self.cells[key]
        if ring and parameters.get("device") not in RINGS:
            raise NetlistError(f"{name}: no guard ring for device {parameters.get('device')!r}")
        try:
            if ring:
                core = self.primitives[primitive](f"{name}_core", **parameters)
                cell = guard_ring(core, RINGS[parameters["device"]], name=name)
            else:
                cell = self.primitives[primitive](name, **parameters)
        except ParameterError as error:
            raise NetlistError(f"{name}: {error}") from None
        except TypeError as error:
            raise NetlistError(f"{name}: {primitive}: {error}") from None
        taken = {cell.name for cell in self.cells.values()}
        if cell.name in taken:
            raise NetlistError(f"{name}: a cell of that name already has other parameters")
        self.cells[key] = cell
        return cell


class Block:
    def __init__(self, parts, name, ports):
        self.parts = parts
        self.name = name
        self.subckt = Subckt(f"linamp_{name.lower()}", list(ports))

    def add(self, label, cell_name, primitive, nets, ring=False, **parameters):
        cell = self.parts.cell(cell_name, primitive, ring, **parameters)
        try:
            self.subckt.instance(label, nets, cell.subckt)
        except ValueError as error:
            raise NetlistError(f"{self.name} {label}: {error}") from None

    def nmos(self, label, cell_name, d, g, s, nf, w, l, b="VSS"):
        self.add(label, cell_name, "finger", [d, g, s, b], device=NHV, nf=nf, w=w, l=l)

    def pmos(self, label, cell_name, d, g, s, nf, w, l, b="VDD"):
        self.add(label, cell_name, "finger", [d, g, s, b], device=PHV, nf=nf, w=w, l=l)


# bias units: 2.5 uA a finger, and 5 uA for the wide NMOS finger of the drivers' tails
NUNIT = dict(w=5, l=2)
PUNIT = dict(w=5, l=2)
NWIDE = dict(w=10, l=2)


# always-on pull-up of about 1 uA (0.8 uA at ss, 125 C; 1.5 uA at ff, -40 C), and the weak pull-down of the
# start-up delays, 0.47 uA at 3.3 V on its gate (0.31 to 0.68 uA)
PULLUP = dict(w=0.5, l=40)
SLOW_N = dict(w=0.3, l=200)


# DAC unit: 0.667 uA, 15 units for the 10 uA base
DAC_UNIT = dict(w=2, l=4)
DAC_SWITCH = dict(w=2, l=0.45)


def slow_fall(block, label, node, gate):
    """A node that rises at once while gate is low and falls over about 4 us after gate rises."""
    block.pmos(f"{label}P", "la_inv_p", node, gate, "VDD", 1, w=4, l=0.5)
    block.nmos(f"{label}N", "la_slow_n", node, gate, "VSS", 1, **SLOW_N)
    block.nmos(f"{label}C", "la_delay_cap", "VSS", node, "VSS", 2, w=10, l=10)


def bias(parts):
    block = Block(parts, "BIAS", ["VDD", "VSS", "IREF", "NBIAS", "PBIAS", "NCAS", "PCAS", "NCASD", "PCASD",
                                  "VREF", "VSW", "PCG", "NCG", "HOLD", "HOLDB"])
    # IREF into the master diode, which is the DAC's unit with its switch held on, and the PMOS master from a
    # 10 uA copy
    block.nmos("MN0", "la_dac_15", "IREF", "IREF", "SR", 15, **DAC_UNIT)
    block.nmos("MS0", "la_dac_switch_15", "SR", "VDD", "VSS", 15, **DAC_SWITCH)
    block.nmos("MN1", "la_dac_15", "PBIAS", "IREF", "S1", 15, **DAC_UNIT)
    block.nmos("MS1", "la_dac_switch_15", "S1", "VDD", "VSS", 15, **DAC_SWITCH)
    block.pmos("MP0", "la_pbias4", "PBIAS", "PBIAS", "VDD", 4, **PUNIT)
    block.nmos("MN2", "la_nbias1", "NBIAS", "NBIAS", "VSS", 1, **NUNIT)
    block.pmos("MP1", "la_pbias1", "NBIAS", "PBIAS", "VDD", 1, **PUNIT)

    # cascode gates: long diodes at 2.5 uA
    block.pmos("MP2", "la_pbias1", "NCAS", "PBIAS", "VDD", 1, **PUNIT)
    block.nmos("MN3", "la_ncas", "NCAS", "NCAS", "VSS", 1, w=1, l=10)
    block.nmos("MN4", "la_nbias1", "PCAS", "NBIAS", "VSS", 1, **NUNIT)
    block.pmos("MP3", "la_pcas", "PCAS", "PCAS", "VDD", 1, w=1, l=10)
    block.pmos("MP4", "la_pbias1", "NCASD", "PBIAS", "VDD", 1, **PUNIT)
    block.nmos("MN5", "la_ncasd", "NCASD", "NCASD", "VSS", 1, w=SIZES["ncasd_w"], l=4)
    block.nmos("MN6", "la_nbias1", "PCASD", "NBIAS", "VSS", 1, **NUNIT)
    block.pmos("MP5", "la_pcasd", "PCASD", "PCASD", "VDD", 1, w=5, l=SIZES["pcasd_l"])

    # the drivers' reference and the input tail switch's gate, each half of VDD from a divider of its own: the
    # switch's gate capacitance couples the input common mode from the tail, which on a shared VREF reached
    # the drivers as a differential input (0.23 of the follower's input at 10 MHz, ss, 125 C, 0.5 V)
    block.add("RREF", "la_rref", "rppd", ["VDD", "VREF", "VREF", "VSS", "VSS"], w=0.5, l=20, pattern="ABBAABBA")
    block.add("RSW", "la_rref", "rppd", ["VDD", "VSW", "VSW", "VSS", "VSS"], w=0.5, l=20, pattern="ABBAABBA")

    # output cascode gates held at the far rails
    block.nmos("MN7", "la_tie_n", "PCG", "VDD", "VSS", 1, w=1, l=0.6)
    block.pmos("MP6", "la_tie_p", "NCG", "VSS", "VDD", 1, w=1, l=0.5)

    # bias detector: a 2.5 uA unit of NBIAS against an always-on PMOS of about 1 uA, so H is high and HOLD
    # is asserted while IREF is under about 4 times the pull-up current. NBIAS is the slowest bias line (it
    # charges the drivers' tails), so the gates are not let go before the drivers can hold them.
    block.nmos("MND", "la_nbias1", "H", "NBIAS", "VSS", 1, **NUNIT)
    block.pmos("MPU", "la_pullup", "H", "VSS", "VDD", 1, **PULLUP)
    block.nmos("MHN0", "la_inv_n", "HB", "H", "VSS", 1, w=2, l=0.6)
    block.pmos("MHP0", "la_inv_p", "HB", "H", "VDD", 1, w=4, l=0.5)

    # release delay: DL rises at once when H rises, and falls through a slow pull-down of about 0.45 uA
    # into 0.9 pF, so HOLD lets go some 4 us after H falls, once PCASD has followed NBIAS. Every weak node
    # of the detector sits near VSS in operation, where gmin stepping also pulls it, so the stepping
    # never passes through the held state.
    slow_fall(block, "MDL", "DL", "HB")
    block.nmos("MHN1", "la_inv_n", "HOLDB", "DL", "VSS", 1, w=2, l=0.6)
    block.pmos("MHP1", "la_inv_p", "HOLDB", "DL", "VDD", 1, w=4, l=0.5)
    block.nmos("MHN2", "la_inv_n", "HOLD", "HOLDB", "VSS", 1, w=2, l=0.6)
    block.pmos("MHP2", "la_inv_p", "HOLD", "HOLDB", "VDD", 1, w=4, l=0.5)
    return block


def ea(parts):
    block = Block(parts, "EA", ["VDD", "VSS", "INP", "INN", "E", "PBIAS", "NCAS", "PCAS", "VSW", "VREF", "HOLD"])
    # PMOS tail, steered to the NMOS pair above VSW
    block.pmos("MTP", f"la_pbias{SIZES['ea_tail']}", "TP", "PBIAS", "VDD", SIZES["ea_tail"], **PUNIT)
    block.add("PP", "la_ea_ppair", "pair", ["FNA", "FNB", "INN", "INP", "TP", "TP"], ring=True,
              device=PHV, n=SIZES["ea_ppair_units"], w=10, l=1, rows=2)
    block.pmos("MSW", "la_ea_switch", "SW", "VSW", "TP", 16, w=5, l=1, b="TP")
    block.nmos("MSD", "la_ea_tail", "SW", "SW", "VSS", 2, w=5, l=2)
    block.nmos("MTN", "la_ea_tail", "TN", "SW", "VSS", 2, w=5, l=2)
    block.add("NP", "la_ea_npair", "pair", ["FPA", "FPB", "INN", "INP", "TN", "VSS"], ring=True,
              device=NHV, n=4, w=5, l=1, rows=2)

    # folded cascode into E
    block.pmos("MTA", "la_ea_top", "FPA", "PBIAS", "VDD", 12, **PUNIT)
    block.pmos("MTB", "la_ea_top", "FPB", "PBIAS", "VDD", 12, **PUNIT)
    block.pmos("MCA", "la_ea_pcas", "YA", "PCAS", "FPA", 2, w=10, l=SIZES["ea_cascode_l"])
    block.pmos("MCB", "la_ea_pcas", "E", "PCAS", "FPB", 2, w=10, l=SIZES["ea_cascode_l"])
    block.nmos("MNA", "la_ea_ncas", "YA", "NCAS", "FNA", 2, w=10, l=SIZES["ea_cascode_l"])
    block.nmos("MNB", "la_ea_ncas", "E", "NCAS", "FNB", 2, w=10, l=SIZES["ea_cascode_l"])
    block.nmos("MBA", "la_ea_bottom", "FNA", "YA", "VSS", SIZES["ea_bottom"][0], w=5, l=SIZES["ea_bottom"][1])
    block.nmos("MBB", "la_ea_bottom", "FNB", "YA", "VSS", SIZES["ea_bottom"][0], w=5, l=SIZES["ea_bottom"][1])

    # while the gates are held the loop is open and E would run to a rail, so it is held at VREF, where
    # both drivers stand balanced at the release
    block.nmos("MHE", "la_hold_e", "E", "HOLD", "VREF", 1, w=1, l=0.6)
    return block


def driver(parts, name, gate, tail_fingers, units):
    """A differential stage from E against VREF, with 1:3 mirrors pushing and pulling the power gate.

    XPUSH and XPULL are the inputs of the push mirror and of the turn-around;
    XOVER draws its correction from them.
    """
    side = name[-1].lower()
    hold = ["VDDP", "HOLDB"] if side == "p" else ["HOLD"]
    block = Block(parts, name, ["VDD", "VSS", "E", "VREF", gate, "XPUSH", "XPULL", "NBIAS", "NCASD", "PCASD", *hold])
    block.nmos("MT", f"la_drv{side}_tail", "T", "NBIAS", "VSS", tail_fingers, **NWIDE)
    block.add("PAIR", f"la_drv{side}_pair", "pair", ["XPUSH", "XPULL", "E", "VREF", "T", "VSS"], ring=True,
              device=NHV, n=4, w=10, l=1, rows=2)
    block.add("PUSH", f"la_drv{side}_push", "mirror", ["XPUSH", gate, "PCASD", "VDD", "VDD"],
              device=PHV, w=10, l=0.5, ratio=3, units=units, current_ma=1.0)
    block.add("TURN", f"la_drv{side}_turn", "mirror", ["XPULL", "N1", "PCASD", "VDD", "VDD"],
              device=PHV, w=10, l=0.5, ratio=1, units=units, current_ma=0.4)
    block.add("PULL", f"la_drv{side}_pull", "mirror", ["N1", gate, "NCASD", "VSS", "VSS"],
              device=NHV, w=10, l=1, ratio=3, units=units // 2, current_ma=1.0)

    # the hold switch takes the gate to its off rail while the bias is missing, against the mirrors' full
    # current at part bias
    if side == "p":
        block.pmos("MHOLD", "la_hold_p", gate, "HOLDB", "VDDP", 4, w=10, l=0.5, b="VDDP")
    else:
        block.nmos("MHOLD", "la_hold_n", gate, "HOLD", "VSS", 4, w=5, l=0.6)
    return block


def comp(parts):
    block = Block(parts, "COMP", ["E", "PG", "NG", "OUT"])
    block.add("CM1", "la_cm1", "cmim", ["E", "OUT"], side=SIZES["cm1_side"], pattern="AA", rows=2)
    block.add("CM2", "la_cm2", "cmim", ["PG", "OUT", "NG", "OUT"], side=SIZES["cm2_side"], pattern="ABBA", rows=2)
    return block


def power(parts):
    block = Block(parts, "POWER", ["VDDP", "VSS", "OUT", "PG", "NG", "PCG", "NCG", "XP", "SDP", "SXP",
                                   "XN", "SDN", "SXN"])
    block.add("MP", "la_power_p", "power", ["OUT", "PG", "PCG", "VDDP", "VDDP", "XP", "SDP", "SXP"], ring=True,
              device=PHV, nf=800, w=10, l=0.5, current_ma=100)
    block.add("MN", "la_power_n", "power", ["OUT", "NG", "NCG", "VSS", "VSS", "XN", "SDN", "SXN"], ring=True,
              device=NHV, nf=800, w=5, l=0.6, current_ma=100)
    return block


def sense(parts):
    block = Block(parts, "SENSE", ["VDD", "VSS", "XP", "SDP", "SXP", "XN", "SDN", "SXN", "NBIAS", "PBIAS",
                                   "GSP", "GSN"])
    # PMOS side: SX and X into an NMOS pair, the PMOS pass after SD into the receiving diode
    block.nmos("MTP", "la_nbias2", "TRP", "NBIAS", "VSS", 2, **NUNIT)
    block.add("PAIRP", "la_reg_npair", "pair", ["LP", "AP", "XP", "SXP", "TRP", "VSS"], ring=True,
              device=NHV, n=2, w=5, l=1)
    block.pmos("MLP1", "la_reg_pload", "LP", "LP", "VDD", 2, w=5, l=2)
    block.pmos("MLP2", "la_reg_pload", "AP", "LP", "VDD", 2, w=5, l=2)
    block.pmos("MPASSP", "la_pass_p", "GSP", "AP", "SDP", 8, w=10, l=0.5, b="SDP")
    block.nmos("MRP", "la_recv_n", "GSP", "GSP", "VSS", 8, w=10, l=SIZES["recv_l"])

    # the regulator's dominant pole. The pass device's source follows AP, so its gate loads AP very little,
    # and without this capacitor the loop crosses unity near 86 MHz beside the poles of LP and the sense
    # cascode, with no margin left at -40 C.
    block.add("CCP", "la_reg_cc", "cmim", ["AP", "VDD"], side=SIZES["reg_cc_side"], pattern="A", rows=1)

    # NMOS side: X and SX shifted up by PMOS followers into an NMOS pair, whose output reaches the pass gate
    # near VDD; the NMOS pass after SD feeds the receiving PMOS diode
    block.pmos("MFXB", "la_pbias1", "LX", "PBIAS", "VDD", 1, **PUNIT)
    block.pmos("MFX", "la_reg_follower", "VSS", "XN", "LX", 2, w=5, l=1, b="LX")
    block.pmos("MFSB", "la_pbias1", "LS", "PBIAS", "VDD", 1, **PUNIT)
    block.pmos("MFS", "la_reg_follower", "VSS", "SXN", "LS", 2, w=5, l=1, b="LS")
    block.nmos("MTN", "la_nbias2", "TRN", "NBIAS", "VSS", 2, **NUNIT)
    block.add("PAIRN", "la_reg_npair", "pair", ["LN", "AN", "LX", "LS", "TRN", "VSS"], ring=True,
              device=NHV, n=2, w=5, l=1)
    block.pmos("MLN1", "la_reg_pload", "LN", "LN", "VDD", 2, w=5, l=2)
    block.pmos("MLN2", "la_reg_pload", "AN", "LN", "VDD", 2, w=5, l=2)
    block.nmos("MPASSN", "la_pass_n", "GSN", "AN", "SDN", 8, w=10, l=0.5)
    block.pmos("MRN", "la_recv_p", "GSN", "GSN", "VDD", 16, w=10, l=SIZES["recv_l"])
    return block


def xover(parts):
    block = Block(parts, "XOVER", ["VDD", "VSS", "GSP", "GSN", "Q", "NBIAS", "PBIAS", "PUSHP", "PULLP", "PUSHN", "PULLN",
                                   "HOLD"])
    # the sensed currents, each clipped near 40 uA: a = min(Ip, 40u) on PA, b = min(In, 40u) on NB
    block.nmos("MAC", "la_recv_n", "CA", "GSP", "VSS", 8, w=10, l=SIZES["recv_l"])
    block.pmos("MCLP", "la_clip_p", "CA", "VCLP", "PA", 2, w=5, l=1)
    block.pmos("MPA", "la_xo_pdiode", "PA", "PA", "VDD", 4, w=5, l=1)
    block.pmos("MBC", "la_recv_p", "CB", "GSN", "VDD", 16, w=10, l=SIZES["recv_l"])
    block.nmos("MCLN", "la_clip_n", "CB", "VCLN", "NB", 2, w=5, l=1)
    block.nmos("MNB", "la_xo_ndiode", "NB", "NB", "VSS", 4, w=5, l=1)

    # clip levels: each a diode stack like the one it sets, at 40 uA
    block.pmos("MPAR", "la_xo_pdiode", "PAR", "PAR", "VDD", 4, w=5, l=1)
    block.pmos("MCLPR", "la_clip_p", "VCLP", "VCLP", "PAR", 2, w=5, l=1)
    block.nmos("MCLPB", "la_nbias16", "VCLP", "NBIAS", "VSS", 16, **NUNIT)
    block.pmos("MCLNB", "la_pbias16", "VCLN", "PBIAS", "VDD", 16, **PUNIT)
    block.nmos("MCLNR", "la_clip_n", "VCLN", "VCLN", "NBR", 2, w=5, l=1)
    block.nmos("MNBR", "la_xo_ndiode", "NBR", "NBR", "VSS", 4, w=5, l=1)

    # min(a, b) = a - max(0, a - b): the excess of a over b flows in D1
    block.pmos("MA1", "la_xo_pdiode", "M", "PA", "VDD", 4, w=5, l=1)
    block.nmos("MB1", "la_xo_ndiode", "M", "NB", "VSS", 4, w=5, l=1)
    block.nmos("MD1", "la_xo_ndiode", "M", "M", "VSS", 4, w=5, l=1)

    # Q takes a, the DAC reference and a bias, and gives back the excess; its diode carries bias + min - ref
    block.pmos("MA2", "la_xo_pdiode", "Q", "PA", "VDD", 4, w=5, l=1)
    block.nmos("MD2", "la_xo_ndiode", "Q", "M", "VSS", 4, w=5, l=1)
    block.pmos("MIB", "la_pbias8", "Q", "PBIAS", "VDD", 8, **PUNIT)
    block.nmos("MQ", "la_xo_ndiode", "Q", "Q", "VSS", 4, w=5, l=1)
    block.pmos("MIBR", "la_pbias8", "QR", "PBIAS", "VDD", 8, **PUNIT)
    block.nmos("MQR", "la_xo_ndiode", "QR", "QR", "VSS", 4, w=5, l=1)

    # integrating stage: Q against QR, integrated on CI, sets the gates of the reference side's copies, so a
    # standing current error at the gates is taken up here and not by an error of min - ref
    block.pmos("MIT", "la_pbias1", "TI", "PBIAS", "VDD", 1, **PUNIT)
    block.add("PAIRI", "la_xo_ipair", "pair", ["KI", "I", "QR", "Q", "TI", "TI"], ring=True,
              device=PHV, n=SIZES["xo_ipair"][0], w=SIZES["xo_ipair"][1], l=SIZES["xo_ipair"][2])
    block.nmos("MLI1", "la_xo_iload", "KI", "KI", "VSS", SIZES["xo_iload"][0], w=SIZES["xo_iload"][1],
               l=SIZES["xo_iload"][2])
    block.nmos("MLI2", "la_xo_iload", "I", "KI", "VSS", SIZES["xo_iload"][0], w=SIZES["xo_iload"][1],
               l=SIZES["xo_iload"][2])
    block.add("CI", "la_xo_ci", "cmim", ["I", "VSS"], side=SIZES["xo_ci_side"], pattern="A", rows=1)
    block.nmos("MIR", "la_xo_reset", "I", "HOLD", "VSS", 1, w=1, l=0.6)

    # into the drivers: the excess over the reference raises PG and lowers NG
    block.nmos("MXP", f"la_xo_inject{SIZES['xo_inject']}", "PUSHP", "Q", "VSS", SIZES["xo_inject"], w=5, l=1)
    block.nmos("MXN", f"la_xo_inject{SIZES['xo_inject']}", "PULLN", "Q", "VSS", SIZES["xo_inject"], w=5, l=1)
    fingers, width, length = SIZES["xo_iinject"]
    block.nmos("MXPR", "la_xo_iinject", "PULLP", "I", "VSS", fingers, w=width, l=length)
    block.nmos("MXNR", "la_xo_iinject", "PUSHN", "I", "VSS", fingers, w=width, l=length)

    # stack pull-off: past the clip the path through Q is fixed, so the smaller of the two sides' excesses
    # over 10 uA (a quarter of the clip, 4 mA in the stage) pulls both gates off as well. Each excess is
    # exactly zero under the clip, so at full load the off side keeps the branch shut whatever the on side
    # carries. The lower device copies its excess twice over, so that with equal excesses the upper one
    # keeps the headroom to carry its own.
    block.nmos("MSA", "la_xo_scopy_n", "EA", "GSP", "VSS", 2, w=10, l=SIZES["recv_l"])
    block.pmos("MTA", "la_pbias4", "EA", "PBIAS", "VDD", 4, **PUNIT)
    block.pmos("MEA", "la_xo_pdiode", "EA", "EA", "VDD", 4, w=5, l=1)
    block.pmos("MEA2", "la_xo_pdiode", "FA", "EA", "VDD", 4, w=5, l=1)
    block.nmos("MFA", "la_xo_ndiode", "FA", "FA", "VSS", 4, w=5, l=1)
    block.pmos("MSN", "la_xo_scopy_p", "EB", "GSN", "VDD", 4, w=10, l=SIZES["recv_l"])
    block.nmos("MTB", "la_nbias4", "EB", "NBIAS", "VSS", 4, **NUNIT)
    block.nmos("MEB", "la_xo_ndiode", "EB", "EB", "VSS", 4, w=5, l=1)
    stack = SIZES["xo_stack"]
    block.pmos("MSR", "la_xo_pdiode", "SR", "SR", "VDD", 4, w=5, l=1)
    block.nmos("MSP", "la_xo_ndiode", "SR", "FA", "SZ", 4, w=5, l=1)
    block.nmos("MSM", f"la_xo_stack{stack}", "SZ", "EB", "VSS", stack, w=5, l=1)
    block.pmos("MSRC", "la_xo_pdiode", "ST", "SR", "VDD", 4, w=5, l=1)
    block.nmos("MSD", "la_xo_ndiode", "ST", "ST", "VSS", 4, w=5, l=1)
    block.nmos("MXS", f"la_xo_stack{stack}", "PUSHP", "ST", "VSS", stack, w=5, l=1)
    block.nmos("MXSN", f"la_xo_stack{stack}", "PULLN", "ST", "VSS", stack, w=5, l=1)
    return block


def dac(parts):
    trims = [f"TRIM[{bit}]" for bit in range(4, -1, -1)]
    block = Block(parts, "DAC", ["VDD", "VSS", "Q", "IREF", *trims, "HOLDB"])
    block.nmos("MBASE", "la_dac_15", "Q", "IREF", "SB", 15, **DAC_UNIT)
    block.nmos("MSB", "la_dac_switch_15", "SB", "VDD", "VSS", 15, **DAC_SWITCH)
    for bit in range(5):
        units = 2 ** bit
        block.nmos(f"MBIT{bit}", f"la_dac_{units}", "Q", "IREF", f"S{bit}", units, **DAC_UNIT)
        block.nmos(f"MSW{bit}", f"la_dac_switch_{units}", f"S{bit}", f"TRIM[{bit}]", "VSS", units, **DAC_SWITCH)

    # soft start: while HOLD is asserted SS sits at VDD and MSS draws more than the top reference, which
    # MSP and MSQ give to Q. After the release SS falls through a slow pull-down until MSS is off, about
    # 4 us, so the reference seen at Q rises from below zero to the code's value. At rest SS sits at VSS
    # and MSQ only leaks, and no device stands in the units' gate line.
    slow_fall(block, "MSL", "SS", "HOLDB")
    block.nmos("MSS", "la_dac_soft", "SP", "SS", "VSS", 1, w=1, l=4)
    block.pmos("MSP", "la_dac_soft_mirror", "SP", "SP", "VDD", 2, w=5, l=1)
    block.pmos("MSQ", "la_dac_soft_mirror", "Q", "SP", "VDD", 2, w=5, l=1)
    return block


def flag(parts):
    block = Block(parts, "FLAG", ["VDD", "VSS", "GSP", "GSN", "DUTY"])
    # F is pulled high by the NMOS-side copy and low by the PMOS-side copy
    block.pmos("MFN", "la_recv_p", "F", "GSN", "VDD", 16, w=10, l=SIZES["recv_l"])
    block.nmos("MFP", "la_recv_n", "F", "GSP", "VSS", 8, w=10, l=SIZES["recv_l"])
    previous = "F"
    for stage, node in enumerate(("F1", "F2", "DUTY")):
        block.nmos(f"MIN{stage}", "la_inv_n", node, previous, "VSS", 1, w=2, l=0.6)
        block.pmos(f"MIP{stage}", "la_inv_p", node, previous, "VDD", 1, w=4, l=0.5)
        previous = node
    return block


def imon(parts):
    block = Block(parts, "IMON", ["VDD", "VSS", "GSP", "IMON", "PBIAS"])
    block.nmos("MC", "la_recv_n", "IM", "GSP", "VSS", 8, w=10, l=SIZES["recv_l"])
    block.add("MIR", "la_imon_mirror", "mirror", ["IM", "IMON", "PBIAS", "VDD", "VDD"],
              device=PHV, w=10, l=1, ratio=1, units=2, current_ma=1.0)
    return block


def blocks(parts):
    """Each block of the Topology table and its nets at the top."""
    trims = [f"TRIM[{bit}]" for bit in range(4, -1, -1)]
    made = {
        "BIAS": (bias(parts), ["VDD", "VSS", "IREF", "NBIAS", "PBIAS", "NCAS", "PCAS", "NCASD", "PCASD", "VREF",
                               "VSW", "PCG", "NCG", "HOLD", "HOLDB"]),
        "EA": (ea(parts), ["VDD", "VSS", "INP", "INN", "E", "PBIAS", "NCAS", "PCAS", "VSW", "VREF", "HOLD"]),
        "DRVP": (driver(parts, "DRVP", "PG", SIZES["drvp_tail"], SIZES["drvp_units"]),
                 ["VDD", "VSS", "E", "VREF", "PG", "PUSHP", "PULLP", "NBIAS", "NCASD", "PCASD", "VDDP", "HOLDB"]),
        "DRVN": (driver(parts, "DRVN", "NG", SIZES["drvn_tail"], SIZES["drvn_units"]),
                 ["VDD", "VSS", "E", "VREF", "NG", "PUSHN", "PULLN", "NBIAS", "NCASD", "PCASD", "HOLD"]),
        "COMP": (comp(parts), ["E", "PG", "NG", "OUT"]),
        "POWER": (power(parts), ["VDDP", "VSS", "OUT", "PG", "NG", "PCG", "NCG", "XP", "SDP", "SXP", "XN", "SDN",
                                 "SXN"]),
        "SENSE": (sense(parts), ["VDD", "VSS", "XP", "SDP", "SXP", "XN", "SDN", "SXN", "NBIAS", "PBIAS", "GSP",
                                 "GSN"]),
        "XOVER": (xover(parts), ["VDD", "VSS", "GSP", "GSN", "Q", "NBIAS", "PBIAS", "PUSHP", "PULLP", "PUSHN", "PULLN",
                                 "HOLD"]),
        "DAC": (dac(parts), ["VDD", "VSS", "Q", "IREF", *trims, "HOLDB"]),
        "FLAG": (flag(parts), ["VDD", "VSS", "GSP", "GSN", "DUTY"]),
        "IMON": (imon(parts), ["VDD", "VSS", "GSP", "IMON", "PBIAS"]),
    }
    return made


def linamp(parts=None, composition=blocks):
    """The linamp subcircuit: one instance of each block, with the top's ports in the order of the Pins table."""
    parts = Parts() if parts is None else parts
    made = composition(parts)
    missing = [name for name in BLOCKS if name not in made]
    if missing:
        raise NetlistError(f"linamp: block {', '.join(missing)} of the Topology table is left out")
    unknown = [name for name in made if name not in BLOCKS]
    if unknown:
        raise NetlistError(f"linamp: block {', '.join(unknown)} is not in the Topology table")
    top = Subckt("linamp", [name for name, _ in PINS])
    for name in BLOCKS:
        block, nets = made[name]
        if block.name != name:
            raise NetlistError(f"linamp: block {name} is built as {block.name}")
        try:
            top.instance(name, nets, block.subckt)
        except ValueError as error:
            raise NetlistError(f"linamp: block {name}: {error}") from None
    check(top)
    return top


def check(top):
    """The pins in the order of the Pins table, each joined to a block."""
    names = [name for name, _ in PINS]
    if top.ports != names:
        raise NetlistError(f"linamp: ports {' '.join(top.ports)} are not in the order of the Pins table "
                           f"({' '.join(names)})")
    used = {net for line in top.lines for net in line.split()[1:-1]}
    for name in names:
        if name not in used:
            raise NetlistError(f"linamp: pin {name} is joined to no block")


def devices(subckt):
    """The kit devices under a subcircuit, as (model, sizes) for each line, dummies included."""
    found = []
    for line in subckt.lines:
        words = line.split()
        child = next((child for child in subckt.children if child.name == words[-1]), None)
        if child is not None:
            found += devices(child)
        elif words[0].startswith("X"):
            model = next(word for word in words[1:] if "=" not in word and word.startswith(("sg13", "rppd", "cap_")))
            found.append((model, " ".join(word for word in words if "=" in word and not word.startswith("m="))))
    return found


def sizes_table(top):
    """The device sizes of every block, as a reStructuredText table."""
    lines = [
        ".. generated by designs/linamp/netlist.py --sizes; do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Part",
        "     - Cell",
        "     - Devices",
    ]
    blocks = {child.name: child for child in top.children}
    for line in top.lines:
        words = line.split()
        block = blocks[words[-1]]
        for part in block.lines:
            parts = part.split()
            cell = next(child for child in block.children if child.name == parts[-1])
            counted = {}
            for model, size in devices(cell):
                counted[(model, size)] = counted.get((model, size), 0) + 1
            text = "; ".join(f"{count} x {model} {size}" if count > 1 else f"{model} {size}"
                             for (model, size), count in counted.items())
            lines += [f"   * - {words[0][1:]}", f"     - {parts[0][1:]}", f"     - {cell.name}", f"     - {text}"]
    return "\n".join(lines) + "\n"


def write(folder):
    folder = Path(folder)
    top = linamp()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "linamp.spice").write_text(f"* linamp schematic, written by designs/linamp/netlist.py\n{top.text()}")
    (folder / "linamp.pins").write_text("".join(f"{name} {kind}\n" for name, kind in PINS))
    return top


if __name__ == "__main__":
    arguments = sys.argv[1:]
    table = None
    if len(arguments) == 3 and arguments[1] == "--sizes":
        table = arguments[2]
    elif len(arguments) != 1:
        sys.exit("usage: netlist.py FOLDER [--sizes TABLE]")
    try:
        top = write(arguments[0])
    except NetlistError as error:
        sys.exit(f"netlist.py: {error}")
    if table:
        Path(table).write_text(sizes_table(top))
