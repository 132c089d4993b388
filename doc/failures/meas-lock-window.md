# Lock error read across two different windows

The first version of `lock_error_ppm` took the reference window ending at the
reference edge nearest the last divider edge, and checked only that enough
reference edges came before it. When the reference record stopped 96 reference
cycles early, the nearest edge was simply the last one, so the error was formed
from two windows that did not overlap in time and no error was raised. The
garbled-input case with a shortened reference list in `tests/test_lock.py`
showed it. The function now raises unless that reference edge lies within one
reference period of the last divider edge.
