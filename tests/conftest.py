import pytest

from schwerpunkt.kit import KitError, kit_root, load_kit
from schwerpunkt.build import sized
from schwerpunkt.spec import PositionSensorSpec


def pytest_sessionstart(session):
    # Stop before collection: without the kit nearly every test fails on its
    # own, and the one cause drowns in a page of errors.
    try:
        kit_root("ihp-sg13g2")
    except KitError as error:
        pytest.exit(f"set PDK_ROOT to the folder that holds ihp-sg13g2 ({error})",
                    returncode=pytest.ExitCode.USAGE_ERROR)


@pytest.fixture(scope="session")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="session")
def spec():
    return sized(PositionSensorSpec())
