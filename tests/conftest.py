# ----------------------------------------------------------------------------
# conftest.py    Import paths for the model and bench scripts
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))
