# ----------------------------------------------------------------------------
# test_settings.py : one set of simulator options everywhere
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from uvhat import char

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", ["sample", "library"])
def test_signoff_configurations_use_the_settings_options(name):
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    assert config["spice"]["options"] == char.settings()["spice"]["options"]


def test_settings_hold_the_search_limits():
    search = char.settings()["search"]
    assert (search["resolution_ps"], search["max_bisections"], search["max_widenings"]) == \
        (0.1, 24, 3)
    assert char.settings()["spice"]["max_step_ps"] == 10
