# ============================================================================
# cap_checker.py: 4 against 4 in a checkerboard, without dummies
# ============================================================================

from goose_bias.primitives.cap_array import CapArray, Group

PARAMS = CapArray(name="cap_checker", side_um=4.0, rows=2, columns=4,
                  groups=(Group("CA", units=4, top="TA"), Group("CB", units=4, top="TB")))
