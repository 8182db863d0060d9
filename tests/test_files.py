"""Outputs written through a temporary name, damaged npz files and unusable build folders."""

import errno
import os
import struct
import subprocess
import sys
import zipfile
from pathlib import Path

import numpy
import pytest

from gileak import files, spice
from gileak.devices import DeviceError, table
from gileak.files import FileWriteError, write_atomically
from gileak.lock import BuildBusy, build_lock
from test_devices import synthetic
from test_interrupts import START_LIMIT, wait_until

HERE = Path(__file__).parent


def leftovers(folder):
    return sorted(path.name for path in Path(folder).rglob(".*"))


def full_disk(temporary):
    Path(temporary).write_bytes(b"half a file")
    raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))


# writing through a temporary name

def test_write_makes_the_folder_and_leaves_no_temporary(tmp_path):
    path = write_atomically(tmp_path / "a" / "b.csv", lambda temporary: temporary.write_text("x\n"))
    assert path.read_text() == "x\n"
    assert leftovers(tmp_path) == []


def test_full_disk_names_the_file_and_keeps_the_old_one(tmp_path):
    path = tmp_path / "b.csv"
    path.write_text("old\n")
    with pytest.raises(FileWriteError, match=f"cannot write {path}: No space left on device"):
        write_atomically(path, full_disk)
    assert path.read_text() == "old\n"
    assert leftovers(tmp_path) == []


def test_other_failure_removes_the_temporary(tmp_path):
    def fail(temporary):
        temporary.write_text("half")
        raise ValueError("no rows")

    with pytest.raises(ValueError, match="no rows"):
        write_atomically(tmp_path / "b.csv", fail)
    assert list(tmp_path.iterdir()) == []


def test_folder_blocked_by_a_file(tmp_path):
    (tmp_path / "report").write_text("a file, not a folder\n")
    with pytest.raises(FileWriteError, match="cannot write .*report/b.rst"):
        write_atomically(tmp_path / "report" / "b.rst", lambda temporary: temporary.write_text("x"))


WRITER = """
import sys
from pathlib import Path
from gileak.files import write_atomically

def stall(temporary):
    temporary.write_text("half a table")
    sys.stdin.read()

write_atomically(Path(sys.argv[1]), stall)
"""


def test_killed_writer_temporary_is_cleared_by_the_next_write(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(HERE.parent))
    writer = subprocess.Popen([sys.executable, "-c", WRITER, str(tmp_path / "table.csv")], stdin=subprocess.PIPE,
                              env=environment)
    try:
        assert wait_until(lambda: leftovers(tmp_path), START_LIMIT)
    finally:
        writer.kill()
        writer.wait(timeout=START_LIMIT)
        writer.stdin.close()
    left = leftovers(tmp_path)
    assert len(left) == 1 and left[0].startswith(".table.gileak-") and left[0].endswith(".tmp.csv")
    write_atomically(tmp_path / "other.csv", lambda temporary: temporary.write_text("x\n"))
    assert leftovers(tmp_path) == []
    assert sorted(path.name for path in tmp_path.iterdir()) == ["other.csv"]


def ended_pid():
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    process.wait(timeout=START_LIMIT)
    return process.pid


@pytest.mark.parametrize("name, kept", [
    ("ours", True),
    ("ended writer", False),
    ("ended writer, pid 0", False),
    ("pid 1", True),
    ("ended writer on another host", True),
    ("garbled pid", True),
    ("no stem", True),
    ("lock", True),
])
def test_only_temporaries_of_ended_writers_here_are_cleared(tmp_path, name, kept):
    host = files._host()
    path = {
        "ours": files.temporary_name(tmp_path / "b.csv"),
        "ended writer": tmp_path / f".b.gileak-{host}-{ended_pid()}-7.tmp.csv",
        "ended writer, pid 0": tmp_path / f".b.gileak-{host}-0-7.tmp.csv",
        "pid 1": tmp_path / f".b.gileak-{host}-1-7.tmp.csv",
        "ended writer on another host": tmp_path / f".b.gileak-nohost{host}-{ended_pid()}-7.tmp.csv",
        "garbled pid": tmp_path / f".b.gileak-{host}-x{ended_pid()}-7.tmp.csv",
        "no stem": tmp_path / f"..gileak-{host}-{ended_pid()}-7.tmp.csv",
        "lock": tmp_path / ".gileak.lock",
    }[name]
    path.write_text("half")
    write_atomically(tmp_path / "c.csv", lambda temporary: temporary.write_text("x\n"))
    assert path.exists() == kept


def test_device_table_write_on_a_full_disk(tmp_path, monkeypatch):
    monkeypatch.setattr(table.numpy, "savez_compressed", lambda handle, **arrays: full_disk(handle.name))
    with pytest.raises(FileWriteError, match="nfet_01v8.npz"):
        table.write(synthetic(), tmp_path / "nfet_01v8.npz")
    assert leftovers(tmp_path) == []


# cache entries that cannot be saved

def result(key="ab" * 32):
    return spice.Result("diode", [{"vd#branch": numpy.linspace(0.0, 1.0, 5000)}], ["op"], "op", key=key)


def test_saved_entry_loads_as_it_was_run(tmp_path, capsys):
    cache = spice.Cache(tmp_path / "cache")
    run = spice.Result("diode", [{"vd#branch": numpy.linspace(0.0, 1.0, 5)}, {"v(a)": numpy.array([0.5])}],
                       ["op", "op"], "op\nop", [1e-18, 1e-16], key="ab" * 32, seconds=[0.25, 0.5])
    cache.save(run)
    loaded = cache.load(run.key)
    assert loaded.cached and not run.cached
    assert (loaded.name, loaded.commands, loaded.log, loaded.abstols, loaded.seconds, loaded.key) == \
        (run.name, run.commands, run.log, run.abstols, run.seconds, run.key)
    assert [sorted(plot) for plot in loaded.plots] == [sorted(plot) for plot in run.plots]
    for ours, theirs in zip(loaded.plots, run.plots):
        for name in theirs:
            assert numpy.array_equal(ours[name], theirs[name])
    assert capsys.readouterr().err == ""
    assert leftovers(tmp_path) == []


def test_cache_save_on_a_full_disk_is_a_warning(tmp_path, monkeypatch, capsys):
    cache = spice.Cache(tmp_path / "cache")
    monkeypatch.setattr(spice.numpy, "savez_compressed", lambda handle, **arrays: full_disk(handle.name))
    cache.save(result())
    warning = capsys.readouterr().err.strip().splitlines()
    assert warning == [f"cache: entry {cache.path(result().key)} not saved (No space left on device), "
                       f"so its job will run again next time"]
    assert leftovers(tmp_path) == []
    assert cache.load(result().key) is None


def test_failed_save_keeps_the_earlier_entry(tmp_path, monkeypatch):
    cache = spice.Cache(tmp_path / "cache")
    cache.save(result())
    later = spice.Result("diode", [{"vd#branch": numpy.zeros(5)}], ["op"], "op", key=result().key)
    monkeypatch.setattr(spice.numpy, "savez_compressed", lambda handle, **arrays: full_disk(handle.name))
    cache.save(later)
    monkeypatch.undo()
    kept = cache.load(result().key)
    assert numpy.array_equal(kept.plots[0]["vd#branch"], result().plots[0]["vd#branch"])


def test_unwritable_cache_keeps_the_result(tmp_path):
    (tmp_path / "cache").write_text("a file where the cache folder belongs\n")
    done = standin(tmp_path, "quick")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "done quick"
    assert "not saved" in done.stderr and "Traceback" not in done.stderr


def standin(folder, *names):
    environment = dict(os.environ, PYTHONPATH=str(HERE.parent), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(HERE / "standin_workers.py"), str(folder), *names],
                          capture_output=True, text=True, env=environment, timeout=300)


# damaged compressed data

def damage(path, member):
    """Overwrites the start of one member's deflate stream, which then opens with a reserved block type."""
    data = bytearray(Path(path).read_bytes())
    with zipfile.ZipFile(path) as archive:
        offset = archive.getinfo(member).header_offset
    name_length, extra_length = struct.unpack_from("<HH", data, offset + 26)
    start = offset + 30 + name_length + extra_length
    data[start:start + 64] = b"\xff" * 64
    Path(path).write_bytes(bytes(data))


def test_damaged_device_table_names_the_file(tmp_path):
    path = table.write(synthetic(), tmp_path / "nfet_01v8.npz")
    damage(path, "currents.npy")
    with pytest.raises(DeviceError, match=f"device table {path} cannot be read .*invalid block type"):
        table.read(path)


def test_damaged_cache_entry_is_removed(tmp_path, capsys):
    cache = spice.Cache(tmp_path / "cache")
    cache.save(result())
    path = cache.path(result().key)
    damage(path, "plot0/vd#branch.npy")
    assert cache.load(result().key) is None
    assert f"cache: entry {path} cannot be read" in capsys.readouterr().err
    assert not path.exists()


# build folders

def test_build_naming_a_file(tmp_path):
    path = tmp_path / "build"
    path.write_text("not a folder\n")
    with pytest.raises(BuildBusy, match=f"--build {path} is a file"):
        with build_lock(path):
            pass
