# ---------------------------------------------------------------------------
# reference.py -- the model set beside the reference's published figures
# ---------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from bfd.model import closed_forms as closed
from bfd.model.counts import (bit_p1, check_samples, check_seed, circuit_counts,
                              count_statistics, reference_counts)

TITLE = ("Beat Frequency Detector based High-Speed True Random Number Generators: "
         "Statistical Modeling and Analysis")

# Operating points of the reference's figures: Δμ, σ
FIGURE_5  = (0.0028, 0.0006)
FIGURE_6  = (0.004, 0.0006)
FIGURE_7  = (0.0028, 0.0012)
FIGURE_10 = (0.00391, 0.0009)

DYNAMIC_RANGE = {"Fig. 5": (FIGURE_5, 34.6), "Fig. 6": (FIGURE_6, 20.3),
                 "Fig. 7": (FIGURE_7, 68.9), "Fig. 10": (FIGURE_10, 30.2)}

# Section 4.2.1 and section 4.3
SECOND_TERM     = 32.75
OPTIMUM_SIGMA   = 0.0006
OPTIMUM_SMOOTH  = 0.004768
OPTIMUM_FLOORED = 0.0050
OPTIMUM_BITS    = 2

# Table I, p1 of b8 down to b0
TABLE_I = {"Fig. 5":  (FIGURE_5,  (1, 0, 1, 0.8384, 0.1979, 0.4564, 0.5003, 0.4991, 0.4995)),
           "Fig. 10": (FIGURE_10, (0.5173, 0.4827, 0.4827, 0.4827, 0.4838, 0.4991, 0.4998,
                                   0.5007, 0.5005))}

# Table II, worst-case ε of b8 down to b0 for σ_G of 1 to 15
TABLE_II = {
    1:  (0.5, 0.5, 0.5, 0.5, 0.5, 0.4999, 0.4545, 0.1854, 0.0046),
    2:  (0.5, 0.5, 0.5, 0.5, 0.4999, 0.4545, 0.1854, 0.0046, 0),
    3:  (0.5, 0.5, 0.5, 0.5, 0.4923, 0.3176, 0.0397, 0, 0),
    4:  (0.5, 0.5, 0.5, 0.4999, 0.4545, 0.1854, 0.0046, 0, 0),
    5:  (0.5, 0.5, 0.5, 0.4986, 0.3904, 0.0926, 0.0003, 0, 0),
    6:  (0.5, 0.5, 0.5, 0.4923, 0.3176, 0.0397, 0, 0, 0),
    7:  (0.5, 0.5, 0.5, 0.4777, 0.2475, 0.0146, 0, 0, 0),
    8:  (0.5, 0.5, 0.4999, 0.4545, 0.1854, 0.0046, 0, 0, 0),
    9:  (0.5, 0.5, 0.4996, 0.4246, 0.1336, 0.0012, 0, 0, 0),
    10: (0.5, 0.5, 0.4986, 0.3904, 0.0926, 0.0003, 0, 0, 0),
    11: (0.5, 0.5, 0.4964, 0.3542, 0.0618, 0.0001, 0, 0, 0),
    12: (0.5, 0.5, 0.4923, 0.3176, 0.0397, 0, 0, 0, 0),
    13: (0.5, 0.5, 0.4862, 0.2816, 0.0245, 0, 0, 0, 0),
    14: (0.5, 0.4999, 0.4777, 0.2475, 0.0146, 0, 0, 0, 0),
    15: (0.5, 0.4999, 0.4671, 0.2153, 0.0083, 0, 0, 0, 0),
}
TABLE_BITS = tuple(range(8, -1, -1))

# Tolerances of the comparisons
RANGE_TOLERANCE   = 0.03        # relative, as for 6σ_G at Fig. 5
MEAN_TOLERANCE    = 1.0         # counts
P1_TOLERANCE      = 0.002       # four standard errors of p1 at 10^6 counts
TABLE_II_TOLERANCE = 0.0001     # one unit of the table's last digit

DEFAULT_SAMPLES         = 1_000_000
DEFAULT_CIRCUIT_SAMPLES = 200_000


# ---------------------------------------------------------------------------
# Comparisons
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    quantity:  str
    reference: float
    model:     float
    tolerance: float
    relative:  bool = False

    @property
    def difference(self) -> float:
        return self.model - self.reference

    @property
    def within(self) -> bool:
        allowed = self.tolerance * abs(self.reference) if self.relative else self.tolerance
        return abs(self.difference) <= allowed


@dataclass(frozen=True)
class BitRow:
    label:     str
    reference: tuple[float, ...]
    model:     tuple[float, ...]
    tolerance: float

    @property
    def differences(self) -> tuple[float, ...]:
        return tuple(m - r for m, r in zip(self.model, self.reference))

    @property
    def within(self) -> bool:
        return all(abs(d) <= self.tolerance for d in self.differences)


@dataclass(frozen=True)
class CircuitPoint:
    label:        str
    delta_mu:     float
    sigma:        float
    mean:         float
    sigma_g:      float
    reference_sigma_g: float
    p1:           tuple[float, ...]
    reference_p1: tuple[float, ...]


@dataclass(frozen=True)
class Report:
    samples:         int
    circuit_samples: int
    seed:            int
    scalars:         list[Comparison]
    table_i:         list[BitRow]
    table_ii:        list[BitRow]
    circuit:         list[CircuitPoint]

    @property
    def differences(self) -> int:
        rows = self.scalars + self.table_i + self.table_ii
        return sum(not row.within for row in rows)


def compare(samples=DEFAULT_SAMPLES, circuit_samples=DEFAULT_CIRCUIT_SAMPLES, seed=1) -> Report:
    """Every comparison with the reference, from seeded streams."""
    samples = check_samples(samples)
    circuit_samples = check_samples(circuit_samples)
    seed = check_seed(seed)

    streams = {name: reference_counts(*point, samples, seed)
               for name, (point, _) in DYNAMIC_RANGE.items()}
    stats = {name: count_statistics(counts) for name, counts in streams.items()}

    # Mean, spread and throughput
    scalars = [
        Comparison("Mean count, Fig. 5, equation-2 stream, against 1/Δμ",
                   closed.mean_count(FIGURE_5[0]), stats["Fig. 5"].mean, MEAN_TOLERANCE),
        Comparison("Second term of equation 7 times N", SECOND_TERM,
                   closed.mean_count_correction(*FIGURE_5), 0.005),
    ]
    for name, (point, published) in DYNAMIC_RANGE.items():
        scalars.append(Comparison(f"6σ_G, {name}, equation-2 stream", published,
                                  stats[name].six_sigma_g, RANGE_TOLERANCE, relative=True))
        scalars.append(Comparison(f"6σ_G, {name}, equation 11", published,
                                  6 * closed.sigma_g(*point), RANGE_TOLERANCE, relative=True))
    best, bits = closed.best_throughput(OPTIMUM_SIGMA)
    scalars += [
        Comparison("Optimum Δμ of equation 14 (equation 15)", OPTIMUM_SMOOTH,
                   closed.optimum_delta_mu(OPTIMUM_SIGMA), 5e-7),
        Comparison("Best Δμ of equation 13", OPTIMUM_FLOORED, best, 5e-5),
        Comparison("Unbiased bits at the best Δμ of equation 13", OPTIMUM_BITS, bits, 0),
    ]

    # Table I from the stream, and from a Gaussian centred on 1/Δμ
    table_i = []
    for name, (point, published) in TABLE_I.items():
        stream = tuple(bit_p1(streams[name], bit) for bit in TABLE_BITS)
        table_i.append(BitRow(f"{name}, equation-2 stream", published, stream, P1_TOLERANCE))
        centre = closed.mean_count(point[0])
        spread = closed.sigma_g(*point)
        gauss = tuple(0.5 + closed.bit_bias(centre, spread, bit) for bit in TABLE_BITS)
        table_i.append(BitRow(f"{name}, Gaussian at 1/Δμ", published, gauss, P1_TOLERANCE))

    # Table II from the worst-case Gaussian
    table_ii = [BitRow(f"σ_G = {spread}", published,
                       tuple(closed.worst_bias(spread, bit) for bit in TABLE_BITS),
                       TABLE_II_TOLERANCE)
                for spread, published in TABLE_II.items()]

    # The circuit's count at the same points
    circuit = []
    for name in ("Fig. 5", "Fig. 10"):
        point = DYNAMIC_RANGE[name][0]
        counts = circuit_counts(*point, circuit_samples, seed)
        own = count_statistics(counts)
        circuit.append(CircuitPoint(
            name, *point, own.mean, own.sigma_g, stats[name].sigma_g,
            tuple(bit_p1(counts, bit) for bit in (2, 1, 0)),
            tuple(bit_p1(streams[name], bit) for bit in (2, 1, 0))))

    return Report(samples, circuit_samples, seed, scalars, table_i, table_ii, circuit)


# ---------------------------------------------------------------------------
# Text of the report
# ---------------------------------------------------------------------------

def _verdict(within: bool) -> str:
    return "within" if within else "differs"


def _bits_line(label: str, values) -> str:
    return f"  {label:<40}" + "".join(f"{value:>9.4f}" for value in values)


def format_report(report: Report) -> str:
    lines = [f'Comparison with "{TITLE}"',
             f"Equation-2 stream: {report.samples} counts a point; circuit-definition "
             f"stream: {report.circuit_samples} counts a point; seed {report.seed}",
             ""]

    lines.append("1 Mean, dynamic range and throughput")
    lines.append(f"  {'Quantity':<54}{'Reference':>11}{'Model':>11}{'Difference':>12}"
                 f"{'Tolerance':>11}  Verdict")
    for row in report.scalars:
        tolerance = f"{row.tolerance:.0%}" if row.relative else f"{row.tolerance:g}"
        lines.append(f"  {row.quantity:<54}{row.reference:>11.6g}{row.model:>11.6g}"
                     f"{row.difference:>+12.4g}{tolerance:>11}  {_verdict(row.within)}")

    for title, rows in (("2 Table I, p1 of each bit", report.table_i),
                        ("3 Table II, worst-case bias ε of each bit", report.table_ii)):
        lines += ["", title, f"  {'':<40}" + "".join(f"{'b' + str(bit):>9}" for bit in TABLE_BITS)]
        for row in rows:
            lines.append(_bits_line(f"{row.label}, reference", row.reference))
            lines.append(_bits_line(f"{row.label}, model", row.model))
            lines.append(_bits_line(f"{row.label}, difference", row.differences)
                         + f"   ±{row.tolerance:g}  {_verdict(row.within)}")

    lines += ["", "4 Circuit-definition stream beside the equation-2 stream (no reference value)",
              f"  {'Point':<10}{'Δμ':>9}{'σ':>9}{'Mean':>10}{'1/Δμ - 1':>10}{'σ_G':>8}"
              f"{'σ_G eq. 2':>11}{'p1 b2':>9}{'p1 b1':>9}{'p1 b0':>9}   p1 b2 to b0, eq. 2"]
    for point in report.circuit:
        lines.append(f"  {point.label:<10}{point.delta_mu:>9.5f}{point.sigma:>9.4f}"
                     f"{point.mean:>10.3f}{1 / point.delta_mu - 1:>10.3f}{point.sigma_g:>8.3f}"
                     f"{point.reference_sigma_g:>11.3f}"
                     + "".join(f"{value:>9.4f}" for value in point.p1)
                     + "   " + " ".join(f"{value:.4f}" for value in point.reference_p1))

    lines += ["", f"Comparisons beyond their tolerance: {report.differences}"]
    return "\n".join(lines) + "\n"
