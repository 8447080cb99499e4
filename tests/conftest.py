# ==============================================================================
# conftest.py
# Import path and markers for the MIRGA tests
# ==============================================================================

import sys
from pathlib import Path

# The package is imported from the checkout, so the tests run without an install
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice, which must be on the PATH")
