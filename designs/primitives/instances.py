import sys

from timpa.primitives import cascode_mirror, cc_pair, cmim_array, finger_array, guard_ring, power_array, rating_ma, \
    rppd_array
from timpa.primitives.cmim import least_side

# power-stage finger: 100 mA over 800 fingers
FINGER_MA = 0.125
# the wiring drop of a linamp power array, 0.25 ohm at 100 mA, which a minimum array holds at its own rating
WIRING_MV = 25
# output current of each mirror, for 10 uA into the bias mirrors
MIRROR_MA = {"min": 0.01, "1to1": 0.01, "1to4": 0.04}
# the smallest square MIM, in um
CMIM_LEAST = least_side() / 1000


def instances():
    cells = []
    for polarity, device, l_min, l_power, w_power, nf_power, ring in (
        ("n", "sg13_hv_nmos", 0.45, 0.6, 5, 5, "p"),
        ("p", "sg13_hv_pmos", 0.4, 0.5, 10, 8, "n"),
    ):
        prefix = f"{polarity}hv"
        cells.append(finger_array(f"{prefix}_min", device, nf=1, w=0.3, l=l_min))
        core = finger_array(f"{prefix}_min_core", device, nf=1, w=0.3, l=l_min, bulk=False)
        cells.append(guard_ring(core, ring, name=f"{prefix}_min_guard"))
        core = finger_array(f"{prefix}_10x10_core", device, nf=10, w=10, l=l_min, dummies=2, bulk=False)
        cells.append(guard_ring(core, ring, name=f"{prefix}_10x10_guard"))
        cells.append(finger_array(f"{prefix}_power", device, nf=nf_power, w=w_power, l=l_power, dummies=1,
                                  gate_ends=2, current_ma=FINGER_MA * nf_power))
    for polarity, device in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
        cells.append(finger_array(f"{polarity}lv_min", device, nf=1, w=0.3, l=0.13))

    # odd counts, long gates, wide rings and full ratings
    core = finger_array("nhv_odd_core", "sg13_hv_nmos", nf=3, w=2.35, l=1.0, dummies=3, bulk=False)
    cells.append(guard_ring(core, "p", name="nhv_odd_wide_ring", width=1.25, space=0.2))
    core = finger_array("phv_rated_core", "sg13_hv_pmos", nf=7, w=10, l=0.4, dummies=1, bulk=False,
                        current_ma=rating_ma("sg13_hv_pmos", 7, 10, 0.4))
    cells.append(guard_ring(core, "n", name="phv_rated_guard", width=0.5))
    cells.append(finger_array("nlv_rated", "sg13_lv_nmos", nf=2, w=0.64, l=0.135, gate_ends=2,
                              current_ma=rating_ma("sg13_lv_nmos", 2, 0.64, 0.135)))
    core = finger_array("plv_long_core", "sg13_lv_pmos", nf=4, w=1.0, l=2.0, dummies=2, gate_ends=2, bulk=False)
    cells.append(guard_ring(core, "n", name="plv_long_guard", width=0.5))

    # buses wider than the slit-free 30 um, in two and three strips
    core = finger_array("phv_70ma_core", "sg13_hv_pmos", nf=120, w=10, l=0.5, dummies=1, gate_ends=2, bulk=False,
                        current_ma=70)
    cells.append(guard_ring(core, "n", name="phv_70ma_guard"))
    cells.append(finger_array("nhv_150ma", "sg13_hv_nmos", nf=220, w=5, l=0.6, dummies=1, gate_ends=2, current_ma=150))

    # power arrays: the smallest legal ones and the linamp output devices
    for polarity, device, l_min, rating, ring in (("n", "sg13_hv_nmos", 0.45, 0.1, "p"), ("p", "sg13_hv_pmos", 0.4, 0.04, "n")):
        core = power_array(f"{polarity}hv_array_min_core", device, nf=8, w=0.3, l=l_min, current_ma=rating, ratio=1,
                           wiring_ohm=WIRING_MV / rating)
        cells.append(guard_ring(core, ring, name=f"{polarity}hv_array_min"))
    core = power_array("phv_array_100ma_core", "sg13_hv_pmos", nf=800, w=10, l=0.5, current_ma=100)
    cells.append(guard_ring(core, "n", name="phv_array_100ma"))
    core = power_array("nhv_array_100ma_core", "sg13_hv_nmos", nf=800, w=5, l=0.6, current_ma=100)
    cells.append(guard_ring(core, "p", name="nhv_array_100ma"))

    # pairs and mirrors: the smallest legal ones, the linamp input pairs of 40 um2 a device and the bias mirrors
    for polarity, device, l_min, ring in (("n", "sg13_hv_nmos", 0.45, "p"), ("p", "sg13_hv_pmos", 0.4, "n")):
        prefix = f"{polarity}hv"
        cells.append(guard_ring(cc_pair(f"{prefix}_pair_min_core", device, n=2, w=0.3, l=l_min), ring,
                                name=f"{prefix}_pair_min"))
        cells.append(guard_ring(cc_pair(f"{prefix}_pair_linamp_core", device, n=4, w=5, l=1, rows=2), ring,
                                name=f"{prefix}_pair_linamp"))
        cells.append(cascode_mirror(f"{prefix}_mirror_min", device, w=0.3, l=l_min, ratio=2,
                                    current_ma=MIRROR_MA["min"]))
        cells.append(cascode_mirror(f"{prefix}_mirror_1to1", device, w=1, l=2, ratio=1, units=2,
                                    current_ma=MIRROR_MA["1to1"]))
        cells.append(cascode_mirror(f"{prefix}_mirror_1to4", device, w=2, l=2, ratio=4,
                                    current_ma=MIRROR_MA["1to4"]))

    # passives: the smallest legal arrays, a 1:4 bias divider, Cm1, the two Cm2 and a 1:2 pair of sections
    cells.append(rppd_array("rppd_min", w=0.5, l=0.5, pattern="ABA", space=0.24))
    cells.append(rppd_array("rppd_1to4", w=2, l=10, pattern="BBABB"))
    cells.append(cmim_array("cmim_min", side=CMIM_LEAST, pattern="A"))
    cells.append(cmim_array("cmim_2p", side=18.2, pattern="AA", rows=2))
    cells.append(cmim_array("cmim_2x4p", side=25.8, pattern="ABBA", rows=2))
    cells.append(cmim_array("cmim_1to2", side=10, pattern="BAB", rows=2))
    return cells


def main(folder):
    for cell in instances():
        cell.write(folder)


if __name__ == "__main__":
    main(sys.argv[1])
