# ---------------------------------------------------------------------------
# __init__.py -- equation sizer of the ring pair
# ---------------------------------------------------------------------------

from bfd.sizing.compare import (BOUND, EXTRACTED, TRIM, BenchFigures, ComparisonError, compare,
                                ratio_within)
from bfd.sizing.equations import (Prediction, fitted_factor, node_capacitance, predict,
                                  predict_from, ring_period, stage_delay, trim_step)
from bfd.sizing.operating import (CORNERS, Corner, OperatingPoint, SizingError, corner_named,
                                  operating_point)

__all__ = ["BOUND", "CORNERS", "EXTRACTED", "BenchFigures", "ComparisonError", "Corner",
           "OperatingPoint", "Prediction", "SizingError", "TRIM", "compare", "corner_named",
           "fitted_factor", "node_capacitance", "operating_point", "predict", "predict_from",
           "ratio_within", "ring_period", "stage_delay", "trim_step"]
