# ------------------------------------------------------------------------------
# __init__.py  error model of the copsteer cells
# ------------------------------------------------------------------------------

import os

# The model's matrices are at most 39 x 39, on which a BLAS thread pool only
# contends for the shared cores, so numpy is held to one thread.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
