startup.txt is the text that good_startup() in tests/test_startup.py writes.
