# Design notes

Each entry records a design failure met while building OSTAP, its cause and the fix that was made.
Figures name the run that produced them and whether they come from the schematic, an extracted layout or the model.

## The transient fallback would not switch off

The first sign-off configuration gave the operating-point fallback a zero total time (`optran 1 1 1 100n 0 0`).
ngspice 45 rejects that line ("Optran step size larger than final time") and signoff voided every run.
ngspice turns the fallback off only when its step is zero, so the configuration now carries `optran 1 1 1 0 0 0`.
The deck `tests/cases/no_op.sp`, whose operating point converges only through the fallback, fails under that setting (pytest `tests/test_no_op.py`).

