# ------------------------------------------------------------------------------
# conftest.py: fixtures shared by the test files
# ------------------------------------------------------------------------------
import pytest

from sprat import corners

FAST = """[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.32
temp    = -40
lib     = ["lib/sprat_ff_1p32V_m40C.lib"]
"""


@pytest.fixture
def fast_corner(tmp_path, monkeypatch):
    """A limits file holding only a fast corner, in place of the locked one."""
    path = tmp_path / "limits.toml"
    path.write_text(FAST)
    monkeypatch.setattr(corners, "LIMITS", path)
    return path
