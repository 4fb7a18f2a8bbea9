# ---------------------------------------------------------------------------
# grid.py -- both count streams against the closed forms over a grid
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math

import numpy as np

from bfd.model import closed_forms as closed
from bfd.model.counts import circuit_counts, count_statistics, reference_counts

DELTA_MU = (0.002, 0.004, 0.006, 0.008, 0.010)
SIGMA    = (0.0003, 0.0006, 0.0009, 0.0012)


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=100_000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    print(f"{args.samples} counts a stream and point, seed {args.seed}")
    print(f"{'Δμ':>7}{'σ':>8}{'1/Δμ':>8}{'Mean':>10}{'Mean-1/Δμ':>11}{'σ_G':>8}{'Eq. 11':>8}"
          f"{'Ratio':>8}{'Rounded':>9}{'C. mean':>10}{'-(1/Δμ-1)':>10}{'C. σ_G':>8}"
          f"{'C./eq.2':>9}{'Short':>7}")
    for delta_mu in DELTA_MU:
        for sigma in SIGMA:
            stream = count_statistics(reference_counts(delta_mu, sigma, args.samples, args.seed))
            counts = circuit_counts(delta_mu, sigma, args.samples, args.seed)
            circuit = count_statistics(counts)

            # Half beats taken at a chattering falling edge of the beat signal
            short = np.count_nonzero(counts < 0.75 * (1 / delta_mu - 1))
            spread = closed.sigma_g(delta_mu, sigma)
            rounded = math.sqrt(spread**2 + 1 / 12)
            print(f"{delta_mu:>7.3f}{sigma:>8.4f}{1 / delta_mu:>8.1f}{stream.mean:>10.3f}"
                  f"{stream.mean - 1 / delta_mu:>+11.3f}{stream.sigma_g:>8.3f}{spread:>8.3f}"
                  f"{stream.sigma_g / spread:>8.4f}{stream.sigma_g / rounded:>9.4f}"
                  f"{circuit.mean:>10.3f}{circuit.mean - (1 / delta_mu - 1):>+10.3f}"
                  f"{circuit.sigma_g:>8.3f}{circuit.sigma_g / stream.sigma_g:>9.4f}{short:>7}")


if __name__ == "__main__":
    main()
