"""Post scripts of the testbenches, run as python3 -m anapathsizer.measure.BENCH [FOLDER]."""
