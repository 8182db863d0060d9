"""One stage at a time on a build folder."""

import fcntl
import os
import sys
import time
from contextlib import contextmanager
from pathlib import Path

LOCK_NAME = ".gileak.lock"


class BuildBusy(Exception):
    pass


@contextmanager
def build_lock(build, command=None):
    """Holds an exclusive lock on the build folder; a second holder is refused at once, by name.

    The kernel drops a flock when its process ends, however it ends, so a crashed stage leaves no
    stale lock behind."""
    folder = Path(build)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / LOCK_NAME
    handle = open(path, "a+")
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "a process that has not written its name yet"
            raise BuildBusy(f"build folder {folder} is in use by {holder}; "
                            f"wait for it or give another --build") from None
        command = command or " ".join(["gileak"] + sys.argv[1:])
        handle.seek(0)
        handle.truncate()
        handle.write(f"pid {os.getpid()} ({command}, since {time.strftime('%Y-%m-%d %H:%M:%S')})\n")
        handle.flush()
        yield path
    finally:
        handle.close()
