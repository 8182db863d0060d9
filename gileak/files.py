"""Output files written whole through a temporary name."""

import os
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


def temporary_name(path):
    """A hidden name beside path, unique to this process and thread, that keeps path's suffix.

    The suffix stays last because numpy and matplotlib choose or append a format by it."""
    path = Path(path)
    return path.with_name(f".{path.stem}.{os.getpid()}.{threading.get_native_id()}.tmp{path.suffix}")


def write_atomically(path, write):
    """Calls write(temporary) and renames the temporary over path, so a reader sees the old file or
    the new one, never half of one.

    The temporary is removed whatever goes wrong, and an OSError becomes a FileWriteError that
    names path."""
    path = Path(path)
    temporary = temporary_name(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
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
