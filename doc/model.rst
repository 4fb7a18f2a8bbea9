Count model
===========

1 Design
--------

The statistics of the block's count come from seeded models in ``bfd/model/``.
Both rings have Gaussian periods with a common σ, in units of ring B's mean
period. Ring B has a mean period of 1 and ring A of 1 - Δμ, so ring A is the
faster ring. Two streams of counts are drawn from these periods.

The equation-2 stream follows "Beat Frequency Detector based High-Speed True
Random Number Generators: Statistical Modeling and Analysis", section 4.1. A
count is the first n at which ring A has completed one period more than ring B,
that is TA_1 + ... + TA_n < TB_1 + ... + TB_(n-1), and every count starts with
both rings aligned, so the counts are independent. This stream serves the
comparisons with the reference.

The circuit-definition stream counts as the block does (plan, section 1.3).
The rising edges of ring B sample ring A, whose edges alternate between rising
and falling with half-periods of mean (1 - Δμ)/2 and σ/√2. Two more flops
resolve the sample. A high sample after three low ones is a beat, the counter
counts ring B periods between beats and saturates at 1023, a beat less than 8
periods after the last restart is ignored, and the first beat only arms the
counter. The phase carries over from beat to beat. Its mean is 1/Δμ - 1, where
the equation-2 stream gives about 1/Δμ + 1/2, so the operating-point figures of
later benches (six_sigma_g, bit_bias and the datasheet's count statistics) are
taken from this stream.

The closed forms of the reference (equations 6 to 15) and the worst-case bit
bias of its Table II are written out in ``bfd/model/closed_forms.py``, and the
post-processing algebra of its section 4.4 is derived in SymPy in
``bfd/model/postprocess.py``.

2 Count streams
---------------

The equation-2 stream is drawn as a matrix of periods, up to 4,096 counts at a
time and fewer where counts are long, so that no array holds more than about
4 million periods.
A count cannot end long before 1/Δμ, so the first periods of each ring are drawn
as one Gaussian sum, which is exact for Gaussian periods. The difference
X_n = TB_1 + ... + TB_(n-1) - TA_1 - ... - TA_n is N(n·Δμ - 1, (2n - 1)·σ²),
and P(X_n > 0) rises with n, so n·P(X_n > 0) bounds the chance that a count
ends at n or earlier. The sums cover the largest n for which that bound is at
most 1e-12 (315 of 357 periods at Δμ = 0.28 % and σ = 0.0006). A count that
has not ended at the end of its block goes on from its own sums, never from a
fresh draw.

The circuit-definition stream is drawn in chunks of 65,536 ring B edges. Ring A's
edges, the last three samples and the counter's last restart carry over from
chunk to chunk, and the time origin moves to the last ring B edge of each chunk
to keep the resolution of the edge times. A clock-to-data skew and a sampling
aperture, in which a sample resolves to a seeded random bit, can be set. Both
are zero unless given, and neither moves the mean count. The two resolving
flops delay every beat by the same two periods, so they move no count in the
stream. They matter only for the first interval after arming, which the stream
does not report. A stream that captures no count in 16 mean beats and one
chunk of edges is refused rather than waited on.

The inputs that the streams refuse are listed below. Each refusal raises
``ModelError`` with the reason, and ``bfd model`` then prints the reason and
no table, and exits with status 2.

=================== =========================================================
Input               Refused when
=================== =========================================================
Δμ                  not a finite number, zero or below, above 0.1 (where the
                    mean count falls to the guard of 8, and past 1/7 no beat
                    has three low samples), or below 1/4,096 (four times the
                    counter's range)
σ                   not a finite number, negative, or above 0.05
samples, seed       not a whole number, samples below 1, seed below 0
bit                 not a whole number, or outside 0 to 9 (the 10-bit counter)
counts              empty, not whole numbers, below 1, or fewer than two for σ_G
skew, aperture      outside ±0.5, or outside 0 to 0.5 of a period
bits, block         a value other than 0 and 1, a block below 2 or above 64
ε                   not a finite number inside -1/2 to 1/2
=================== =========================================================

3 Closed forms against the streams
----------------------------------

The tests of ``tests/test_model.py`` hold the closed forms against the
equation-2 stream at every point of a grid of Δμ from 0.2 to 1 % in steps of
0.2 % and σ of 0.0003, 0.0006, 0.0009 and 0.0012, with 20,000 counts a point.
Their tolerances are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Form
     - Tolerance
     - Reason
   * - E(N) = 1/Δμ (equation 8)
     - above 1/Δμ by 0 to 1 count, with four standard errors either way
     - the count rounds the crossing up to the next whole period
   * - σ_G = √2·σ/Δμ^1.5 (equation 11)
     - 3 % where equation 11 gives σ_G of 2 or more
     - sampling error of 0.5 % at 20,000 counts
   * - σ_G below 2
     - 5 % of √(σ_G² + 1/12)
     - few counts are taken, so rounding adds its 1/12 to the variance
   * - 6σ_G = 34.6 at Δμ = 0.28 % and σ = 0.0006
     - 3 %, with 200,000 counts
     - bound of the plan (section 3)
   * - Unbiased bits (equation 12)
     - equal to the worst-case count of bits with ε ≤ 0.0009, or one less within 0.5 % above a boundary of equation 12
     - equation 12 places each boundary 0.27 % below the worst-case one
   * - Optimum (equation 15)
     - 0.01 % of the peak of equation 14 on a grid of 20,001 points, and 0.004768 within 5e-7 at σ = 0.0006
     - the grid's resolution, and the reference's last digit
   * - Circuit stream mean
     - 0.2 counts of 1/Δμ - 1 at Δμ = 0.2, 0.28 and 0.5 %, σ = 0.0006
     - resolves the 1.5-count gap between the two count definitions
   * - Circuit stream σ_G
     - 3 % of the equation-2 stream at the same points
     - rounding adds 1/6 to the variance of the circuit's count and 1/12 to equation 2's

The table below was printed by ``python3 studies/model/grid.py`` with 100,000
counts a stream and point, in 44 s on one core. Ratio is the stream's σ_G over
equation 11, and Rounded is the same over √(σ_G² + 1/12). The columns headed
C. belong to the circuit-definition stream, and Short counts its counts below
three quarters of 1/Δμ - 1.

.. code-block:: text

   100000 counts a stream and point, seed 1
        Δμ       σ    1/Δμ      Mean  Mean-1/Δμ     σ_G  Eq. 11   Ratio  Rounded   C. mean -(1/Δμ-1)  C. σ_G  C./eq.2  Short
     0.002  0.0003   500.0   500.537     +0.537   4.756   4.743  1.0026   1.0008   498.993    -0.007   4.771   1.0031      0
     0.002  0.0006   500.0   500.566     +0.566   9.504   9.487  1.0019   1.0014   498.987    -0.013   9.519   1.0015      0
     0.002  0.0009   500.0   500.638     +0.638  14.182  14.230  0.9966   0.9964   498.820    -0.180  15.592   1.0995     64
     0.002  0.0012   500.0   500.830     +0.830  18.953  18.974  0.9989   0.9988   497.096    -1.904  28.917   1.5257    735
     0.004  0.0003   250.0   250.506     +0.506   1.700   1.677  1.0136   0.9989   249.003    +0.003   1.727   1.0157      0
     0.004  0.0006   250.0   250.539     +0.539   3.371   3.354  1.0050   1.0013   249.006    +0.006   3.387   1.0048      0
     0.004  0.0009   250.0   250.553     +0.553   5.037   5.031  1.0013   0.9996   249.009    +0.009   5.044   1.0012      0
     0.004  0.0012   250.0   250.604     +0.604   6.689   6.708  0.9971   0.9962   249.012    +0.012   6.721   1.0048      0
     0.006  0.0003   166.7   167.171     +0.504   0.955   0.913  1.0461   0.9975   165.670    +0.003   1.001   1.0483      0
     0.006  0.0006   166.7   167.173     +0.506   1.843   1.826  1.0095   0.9971   165.673    +0.006   1.871   1.0151      0
     0.006  0.0009   166.7   167.183     +0.517   2.756   2.739  1.0062   1.0007   165.676    +0.009   2.770   1.0051      0
     0.006  0.0012   166.7   167.210     +0.544   3.663   3.651  1.0031   1.0000   165.679    +0.012   3.676   1.0036      0
     0.008  0.0003   125.0   125.500     +0.500   0.658   0.593  1.1097   0.9978   124.001    +0.001   0.717   1.0903      0
     0.008  0.0006   125.0   125.504     +0.504   1.214   1.186  1.0239   0.9948   124.001    +0.001   1.257   1.0352      0
     0.008  0.0009   125.0   125.510     +0.510   1.796   1.779  1.0099   0.9969   124.002    +0.002   1.826   1.0166      0
     0.008  0.0012   125.0   125.525     +0.525   2.384   2.372  1.0052   0.9978   124.003    +0.003   2.405   1.0090      0
     0.010  0.0003   100.0   100.500     +0.500   0.535   0.424  1.2617   1.0431    99.001    +0.001   0.584   1.0919      0
     0.010  0.0006   100.0   100.506     +0.506   0.894   0.849  1.0537   0.9976    99.003    +0.003   0.939   1.0505      0
     0.010  0.0009   100.0   100.511     +0.511   1.299   1.273  1.0206   0.9953    99.004    +0.004   1.336   1.0287      0
     0.010  0.0012   100.0   100.516     +0.516   1.717   1.697  1.0118   0.9975    99.006    +0.006   1.743   1.0149      0

The mean of the equation-2 stream lies 0.50 to 0.83 counts above 1/Δμ at every
point, the half count of rounding and a small rise with σ/Δμ. Equation 11
holds within 0.7 % wherever it gives σ_G of 2 or more. The rounding-corrected
form √(σ_G² + 1/12) holds within 0.6 % at every point but Δμ = 1 % and
σ = 0.0003 (4.3 %), where nearly every count is 100 or 101.

The circuit-definition stream has its mean within 0.013 counts of 1/Δμ - 1 at
every point where σ/Δμ is 0.3 or less. Its σ_G lies within 1.6 % of the
equation-2 stream's wherever that is 1.7 or more, and up to 9 % above it at
smaller spreads, where the rounding variance of the circuit's count (1/6,
since the phase carries over) outweighs that of equation 2 (1/12). At
Δμ = 0.2 % with σ of 0.0009 and 0.0012 (σ/Δμ of 0.45 and 0.6) the mean falls by
0.18 and 1.90 counts and σ_G rises by 10 and 53 %. There the phase of ring A
against ring B steps back often enough that the beat signal chatters for more
than three samples at its falling edge, and the three-low rule takes a half
beat near a count of 250 (64 and 735 of 100,000 counts, and none at
σ/Δμ = 0.3). The block works at a period jitter σ/T near 1.5e-4 and Δμ near
0.37 %, a ratio of 0.04, so the rule holds there with a wide margin. A test
keeps this behaviour in view
(``test_circuit_falling_edge_chatter_passes_the_three_low_rule``).

Each count stream is also checked against hand-calculated cases. Without
jitter, the equation-2 stream gives 257 at Δμ = 1/256 and 334 at Δμ = 0.3 %,
and the circuit-definition stream gives 255, a mix of 332 and 333 with mean
1/Δμ - 1, 14 where beats 7 periods apart fall under the guard of 8, and 1023
past the counter's range. The circuit-definition stream also agrees with an
edge-by-edge loop written in the test, at Δμ = 1 % and σ = 0.003, within four
standard errors of the mean and 6 % of σ_G. Fed from the same seeded streams as
the model, one draw at a time on absolute times, that loop gives the same
counts, count for count, with chunks of 3, 7, 100 and 65,536 edges at
three points, so no beat, low sample or ring A edge is lost or doubled at a
chunk boundary. The worst-case bias of b0 agrees
with its leading Fourier term (2/π)·exp(-π²σ_G²/2) within 1 % for σ_G of 1 to 2.

4 Comparison with the reference
-------------------------------

The comparison below was printed by ``bfd model`` (seed 1, NumPy 2.4.6), in
25 s on one core. The equation-2 stream has 1,000,000 counts a point, so a p1
has a standard error of 0.0005, and the circuit-definition stream has 200,000.
Each figure is printed beside the reference's value with its difference and
the tolerance of its comparison. These comparisons are printed, not gated.

.. code-block:: text

   Comparison with "Beat Frequency Detector based High-Speed True Random Number Generators: Statistical Modeling and Analysis"
   Equation-2 stream: 1000000 counts a point; circuit-definition stream: 200000 counts a point; seed 1

   1 Mean, dynamic range and throughput
     Quantity                                                Reference      Model  Difference  Tolerance  Verdict
     Mean count, Fig. 5, equation-2 stream, against 1/Δμ       357.143    357.689      +0.546          1  within
     Second term of equation 7 times N                           32.75    32.7529   +0.002915      0.005  within
     6σ_G, Fig. 5, equation-2 stream                              34.6    34.4141     -0.1859         3%  within
     6σ_G, Fig. 5, equation 11                                    34.6    34.3622     -0.2378         3%  within
     6σ_G, Fig. 6, equation-2 stream                              20.3    20.1902     -0.1098         3%  within
     6σ_G, Fig. 6, equation 11                                    20.3    20.1246     -0.1754         3%  within
     6σ_G, Fig. 7, equation-2 stream                              68.9    68.7734     -0.1266         3%  within
     6σ_G, Fig. 7, equation 11                                    68.9    68.7243     -0.1757         3%  within
     6σ_G, Fig. 10, equation-2 stream                             30.2    31.2627      +1.063         3%  differs
     6σ_G, Fig. 10, equation 11                                   30.2    31.2352      +1.035         3%  differs
     Optimum Δμ of equation 14 (equation 15)                  0.004768 0.00476838  +3.829e-07      5e-07  within
     Best Δμ of equation 13                                      0.005  0.0051439  +0.0001439      5e-05  differs
     Unbiased bits at the best Δμ of equation 13                     2          2          +0          0  within

   2 Table I, p1 of each bit
                                                    b8       b7       b6       b5       b4       b3       b2       b1       b0
     Fig. 5, equation-2 stream, reference       1.0000   0.0000   1.0000   0.8384   0.1979   0.4564   0.5003   0.4991   0.4995
     Fig. 5, equation-2 stream, model           1.0000   0.0000   1.0000   0.8606   0.1842   0.4632   0.4990   0.5002   0.4996
     Fig. 5, equation-2 stream, difference      0.0000   0.0000  -0.0000   0.0222  -0.0137   0.0068  -0.0013   0.0011   0.0001   ±0.002  differs
     Fig. 5, Gaussian at 1/Δμ, reference        1.0000   0.0000   1.0000   0.8384   0.1979   0.4564   0.5003   0.4991   0.4995
     Fig. 5, Gaussian at 1/Δμ, model            1.0000   0.0000   1.0000   0.8378   0.1974   0.4594   0.5000   0.5000   0.5000
     Fig. 5, Gaussian at 1/Δμ, difference      -0.0000   0.0000  -0.0000  -0.0006  -0.0005   0.0030  -0.0003   0.0009   0.0005   ±0.002  differs
     Fig. 10, equation-2 stream, reference      0.5173   0.4827   0.4827   0.4827   0.4838   0.4991   0.4998   0.5007   0.5005
     Fig. 10, equation-2 stream, model          0.5573   0.4427   0.4427   0.4427   0.4445   0.4822   0.5004   0.5000   0.4996
     Fig. 10, equation-2 stream, difference     0.0400  -0.0400  -0.0400  -0.0400  -0.0393  -0.0169   0.0006  -0.0007  -0.0009   ±0.002  differs
     Fig. 10, Gaussian at 1/Δμ, reference       0.5173   0.4827   0.4827   0.4827   0.4838   0.4991   0.4998   0.5007   0.5005
     Fig. 10, Gaussian at 1/Δμ, model           0.5195   0.4805   0.4805   0.4805   0.4809   0.4921   0.5000   0.5000   0.5000
     Fig. 10, Gaussian at 1/Δμ, difference      0.0022  -0.0022  -0.0022  -0.0022  -0.0029  -0.0070   0.0002  -0.0007  -0.0005   ±0.002  differs

   3 Table II, worst-case bias ε of each bit
                                                    b8       b7       b6       b5       b4       b3       b2       b1       b0
     σ_G = 1, reference                         0.5000   0.5000   0.5000   0.5000   0.5000   0.4999   0.4545   0.1854   0.0046
     σ_G = 1, model                             0.5000   0.5000   0.5000   0.5000   0.5000   0.4999   0.4545   0.1854   0.0046
     σ_G = 1, difference                        0.0000   0.0000   0.0000   0.0000  -0.0000   0.0000  -0.0000  -0.0000  -0.0000   ±0.0001  within
     σ_G = 2, reference                         0.5000   0.5000   0.5000   0.5000   0.4999   0.4545   0.1854   0.0046   0.0000
     σ_G = 2, model                             0.5000   0.5000   0.5000   0.5000   0.4999   0.4545   0.1854   0.0046   0.0000
     σ_G = 2, difference                        0.0000   0.0000   0.0000  -0.0000   0.0000  -0.0000  -0.0000  -0.0000   0.0000   ±0.0001  within
     σ_G = 3, reference                         0.5000   0.5000   0.5000   0.5000   0.4923   0.3176   0.0397   0.0000   0.0000
     σ_G = 3, model                             0.5000   0.5000   0.5000   0.5000   0.4923   0.3176   0.0397   0.0000   0.0000
     σ_G = 3, difference                        0.0000   0.0000   0.0000  -0.0000   0.0000   0.0000  -0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 4, reference                         0.5000   0.5000   0.5000   0.4999   0.4545   0.1854   0.0046   0.0000   0.0000
     σ_G = 4, model                             0.5000   0.5000   0.5000   0.4999   0.4545   0.1854   0.0046   0.0000   0.0000
     σ_G = 4, difference                        0.0000   0.0000  -0.0000   0.0000  -0.0000  -0.0000  -0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 5, reference                         0.5000   0.5000   0.5000   0.4986   0.3904   0.0926   0.0003   0.0000   0.0000
     σ_G = 5, model                             0.5000   0.5000   0.5000   0.4986   0.3904   0.0926   0.0003   0.0000   0.0000
     σ_G = 5, difference                       -0.0000  -0.0000  -0.0000   0.0000   0.0000   0.0000  -0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 6, reference                         0.5000   0.5000   0.5000   0.4923   0.3176   0.0397   0.0000   0.0000   0.0000
     σ_G = 6, model                             0.5000   0.5000   0.5000   0.4923   0.3176   0.0397   0.0000   0.0000   0.0000
     σ_G = 6, difference                        0.0000   0.0000  -0.0000   0.0000   0.0000  -0.0000   0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 7, reference                         0.5000   0.5000   0.5000   0.4777   0.2475   0.0146   0.0000   0.0000   0.0000
     σ_G = 7, model                             0.5000   0.5000   0.5000   0.4777   0.2475   0.0146   0.0000   0.0000   0.0000
     σ_G = 7, difference                        0.0000   0.0000  -0.0000   0.0000   0.0000  -0.0000   0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 8, reference                         0.5000   0.5000   0.4999   0.4545   0.1854   0.0046   0.0000   0.0000   0.0000
     σ_G = 8, model                             0.5000   0.5000   0.4999   0.4545   0.1854   0.0046   0.0000   0.0000   0.0000
     σ_G = 8, difference                       -0.0000  -0.0000   0.0000  -0.0000  -0.0000  -0.0000   0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 9, reference                         0.5000   0.5000   0.4996   0.4246   0.1336   0.0012   0.0000   0.0000   0.0000
     σ_G = 9, model                             0.5000   0.5000   0.4996   0.4246   0.1336   0.0012   0.0000   0.0000   0.0000
     σ_G = 9, difference                        0.0000  -0.0000   0.0000  -0.0000  -0.0000   0.0000   0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 10, reference                        0.5000   0.5000   0.4986   0.3904   0.0926   0.0003   0.0000   0.0000   0.0000
     σ_G = 10, model                            0.5000   0.5000   0.4986   0.3904   0.0926   0.0003   0.0000   0.0000   0.0000
     σ_G = 10, difference                       0.0000  -0.0000   0.0000   0.0000   0.0000  -0.0000   0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 11, reference                        0.5000   0.5000   0.4964   0.3542   0.0618   0.0001   0.0000   0.0000   0.0000
     σ_G = 11, model                            0.5000   0.5000   0.4964   0.3542   0.0618   0.0001   0.0000   0.0000   0.0000
     σ_G = 11, difference                       0.0000  -0.0000  -0.0000   0.0000  -0.0000  -0.0000   0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 12, reference                        0.5000   0.5000   0.4923   0.3176   0.0397   0.0000   0.0000   0.0000   0.0000
     σ_G = 12, model                            0.5000   0.5000   0.4923   0.3176   0.0397   0.0000   0.0000   0.0000   0.0000
     σ_G = 12, difference                      -0.0000  -0.0000   0.0000   0.0000  -0.0000   0.0000   0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 13, reference                        0.5000   0.5000   0.4862   0.2816   0.0245   0.0000   0.0000   0.0000   0.0000
     σ_G = 13, model                            0.5000   0.5000   0.4862   0.2818   0.0245   0.0000   0.0000   0.0000   0.0000
     σ_G = 13, difference                       0.0000  -0.0000  -0.0000   0.0002  -0.0000   0.0000   0.0000   0.0000   0.0000   ±0.0001  differs
     σ_G = 14, reference                        0.5000   0.4999   0.4777   0.2475   0.0146   0.0000   0.0000   0.0000   0.0000
     σ_G = 14, model                            0.5000   0.5000   0.4777   0.2475   0.0146   0.0000   0.0000   0.0000   0.0000
     σ_G = 14, difference                       0.0000   0.0001   0.0000   0.0000  -0.0000   0.0000   0.0000   0.0000   0.0000   ±0.0001  within
     σ_G = 15, reference                        0.5000   0.4999   0.4671   0.2153   0.0083   0.0000   0.0000   0.0000   0.0000
     σ_G = 15, model                            0.5000   0.5000   0.4671   0.2153   0.0083   0.0000   0.0000   0.0000   0.0000
     σ_G = 15, difference                       0.0000   0.0001   0.0000  -0.0000   0.0000   0.0000   0.0000   0.0000   0.0000   ±0.0001  within

   4 Circuit-definition stream beside the equation-2 stream (no reference value)
     Point            Δμ        σ      Mean  1/Δμ - 1     σ_G  σ_G eq. 2    p1 b2    p1 b1    p1 b0   p1 b2 to b0, eq. 2
     Fig. 5      0.00280   0.0006   356.139   356.143   5.748      5.736   0.4992   0.4993   0.4992   0.4990 0.5002 0.4996
     Fig. 10     0.00391   0.0009   254.749   254.754   5.215      5.210   0.5000   0.4987   0.4996   0.5004 0.5000 0.4996

   Comparisons beyond their tolerance: 8

The mean, the dynamic ranges of Figures 5 to 7, the optimum of equation 15 and
all but one cell of Table II lie within their tolerances. The mean at Fig. 5
meets equation 8 within its one count, but the half count by which it lies
above 1/Δμ is what moves the high bits of Table I below. The eight comparisons
that differ are listed below with their likely reasons.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Comparison
     - Difference and likely reason
   * - 6σ_G, Fig. 10, stream and equation 11
     - 31.26 and 31.24 against 30.2, 3.4 to 3.5 % high. The reference's own
       equation 11 gives 31.24 at Δμ = 0.391 % and σ = 0.0009, so the printed
       30.2 lies below its own closed form. A σ of about 0.00087 would give
       30.2. The parameters of the reference's run for Fig. 10 are likely not
       exactly those printed.
   * - Best Δμ of equation 13
     - 0.005144 against 0.0050. The best throughput lies at the upper end of
       the 2-bit plateau, where σ_G falls to 2.3, and the reference reads it
       off the sampled curve of its Fig. 13. 0.0050 is the largest multiple of
       0.0005 on that plateau.
   * - Table I, Fig. 5 and Fig. 10, equation-2 stream
     - The high bits differ by up to 0.022 (b5 of Fig. 5) and 0.040 (b5 to b8
       of Fig. 10), the low bits b0 to b2 by at most 0.0013. The high bits are
       set by where the mean lies. Equation 2 as printed puts the mean at
       1/Δμ + 1/2 (357.69 and 256.27). For a Gaussian of the same σ_G, the
       reference's b5 of Fig. 5 and b8 of Fig. 10 put it at 357.16 and
       255.73, which is 1/Δμ (357.14 and 255.75). A Gaussian centred on 1/Δμ with σ_G of
       equation 11 and rounded to whole counts, a second calculation, brings
       the high bits of Fig. 5 within 0.0006 and those of Fig. 10 within
       0.0029. The reference's simulation therefore counts about half a period
       less than its equation 2. The equation-2 stream keeps the equation as
       printed.
   * - Table I, Fig. 5 and Fig. 10, Gaussian at 1/Δμ
     - b3 of Fig. 5 is 0.0030 high, and b3 of Fig. 10 is 0.0070 low (0.4921
       against 0.4991). b3 depends on the spread more than the high bits do,
       and the reference's own spread for Fig. 10 (6σ_G of 30.2) gives 0.4910,
       no closer. No reason was found for Fig. 10's b3.
   * - Table II, σ_G = 13, b5
     - 0.2818 against 0.2816. All other 134 cells agree within one unit of the
       last digit. The reference likely computed this cell with a coarser sum
       or a simulation.

The circuit-definition stream in the last part of the comparison has its mean
within 0.005 counts of 1/Δμ - 1 at both points, and a σ_G 0.1 to 0.2 % above
the equation-2 stream's, the difference of their rounding variances. Its p1 of
b0 to b2 lie within 0.0013 of one half, about one standard error at 200,000
counts.

5 Post-processing
-----------------

For independent bits with P(1) = 1/2 + ε, SymPy derives the von Neumann output
rate, P(pair differs)/2 = 1/4 - ε² output bits per input bit, with an output
P(1) of exactly 1/2. The XOR of a block of d bits, summed over every odd number
of ones, has P(1) - 1/2 = -(-2ε)^d/2, which is 2^(d-1)·ε^d in size for ε > 0, towards 0
for even d and towards the sign of ε for odd d. The tests hold both as
identities for d from 2 to 6.

The same results are checked on seeded streams of 10^6 bits at ε = 0.3 and
-0.3. The von Neumann rate and output P(1), and the XOR output P(1) for d from
2 to 6, each lie within four standard errors of the algebra. The tests also
require that the rate 1/4 - 2ε², and twice, half or the opposite sign of each
XOR bias, lie more than four standard errors away, so the streams tell a factor
of 2 or a swapped sign.

6 Pulled count
--------------

The rings pull each other through their supplies, with a lock range K
measured by the pulling bench ("Pulling bench of bfd_osc"). By Adler's law the
beat phase then slips by sqrt(Δμ² - K²) a period on average, and the mean count
of the circuit's definition is 1/sqrt(Δμ² - K²) - 1 (``adler_count`` in
``bfd/model/pulled.py``). With ring A the slower ring (Δμ < 0) it completes
fewer cycles than ring B between beats, and the count is 1/sqrt(Δμ² - K²) + 1
("Changes to the plan", C13). Inside the lock range, |Δμ| ≤ K, the rings lock
and no beat comes, so the function refuses the detuning as locked, and a bench
prints its count as 0, which fails every count row. The tests hold the count
at K = 0 against 1/Δμ - 1 and against the mean of the circuit-definition
stream (within 0.05 counts at Δμ = 1 % over 4,000 counts), check a hand value
(407.25 at Δμ = 0.25 % and K = 0.05 %), both signs of Δμ, detunings just
inside and just outside the lock range, and garbled inputs. The full-beat
make target holds it against one whole beat of the extracted pair.

7 Cycle model of the logic
--------------------------

The cycle model states what the logic of the block (the cell bfd_logic) must
do on every rising edge of ring B. It holds the sampler, the two resolving
flops, the three-low rule, the guard, arming, the counter, the capture
register, the synchronisers and the calibration loop of "BFD TRNG Core
Generator: Architecture", sections 1.3 and 1.4, with the rules that the second
review added ("Design review", sections 2 and 3). It is written in
``bfd/model/cycle.py``. The logic bench will feed the same stimulus to the
model and to the circuit and compare every decision and output at every
capture.

7.1 Stepping
~~~~~~~~~~~~

One state object (``LogicState``) holds every flop of the logic. It is
stepped once for each rising edge of ring B, with the sample of data_a at that
edge (ring A's level, 0 or 1) and the levels of enable, reset_n, trim_load,
trim_in, cal_hold and track at that edge. Every flop takes its new value from
the values before the edge. reset_n and enable also act between edges, through
their own calls. A reset_n pulse between two edges clears the logic at once,
and reset_n low at an edge holds it clear. enable low stops ring B, so no edge
comes until enable rises again. A new state is the state just after reset_n is
released with enable high, and any flop can be preset, as the logic bench
presets the circuit's flops.

Two runners drive the state. The first takes a list of ring B edge times,
data_a as a piecewise-constant wave or as one sample for each edge, and the
control inputs as piecewise-constant waves of (time, value) steps. A step of
enable or reset_n acts between edges, and a step at an edge's own time acts
before that edge. The second is a ring pair for tests and studies (section
7.7), which runs the loop closed. Both return a record of every edge and a
list of the captures.

7.2 Normal operation
~~~~~~~~~~~~~~~~~~~~

At each edge the sampler takes data_a and the two resolving flops pass it on,
so after an edge the resolved signal (the third flop's output) holds the sample
taken two edges earlier. The logic reads the resolved signal only, so it
judges each sample on the third edge after the sampler took it. A rise of the
resolved signal is a beat only if the three resolved samples before it were
low. The counter is 10 bits wide, counts on every edge and saturates at 1023.
On a beat with a count of at least 8 the count is captured, count_toggle flips
and the counter restarts at 1 on the same edge. A beat with a count below 8 is
ignored and the counter counts on. The captured count is therefore the number
of ring B periods between two beats, saturated at 1023. Every beat acts three
edges after its high sample, so both ends of a count move alike and the
latency moves no count. On the same ring waveform the model gives the counts
of the circuit-definition stream of section 2, count for count, although the
stream places each beat one edge earlier.

The loop judges the count that is captured on the same edge, never the capture
register. After reset the pointer is 0. While the synchronised cal_hold is low
and the loop has neither locked nor failed, a count below 272 increments the
pointer and a count of 272 or more raises cal_done. The comparison is written
as the gates decode it, count[9] | (count[8] & (count[7] | count[6] |
count[5] | count[4])). After lock the pointer stays where it is unless the
synchronised track is high.

7.3 Arming
~~~~~~~~~~

After reset_n is released, after enable rises and after a load, the counter
waits. Only a beat whose three low samples were all taken after that event
arms it, and the arming beat restarts the counter at 1 without a capture, a
toggle or a loop decision. A sample counts as taken after the event when the
sampler took it at a ring B edge that came after the event. A load acts on a
ring B edge, so the first sample after a load is the one taken at the next
edge. The resolving flops still hold samples from before the event for three
edges, and the logic counts these edges, so no low sample from before the
event enters the three-low rule. The earliest arming beat thus acts on the
seventh edge after the event. A stale 0 left in the resolving flops while ring
B stood still, followed by a fresh 1, is never a beat (case 5 of the second
review). At an edge with enable low, such as the last edges of ring B after
enable falls, the counter keeps waiting and no load is taken.

7.4 Load
~~~~~~~~

trim_load passes through two synchroniser flops and an edge flop on the
free-running ring B clock. When trim_load is first sampled high at one edge,
trim_in is loaded into the pointer on the second edge after it, and only once
however long trim_load stays high. The load takes that edge from any beat, so
no capture and no loop decision happen on it, and the counter waits as in
section 7.3. A load leaves cal_done and cal_fail as they are and clears the
track runs. A loaded pointer is therefore searched on only while both flags
are low, and a locked loop stays locked at the loaded pointer. A trim_in of
127 loads 126, because the pointer map gives no codes for 127. A load is taken
only while enable and reset_n are high and ring B runs. A trim_load pulse whose
synchronised edge falls while either is low is lost, and trim_load held high
across a restart of ring B is taken once ring B runs again. At a ring B period
of 9.0 ns a pulse of 30 ns is sampled at least three times, and its load edge
comes at most 27 ns after it rises, while trim_in is still stable.

7.5 Hold and track
~~~~~~~~~~~~~~~~~~

cal_hold and track pass through two-flop synchronisers on the free-running
ring B clock. A level sampled at one edge reaches the loop on the second edge
after it, so a change of cal_hold takes effect two ring B periods later. While
the synchronised cal_hold is high the loop makes no decision and keeps its
track runs, and the captures go on. A release of cal_hold near a capture edge
therefore leaves either the held pointer or the next one (case 4).

With the synchronised track high after lock, a capture below 224 extends the
low run and any other capture ends it, and a capture above 448 likewise
extends the high run. The fourth capture of a low run increments the pointer
and the fourth of a high run decrements it. The run then restarts, also at
pointer 126 or 0 where the pointer does not move, so the pointer stays within
0 to 126. A capture after lock with track low clears both runs, and track has
no effect before lock. The two comparisons are written as bit expressions too,
count < 224 as the inverse of count[9] | count[8] | (count[7] & count[6] &
count[5]), and count > 448 as count[9] | (count[8] & count[7] & count[6] &
(count[5] | count[4] | count[3] | count[2] | count[1] | count[0])).

7.6 Failure and reset
~~~~~~~~~~~~~~~~~~~~~

A count below 272 judged at pointer 126 raises cal_fail and leaves the pointer
at 126. Pointer 126 thus gets its own capture, and a count of 272 or more
there locks the loop instead. A failed loop makes no further decision until
reset. reset_n low clears the counter, the capture register, count_toggle, the
pointer, cal_done, cal_fail and the track runs, and the counter then waits. The
sampler, the resolving flops and the synchronisers have no reset.

7.7 Ring pair
~~~~~~~~~~~~~

The ring pair gives ring B rising edges a period T_B apart and ring A a period
of T_B·(1 - Δμ(p)), with Δμ(p) = m + (63 - p)·s at the pointer p that the
logic holds when each period of ring A starts. Ring A is high for the first
half of each period. Both periods can carry seeded Gaussian jitter, and the
sampler reads ring A a fixed clock-to-data skew after each ring B edge. When
enable rises, both rings give their first rising edge together half a ring B
period later. With ring A the slower ring (Δμ < 0) the sampled stream still
beats, and its count is 1/|Δμ| + 1, where a faster ring A gives 1/|Δμ| - 1
(section 6). Where Δμ changes sign the beat phase turns back, so the first
count after the search steps across that pole is about half a beat. Each
count that follows a step of the pointer keeps a few periods at the old rate,
because the beat acts three edges after its sample. The count form holds while
beats come at least 8 edges apart, that is for Δμ from -1/7 to 1/9. Beyond
that, beats fall under the guard or lack three low samples.

7.8 Outputs
~~~~~~~~~~~

The outputs of the model are listed below. Each is read after a ring B edge.

============ ============ ==================================================
Output       Bits         Value
============ ============ ==================================================
count        10           Last captured count, 0 after reset
count_toggle 1            Flips at every capture
trim_out     7            Pointer p, 0 to 126
code_a       6            min(p, 63), the trim code of ring A
code_b       6            63 - max(p - 63, 0), the trim code of ring B
cal_done     1            High once the loop has locked
cal_fail     1            High once a count below 272 was judged at pointer 126
============ ============ ==================================================

Each capture record holds the edge's index and time, the count, the pointer
before and after the decision, count_toggle, cal_done, cal_fail, code_a,
code_b and trim_out. Each edge record holds the sample, the resolved signal,
the action of the edge (arm, capture, guard or load), the counter and the
outputs.

7.9 Refusals
~~~~~~~~~~~~

The inputs that the model refuses are listed below. Each refusal raises
``ModelError`` with the reason.

==================== ========================================================
Input                Refused when
==================== ========================================================
Ring B period        not a finite number, or zero or below
Edge times           empty, not finite, or not strictly increasing
Samples              a value other than 0 and 1, or not one for each edge
Control levels       a value other than 0 and 1
trim_in              not a whole number, or outside 0 to 127
Wave                 a step that is not a (time, value) pair, a time that is
                     not a finite number, or times not strictly increasing
Jitter, skew, phase  jitter outside 0 to 0.05, skew not within half a ring B
                     period, phase outside 0 to 1
m and s              not finite, or leaving ring A no positive period at some
                     pointer
Seed                 not a whole number, or below 0
Preset flops         a value outside the flop's range, or cal_done and
                     cal_fail both high
==================== ========================================================

7.10 Tests
~~~~~~~~~~

The tests hold each rule of sections 7.2 to 7.6 with streams of samples built
for the purpose, and the comparators against the plain comparisons for all
1,024 counts. The model gives the same counts as the circuit-definition stream,
count for count over 20,000 edges, at Δμ = 1 % with σ = 0.003 and at
Δμ = 0.37 % with σ = 0.0006 and a skew of 0.2 periods. The ring pair's mean
lies within 0.2 counts of the stream's at Δμ = 1 %. The whole set runs in
about 2 s on one core. Each case of the second review has the tests
listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Case
     - Test
     - Figures
   * - 1
     - ``test_case1_the_loop_judges_the_count_captured_on_the_same_edge``,
       ``test_case1_closed_loop_locks_at_the_first_pointer_that_reaches_272``
     - Counts of 269 and 369 from pointer 60 step the pointer to 61 and lock
       there on the edge of the 369. A ring pair with m = 0.07 % and
       s = 0.1 % locks from reset at pointer 61, the first whose count reaches
       272, with a mean within 0.5 of 369.4 over the 30 captures after lock.
   * - 2
     - ``test_case2_a_30_ns_trim_load_is_taken_at_every_phase``
     - At ring B periods of 9.0 and 5.46 ns, a 30 ns trim_load with
       trim_in = 54, stable only during the pulse, at 40 start phases over one
       ring B period with cal_hold high, loads 54 once inside the pulse. The
       load edge holds no capture, the next beat arms, and the first capture
       lies within 4 counts of the whole beat at pointer 54 (276.8).
   * - 3
     - None
     - The pulling case is not a rule of the logic. The pulling bench of
       bfd_osc covers it ("Pulling bench of bfd_osc").
   * - 4
     - ``test_case4_release_of_cal_hold_near_a_capture_edge_gives_31_or_32``
     - With m = -0.1 %, s = 0.04 % and pointer 31 held, a release of cal_hold
       at 127 instants from four edges before to one edge after a capture
       edge, with ±30 ps around that edge and around the edge two before it,
       gives pointer 32 when the release was sampled two or more edges before
       the capture edge and 31 otherwise.
   * - 5
     - ``test_case5_first_count_after_a_restart_is_a_whole_beat``
     - At a count of 300 with 1.25 ns of skew, no jitter and the loop held,
       enable off for 1,000 ns at 12 phases of a beat and 3 start phases of
       the rings gives a first capture within one count of the counts before
       the restart. The first beat after the restart comes 200 to 250 edges
       in and only arms.
   * - 6
     - ``test_case6_bubble_at_the_falling_edge_is_no_beat``,
       ``test_case6_bubble_at_the_rising_edge_gives_one_beat``
     - Beats 150 edges apart with 1, 1, 0, 1, 0, 0 at a falling edge capture
       150 three times with no further capture, and with 0, 1, 0, 1, 1 at a
       rising edge give one beat and the same three counts.

8 Commands
----------

The commands are listed below. Each runs on one core.

========================================================= =====================================
Command                                                   Prints
========================================================= =====================================
``bfd model``                                             The comparison of section 4
``bfd model --samples N --circuit-samples M --seed S``    The same with other counts and seed
``bfd model --delta-mu D --sigma S [--samples N]``        Mean, σ_G, 6σ_G and p1 of b9 to b0 of
                                                          both streams at one point, with the
                                                          closed forms (100,000 counts unless
                                                          given)
``python3 studies/model/grid.py``                         The grid of section 3
========================================================= =====================================
