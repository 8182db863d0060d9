import pytest

from gileak import cells
from gileak.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def dfrtp():
    return cells.load("sky130_fd_sc_hd__dfrtp_1")


@pytest.fixture(scope="session")
def dlxtn():
    return cells.load("sky130_fd_sc_hd__dlxtn_1")
