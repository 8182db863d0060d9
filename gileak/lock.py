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


class BuildFolderError(BuildBusy):
    """The build folder cannot be made or locked; a BuildBusy, so that the command line reports it."""


@contextmanager
def build_lock(build, command=None):
    """Holds an exclusive lock on the build folder; a second holder is refused at once, by name.

    The kernel drops a flock when its process ends, however it ends, so a crashed stage leaves no
    stale lock behind."""
    folder = Path(build)
    path = folder / LOCK_NAME
    if folder.exists() and not folder.is_dir():
        raise BuildFolderError(f"--build {folder} is a file, not a folder: give a folder")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle = open(path, "a+")
    except OSError as error:
        raise BuildFolderError(f"build folder {folder} cannot be used ({error.strerror or error}): give a "
                               f"writable folder with --build") from None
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
