# ---------------------------------------------------------------------------
# compare.py -- sizer against the ring and trim benches
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

from bfd.sizing.equations import Prediction
from bfd.sizing.operating import SizingError

# A factor of two in period or step must fail
BOUND = 1.5
UNITS = 63


class ComparisonError(SizingError):
    """A predicted figure outside the bound around the bench figure."""


@dataclass(frozen=True)
class BenchFigures:
    corner:     str
    code0_mhz:  float
    code63_mhz: float
    source:     str

    @property
    def period(self) -> float:
        return 1e-6 / self.code0_mhz

    @property
    def step(self) -> float:
        """Mean relative period step over the codes from 0 to 63."""
        return (self.code0_mhz / self.code63_mhz - 1) / UNITS


# Ring A of the extracted and reduced bfd_osc. The step is the ring bench's
# mean step over all 63 units, from two transients at 50 ps.
RING_BENCH = "ring bench, signoff run of commit 96239e4, ring A, extracted and reduced netlist"
EXTRACTED = {
    "tt":      BenchFigures("tt",      158.84, 154.94, RING_BENCH),
    "ss_cold": BenchFigures("ss_cold", 113.83, 111.38, RING_BENCH),
    "ff_hot":  BenchFigures("ff_hot",  183.01, 178.03, RING_BENCH),
}

# Ring A of the same netlist in the trim bench: single periods read at 10 ps
# with the ring alone, at codes 0 and 63.
TRIM_BENCH = "trim bench, signoff sim at commit 16f3183, ring A, single periods at codes 0 and 63"
TRIM = {
    "tt":      BenchFigures("tt",      159.3133, 155.3640, TRIM_BENCH),
    "ss_cold": BenchFigures("ss_cold", 113.9329, 111.4859, TRIM_BENCH),
    "ff_hot":  BenchFigures("ff_hot",  183.9988, 178.9466, TRIM_BENCH),
}


def ratio_within(predicted: float, bench: float, bound: float = BOUND,
                 what: str = "figure") -> float:
    """Predicted over bench figure; outside 1/bound to bound raises."""
    for name, value in (("predicted", predicted), ("bench", bench), ("bound", bound)):
        if not (math.isfinite(value) and value > 0):
            raise ComparisonError(f"{what}: {name} value {value!r} is not positive and finite")
    if bound < 1:
        raise ComparisonError(f"{what}: bound {bound} is below 1")
    ratio = predicted / bench
    if not 1 / bound <= ratio <= bound:
        raise ComparisonError(f"{what}: predicted {predicted:.6g} is {ratio:.4f} times the "
                              f"bench figure {bench:.6g}, outside 1/{bound:g} to {bound:g}")
    return ratio


def compare(prediction: Prediction, figures: BenchFigures,
            bound: float = BOUND) -> dict[str, float]:
    """Ratios of period and step to the bench figures; either outside raises."""
    if prediction.point.corner.name != figures.corner:
        raise ComparisonError(f"prediction at {prediction.point.corner.name} set against "
                              f"bench figures of {figures.corner}")
    return {"period": ratio_within(prediction.period, figures.period, bound, "period"),
            "step":   ratio_within(prediction.step, figures.step, bound, "step")}
