from timpa.primitives.finger import finger_array, rating_ma
from timpa.primitives.guard import guard_ring
from timpa.primitives.power import power_array

__all__ = ["finger_array", "guard_ring", "power_array", "rating_ma"]
