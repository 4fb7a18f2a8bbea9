# ---------------------------------------------------------------------------
# __init__.py -- statistical model of the BFD count
# ---------------------------------------------------------------------------

from bfd.model.counts import (COUNTER_BITS, ModelError, bit_p1, circuit_counts,
                              count_statistics, reference_counts)

__all__ = ["COUNTER_BITS", "ModelError", "bit_p1", "circuit_counts", "count_statistics",
           "reference_counts"]
