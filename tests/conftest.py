import pytest

from schwerpunkt import DATA, LIMITS
from schwerpunkt.build import sized
from schwerpunkt.characterise import read_corners
from schwerpunkt.kit import KitError, kit_root, load_kit, load_pelgrom
from schwerpunkt.sizing import Engine
from schwerpunkt.spec import PositionSensorSpec
from schwerpunkt.tables import Tables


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


# The default sensor's sizing, one engine per test module, since sizing adds
# its checks to the engine that runs it. A module may define its own.
@pytest.fixture(scope="module")
def engine(kit):
    return Engine(PositionSensorSpec(), Tables(DATA), load_pelgrom(kit), read_corners(LIMITS))


@pytest.fixture(scope="module")
def devices(engine):
    return engine.size().devices
