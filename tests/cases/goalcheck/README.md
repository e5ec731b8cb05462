Hand-written post logs of the ripple bench, in the shape that `python3 -m tunref.benchpost ripple` prints, for
the tests of tunref.goalcheck (tests/test_goalcheck.py): `met` (every corner within 60 uV), `over` (ss_cold
over the bound), `missing_figure` (ff_hot's post printed a failure and no figure), `missing_corner` (only tt ran).
