# ==============================================================================
# conftest.py : shared fixtures of the unit tests
# ==============================================================================
import os

import pytest

if not os.environ.get("PDK_ROOT"):
    raise pytest.UsageError("PDK_ROOT is not set; the layer map is read from the kit")
