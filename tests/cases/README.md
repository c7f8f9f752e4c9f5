# Test inputs

The waveform files `*.txt` are written by `python3 -m blue_ladder.cases`, and each says so in its first line. The `mismatch_*` folders hold hand-written run logs in the form that a fixed-seed mismatch run of the levels bench leaves, one folder for each case of `tests/test_mismatch.py`.
