"""Test setup"""

import sys
from pathlib import Path

# put the work tree ahead of any installed copy
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
