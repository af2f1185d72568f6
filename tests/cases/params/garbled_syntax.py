# ============================================================================
# garbled_syntax.py: parameter module that does not parse
# ============================================================================

from goose_bias.primitives.mirror_array import MirrorArray

PARAMS = MirrorArray(name="garbled_syntax", bits=3, rows=1,
