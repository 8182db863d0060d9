"""SIGINT, SIGTERM and a lost worker end a run with one line and no worker left behind."""

import _thread
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from gileak import spice
from gileak.devices import sweep

HERE = Path(__file__).parent

# generous bounds for spawned workers on a loaded machine, s
START_LIMIT = 120
END_LIMIT = 60


def start(folder, *names):
    environment = dict(os.environ, PYTHONPATH=str(HERE.parent), OMP_NUM_THREADS="1")
    return subprocess.Popen([sys.executable, str(HERE / "standin_workers.py"), str(folder), *names],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=environment)


def parents():
    """{pid: parent pid} of every process, from /proc."""
    found = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                stat = (entry / "stat").read_text()
            except OSError:
                continue
            found[int(entry.name)] = int(stat.rsplit(")", 1)[1].split()[1])
    return found


def descendants(pid):
    table = parents()
    found, waiting = [], [pid]
    while waiting:
        parent = waiting.pop()
        children = [child for child, above in table.items() if above == parent]
        found += children
        waiting += children
    return found


def alive(pids):
    """The pids that still run; a zombie has ended."""
    running = []
    for pid in pids:
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except OSError:
            continue
        if state != "Z":
            running.append(pid)
    return running


def wait_until(condition, limit):
    deadline = time.monotonic() + limit
    while not condition():
        if time.monotonic() > deadline:
            return False
        time.sleep(0.1)
    return True


@pytest.fixture
def program(tmp_path):
    """Starts the stand-in program; whatever it leaves running is killed afterwards."""
    started = []

    def run(*names):
        process = start(tmp_path, *names)
        started.append(process)
        return process

    yield run
    workers = [int(marker.read_text()) for marker in tmp_path.glob("*.started")]
    for process in started:
        leftover = descendants(process.pid)
        if process.poll() is None:
            process.kill()
            process.wait()
        for pid in alive(leftover + workers):
            os.kill(pid, signal.SIGKILL)


def running_jobs(folder, count):
    return wait_until(lambda: len(list(Path(folder).glob("*.started"))) >= count, START_LIMIT)


@pytest.mark.parametrize("number, name", [(signal.SIGTERM, "SIGTERM"), (signal.SIGINT, "SIGINT")])
def test_signal_ends_every_worker(tmp_path, program, number, name):
    process = program("slow1", "slow2", "slow3")
    assert running_jobs(tmp_path, 2)
    children = descendants(process.pid)
    process.send_signal(number)
    out, err = process.communicate(timeout=END_LIMIT)
    assert err.splitlines() == [f"standin: interrupted by {name}: 3 of 3 jobs stopped and their workers ended"]
    assert process.returncode == 1
    assert wait_until(lambda: not alive(children), END_LIMIT), f"left running: {alive(children)}"
    assert not (tmp_path / "slow3.started").exists()


def test_lost_worker_names_the_jobs(tmp_path, program):
    # A third job, so that a submission after both workers exist makes the pool watch both; with as
    # many jobs as workers CPython notices a lost worker only at the next result.
    process = program("lost", "slow1", "slow2")
    out, err = process.communicate(timeout=START_LIMIT)
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("standin: a worker process ended abruptly"), err
    assert "3 jobs, running or waiting, did not finish: lost, slow1, slow2;" in lines[0]
    assert process.returncode == 1


def test_stopped_caller_starts_no_worker(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "job_key", lambda job, kit: "cd" * 32)
    stop = threading.Event()
    stop.set()
    with pytest.raises(spice.Interrupted):
        spice.run_jobs([spice.Job("never", "* never run\n", ["op"])], None, tmp_path / "run", stop=stop)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("number, name", [(signal.SIGTERM, "SIGTERM"), (signal.SIGINT, "SIGINT")])
def test_sweep_starts_no_flavour_after_an_interrupt(monkeypatch, number, name):
    monkeypatch.setattr(sweep.geometry, "flavours", lambda kit, names: {flavour: flavour for flavour in names})
    monkeypatch.setattr(sweep.geometry, "plan", lambda kit, record, cell_dir: [])
    monkeypatch.setattr(spice, "ngspice_version", lambda: "standin")
    started = []
    main = threading.main_thread().ident

    def one(kit, flavour, *rest):
        started.append(flavour)
        stop = rest[-1]
        # SIGTERM is only sent where a handler would take it; by default it would end pytest
        if flavour == "first" and (number == signal.SIGINT or callable(signal.getsignal(signal.SIGTERM))):
            signal.pthread_kill(main, number)
        if isinstance(stop, threading.Event) and stop.wait(END_LIMIT):
            raise spice.Interrupted("stopped by its caller")
        return flavour

    monkeypatch.setattr(sweep, "_one", one)
    before = signal.getsignal(signal.SIGTERM)
    try:
        sweep.run(None, ["first", "second", "third"], workers=1)
        caught = None
    except BaseException as error:
        caught = error
    assert isinstance(caught, spice.Interrupted), repr(caught)
    assert str(caught) == (f"interrupted by {name}: the running sweeps stopped and their workers ended, "
                           f"no other flavour started")
    assert started == ["first"]
    assert signal.getsignal(signal.SIGTERM) == before
