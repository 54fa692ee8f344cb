"""simdeltaclock: sizing and build of a clocked CT delta-sigma front end on IHP SG13G2."""

import os

# Keep OpenBLAS on one thread unless told otherwise, before numpy loads. The behavioural loop multiplies tall
# matrices of a few columns, which its threads make three to four times slower, and the pools run one loop per core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

__version__ = "0.1.0"
