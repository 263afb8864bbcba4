# ==============================================================================
#  conftest.py  fixtures shared by the runner tests
# ==============================================================================

import pytest

from ebbcurrent import spice


# Clear the cached simulator version on both sides of a test, because a
# stubbed banner would otherwise leak into the next one.
@pytest.fixture
def fresh_version():
    spice.ngspice_version.cache_clear()
    yield
    spice.ngspice_version.cache_clear()
