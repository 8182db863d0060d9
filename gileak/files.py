"""Output files written whole through a temporary name."""

import os
import re
import socket
import threading
from pathlib import Path


class FileWriteError(Exception):
    """An output that could not be written, with the file and the reason."""

    def __init__(self, path, reason):
        super().__init__(path, reason)
        self.path = path
        self.reason = reason

    def __str__(self):
        return f"cannot write {self.path}: {self.reason}; check that its folder is writable and the disk has room"


# A temporary carries its writer's host and pid, so that one left by a killed writer can be told
# from one still being written, and the suffix stays last because numpy and matplotlib choose or
# append a format by it.
_TEMPORARY = re.compile(r"^\..+\.gileak-(?P<host>.+)-(?P<pid>\d+)-\d+\.tmp(\.[^.]*)?$")


def _host():
    return re.sub(r"[^A-Za-z0-9.-]", "_", socket.gethostname()) or "host"


def temporary_name(path):
    """A hidden name beside path, unique to this process and thread, that keeps path's suffix."""
    path = Path(path)
    writer = f"{_host()}-{os.getpid()}-{threading.get_native_id()}"
    return path.with_name(f".{path.stem}.gileak-{writer}.tmp{path.suffix}")


def _running(pid):
    if pid < 1:
        return False
    try:
        os.kill(pid, 0)
    except (ProcessLookupError, OverflowError):
        return False
    except PermissionError:
        pass
    return True


def _clear_stale(folder):
    """Removes the temporaries in folder whose writer on this host no longer runs.

    A writer killed by SIGKILL cannot remove its own temporary, so the next write to the folder does."""
    host = _host()
    try:
        entries = list(os.scandir(folder))
    except OSError:
        return
    for entry in entries:
        match = _TEMPORARY.match(entry.name)
        if not match or match["host"] != host or _running(int(match["pid"])):
            continue
        try:
            os.unlink(entry.path)
        except OSError:
            pass


def write_atomically(path, write):
    """Calls write(temporary) and renames the temporary over path, so a reader sees the old file or
    the new one, never half of one.

    The temporary is removed whatever goes wrong short of SIGKILL, and an OSError becomes a
    FileWriteError that names path. Temporaries that killed writers left in the folder go first."""
    path = Path(path)
    temporary = temporary_name(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        _clear_stale(path.parent)
        write(temporary)
        os.replace(temporary, path)
    except BaseException as error:
        try:
            temporary.unlink(missing_ok=True)
        except OSError:
            pass
        if isinstance(error, OSError):
            raise FileWriteError(path, error.strerror or str(error)) from None
        raise
    return path
