# Test inputs

The waveform files `*.txt` and the model fit files `model_*.json` are written by `python3 -m blue_ladder.cases`, and each says so in its first line or in its `note`. `model_garbled.json` is the first half of `model_first_order.json`, cut so that it does not parse. The `mismatch_*` folders hold hand-written run logs in the form that a fixed-seed mismatch run of the levels bench leaves, one folder for each case of `tests/test_mismatch.py`.
