from timpa.primitives.finger import finger_array, rating_ma
from timpa.primitives.guard import guard_ring

__all__ = ["finger_array", "guard_ring", "rating_ma"]
