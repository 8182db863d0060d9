import signal

import pytest

from gileak import cells
from gileak.kit import Kit

# A run started in the background of a shell without job control inherits SIGINT ignored, and Python then
# leaves it ignored. The interrupt tests send SIGINT to this process and to the programs it starts, so
# they get Python's own handler back; a handled signal is reset to its default in a started program.
if signal.getsignal(signal.SIGINT) is signal.SIG_IGN:
    signal.signal(signal.SIGINT, signal.default_int_handler)


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def dfrtp():
    return cells.load("sky130_fd_sc_hd__dfrtp_1")


@pytest.fixture(scope="session")
def dlxtn():
    return cells.load("sky130_fd_sc_hd__dlxtn_1")


@pytest.fixture
def unconfirmed(monkeypatch):
    """Stand-in tables and committed fit records are written by the tests, not measured, so no job record
    confirms them."""
    from gileak import cap, estimate, leak
    confirmed = []
    monkeypatch.setattr(leak, "confirm", lambda kit, cell, build, corner: confirmed.append(("leak", cell.name)))
    monkeypatch.setattr(cap, "confirm", lambda kit, cell, build, corner: confirmed.append(("cap", cell.name)))
    monkeypatch.setattr(estimate, "confirm", lambda kit, models, build, cell_dir=None: confirmed.extend(
        ("fit", flavour) for flavour in models))
    return confirmed
