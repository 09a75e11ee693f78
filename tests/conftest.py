import pytest

from schwerpunkt.kit import load_kit
from schwerpunkt.build import sized
from schwerpunkt.spec import PositionSensorSpec


@pytest.fixture(scope="session")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="session")
def spec():
    return sized(PositionSensorSpec())
