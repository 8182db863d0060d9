"""SIGINT, SIGTERM, lost workers and failed jobs end a run with one line and nothing left running."""

import os
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gileak import spice, verify
from gileak.devices import DeviceError, sweep
from test_verify import CORNER, sample_build, stand_in_deck, stand_in_kit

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


def test_lost_worker_is_noticed_while_another_runs(tmp_path, program):
    # As many jobs as workers: a ProcessPoolExecutor of CPython 3.13 noticed this loss only once
    # slow1 had ended.
    process = program("lost", "slow1")
    out, err = process.communicate(timeout=START_LIMIT)
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("standin: a worker process ended abruptly"), err
    assert "2 jobs, running or waiting, did not finish: lost, slow1;" in lines[0]
    assert process.returncode == 1
    assert not (tmp_path / "slow1.finished").exists()


def test_failed_job_ends_the_others_and_starts_no_more(tmp_path, program):
    process = program("failing", "slow1", "slow2")
    out, err = process.communicate(timeout=START_LIMIT)
    assert err.splitlines() == ["standin: deck failing: stand-in failure"]
    assert process.returncode == 1
    workers = [int(path.read_text()) for path in tmp_path.glob("*.started")]
    assert not alive(workers)
    assert not (tmp_path / "slow1.finished").exists()
    assert not (tmp_path / "slow2.started").exists()


def test_unexpected_error_shows_the_worker_traceback(tmp_path, program):
    process = program("broken")
    out, err = process.communicate(timeout=START_LIMIT)
    assert process.returncode == 1
    assert err.rstrip().endswith("ValueError: broken: stand-in bug")
    assert 'raise ValueError(f"{job.name}: stand-in bug")' in err
    assert "standin_workers.py" in err.split("The above exception was the direct cause")[0]


def test_lost_worker_names_the_jobs(tmp_path, program):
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


# sweeps of several flavours

@pytest.fixture
def standin_sweep(monkeypatch):
    """sweep.run over made-up flavours, each swept by the function given."""
    monkeypatch.setattr(sweep.geometry, "flavours", lambda kit, names: {flavour: flavour for flavour in names})
    monkeypatch.setattr(sweep.geometry, "plan", lambda kit, record, cell_dir: [])
    monkeypatch.setattr(spice, "ngspice_version", lambda: "standin")

    def run(one, flavours, workers):
        monkeypatch.setattr(sweep, "_one", one)
        return sweep.run(None, flavours, workers=workers)

    return run


@pytest.mark.parametrize("number, name", [(signal.SIGTERM, "SIGTERM"), (signal.SIGINT, "SIGINT")])
def test_sweep_starts_no_flavour_after_an_interrupt(standin_sweep, number, name):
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

    before = signal.getsignal(signal.SIGTERM)
    try:
        standin_sweep(one, ["first", "second", "third"], workers=1)
        caught = None
    except BaseException as error:
        caught = error
    assert isinstance(caught, spice.Interrupted), repr(caught)
    assert str(caught) == (f"interrupted by {name}: the running sweeps stopped and their workers ended, "
                           f"no other flavour started")
    assert started == ["first"]
    assert signal.getsignal(signal.SIGTERM) == before


AGAIN = "Run gileak sweep again once the failure is mended, and the finished flavours will be served from the cache"


def test_failed_flavour_starts_no_other(standin_sweep, capsys):
    started = []

    def one(kit, flavour, *rest):
        started.append(flavour)
        if flavour == "first":
            raise DeviceError("no convergence")
        return f"{flavour}.npz"

    with pytest.raises(DeviceError) as caught:
        standin_sweep(one, ["first", "second", "third"], workers=1)
    assert started == ["first"]
    assert str(caught.value) == (f"first failed: no convergence. second, third not started, since no flavour "
                                 f"starts after a failure. {AGAIN}")
    assert capsys.readouterr().out == ("devices: first failed, the running sweeps finish and no other flavour "
                                       "starts\n")


def test_running_flavour_finishes_after_a_failure(standin_sweep):
    running, failing = threading.Event(), threading.Event()
    finished = []

    def one(kit, flavour, *rest):
        if flavour == "first":
            assert running.wait(END_LIMIT)
            failing.set()
            raise spice.SimulationError("deck devices.first: no convergence")
        running.set()
        assert failing.wait(END_LIMIT)
        finished.append(flavour)
        return f"{flavour}.npz"

    with pytest.raises(DeviceError) as caught:
        standin_sweep(one, ["first", "second"], workers=2)
    assert finished == ["second"]
    assert str(caught.value) == (f"first failed: deck devices.first: no convergence. second finished and wrote its "
                                 f"table. {AGAIN}")


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_every_failed_flavour_is_named_in_flavour_order(standin_sweep, order):
    both = threading.Barrier(2, timeout=END_LIMIT)
    turns = {name: threading.Event() for name in order}

    def one(kit, flavour, *rest):
        both.wait()
        assert turns[flavour].wait(END_LIMIT)
        following = order.index(flavour) + 1
        if following < len(order):
            turns[order[following]].set()
        raise DeviceError(f"{flavour} table cannot be written")

    turns[order[0]].set()
    with pytest.raises(DeviceError) as caught:
        standin_sweep(one, ["first", "second"], workers=2)
    assert str(caught.value) == (f"first failed: first table cannot be written; second failed: second table "
                                 f"cannot be written. {AGAIN}")


def test_unexpected_error_keeps_its_traceback(standin_sweep):
    def one(kit, flavour, *rest):
        if flavour == "first":
            raise TypeError("a bug in the sweep")
        return f"{flavour}.npz"

    with pytest.raises(TypeError, match="a bug in the sweep") as caught:
        standin_sweep(one, ["first", "second"], workers=1)
    assert caught.value.__traceback__ is not None
    assert any(entry.name == "one" for entry in caught.traceback)


# verify's ngspice runs

# a stalled ngspice's sleep, s, should nothing end it
STALL = 600


def stalled_ngspice(folder):
    """An ngspice on PATH that writes its pid to MARKS/DECK.started and then sleeps; returns (tools, marks)."""
    marks = folder / "marks"
    tools = folder / "tools"
    marks.mkdir()
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f'#!/bin/sh\necho $$ > "{marks}/$(basename "$PWD").started"\nexec sleep {STALL}\n')
    script.chmod(0o755)
    return tools, marks


def marked(marks):
    """The pids that the stalled ngspice runs have written so far."""
    texts = [path.read_text().strip() for path in marks.glob("*.started")]
    return [int(text) for text in texts if text]


@pytest.fixture
def stalled(tmp_path):
    """A stalled ngspice on PATH; whatever of it is left running is killed afterwards."""
    tools, marks = stalled_ngspice(tmp_path)
    started = []
    yield tools, marks, started
    for process in started:
        if process.poll() is None:
            process.kill()
            process.wait()
    for pid in alive(marked(marks)):
        os.kill(pid, signal.SIGKILL)


@pytest.mark.parametrize("number, name, status", [(signal.SIGTERM, "SIGTERM", 143), (signal.SIGINT, "SIGINT", 130)])
def test_signal_ends_verify_ngspice(tmp_path, stalled, dlxtn, number, name, status):
    tools, marks, started = stalled
    build = tmp_path / "build"
    sample_build(build, dlxtn)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", GILEAK_WORKERS="2")
    # A session of its own, so that SIGINT can go to its whole process group as a terminal's Ctrl-C does.
    process = subprocess.Popen([str(HERE.parent / "bin" / "gileak"), "verify", "--cell", dlxtn.name,
                                "--corner", CORNER.name, "--build", str(build)],
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=environment,
                               start_new_session=True)
    started.append(process)
    assert wait_until(lambda: marked(marks), START_LIMIT)
    ngspice = marked(marks)
    if number == signal.SIGINT:
        os.killpg(process.pid, number)
    else:
        process.send_signal(number)
    out, err = process.communicate(timeout=END_LIMIT)
    assert err.splitlines() == [f"gileak verify: interrupted by {name}: 1 running ngspice deck ended and no further "
                                f"deck started, so no table was written"]
    assert process.returncode == status
    assert not alive(ngspice)
    assert len(marked(marks)) == 1
    assert not (build / "verify" / CORNER.name).exists()


def test_ended_run_is_not_read(tmp_path, stalled, monkeypatch):
    tools, marks, started = stalled
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    runs = verify.Runs()
    with ThreadPoolExecutor(max_workers=1) as pool:
        future = pool.submit(verify.run_deck, stand_in_deck(), stand_in_kit(tmp_path), tmp_path / "run", runs)
        running = wait_until(lambda: marked(marks) or future.done(), START_LIMIT)
        ended = runs.end()
    assert running and ended == 1
    with pytest.raises(spice.Interrupted, match="its ngspice run was ended"):
        future.result()
    assert not alive(marked(marks))
    assert not (tmp_path / "run" / "stand_in.settle" / "ngspice.log").exists()


def test_stopped_check_starts_no_ngspice(tmp_path, stalled, monkeypatch):
    tools, marks, started = stalled
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    runs = verify.Runs()
    assert runs.end() == 0
    with pytest.raises(spice.Interrupted, match="no further deck starts"):
        verify.run_deck(stand_in_deck(), stand_in_kit(tmp_path), tmp_path / "run", runs)
    assert list(marks.iterdir()) == []


def _nothing(index):
    pass


def _pid(value):
    return os.getpid(), value


@pytest.mark.parametrize("calls, processes", [(1, 5), (2, 3), (None, 2)])
def test_workers_serve_their_calls_then_make_way(calls, processes):
    pool = spice.Workers(2, _nothing, calls=calls)
    pool.start()
    try:
        answers = dict(pool.results([(_pid, (k,)) for k in range(5)]))
    finally:
        pool.end(at_once=False)
    assert sorted(value for pid, value in answers.values()) == list(range(5))
    assert len({pid for pid, value in answers.values()}) == processes
    assert not any(process.is_alive() for process in pool.processes)
