`ring_case()` in tests/test_measure.py writes both files of this folder.
