from timpa.primitives.cmim import cmim_array
from timpa.primitives.finger import finger_array, rating_ma
from timpa.primitives.guard import guard_ring
from timpa.primitives.mirror import cascode_mirror
from timpa.primitives.pair import cc_pair
from timpa.primitives.power import power_array
from timpa.primitives.rppd import rppd_array

__all__ = ["cascode_mirror", "cc_pair", "cmim_array", "finger_array", "guard_ring", "power_array", "rating_ma", "rppd_array"]
