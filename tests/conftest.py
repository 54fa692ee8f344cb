"""Test setup"""

import os
import sys
from pathlib import Path

# pin OpenBLAS before a test module loads numpy
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# put the work tree ahead of any installed copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
