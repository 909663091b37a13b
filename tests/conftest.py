# ==============================================================================
# conftest.py    Import paths for the project's tests
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "flow", "channel", "model"):
    sys.path.insert(0, str(ROOT / folder))

# the model is imported as a package, from model import Link
sys.path.insert(0, str(ROOT))
