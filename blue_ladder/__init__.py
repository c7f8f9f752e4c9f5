"""blue-ladder PAM-4 VCSEL driver: stimulus, eye measurement and model."""

import os

# One thread for numpy's BLAS, since the benches run their scripts beside ngspice runs that take
# a core each; a threaded dot product under such a load is many times slower.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
