`write_case()` in tests/test_trim.py writes both waveforms of this folder:
ring A with a bit-0 weight of 0.04 % of a 6 ns period and ring B with 0.044 %,
each read at the fifteen codes of the short form.
