Two synthetic `trim` command logs (the shape tunref/trim.py prints) for tests/test_model.py: read_trim_logs must
take, per sample, the last reading at the kept code at each temperature (seed 1 continues its -40 C reading) and
the printed inaccuracy_pct. Written for the test, not from a run.
