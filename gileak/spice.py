"""ngspice through libngspice: one process, one run folder and one thread a worker."""

import hashlib
import json
import logging
import multiprocessing
import os
import re
import signal
import string
import sys
import threading
import time
import traceback
import zipfile
import zlib
from collections import deque
from contextlib import contextmanager
from dataclasses import dataclass, field
from multiprocessing.connection import wait as wait_for
from pathlib import Path

import numpy

from .files import FileWriteError, write_atomically

DECK_DIR = Path(__file__).parent / "decks"

GMIN = 1e-18
ABSTOL = 1e-18

# Newton and time-step limits, by count
ITERATION_LIMITS = {"itl1": 400, "itl2": 200, "itl4": 100}

# An operating point that needs gmin or source stepping, or ngspice's transient operating point,
# may have lost the stored state or stopped short of convergence, so the point is solved again
# with the next abstol of the job's ladder; none of them is ever accepted.
_NOT_DIRECT = re.compile(r"gmin stepping|source stepping|transient op", re.I)

# stderr lines that void a run
_FAILED = re.compile(r"error|abort|interrupted|too small|singular|no convergence|"
                     r"could not find|not found|unknown|fatal", re.I)


class SimulationError(Exception):
    pass


class Interrupted(SimulationError):
    """SIGINT or SIGTERM, or the caller's stop event, stopped the jobs; the message says what was ended."""

    def __init__(self, message, signal_name=None):
        super().__init__(message)
        self.signal_name = signal_name


def render(template, **values):
    path = DECK_DIR / template
    text = string.Template(path.read_text())
    try:
        return text.substitute(values)
    except (KeyError, ValueError) as error:
        raise SimulationError(f"deck template {template}: {error!r}") from None


def options_line(gmin=GMIN, abstol=ABSTOL):
    limits = " ".join(f"{key}={value}" for key, value in ITERATION_LIMITS.items())
    return f".option gmin={gmin:g} abstol={abstol:g} {limits}"


@dataclass
class Job:
    """One circuit load and the commands that run on it."""
    name: str
    deck: str
    commands: list
    keep: list = field(default_factory=list)   # vector names kept whole; others keep their last point
    ladder: list = field(default_factory=list)  # abstol values tried in turn for each "op"


@dataclass
class Result:
    name: str
    plots: list           # one dict of vectors for each analysis command
    commands: list
    log: str
    abstols: list = field(default_factory=list)  # the abstol each operating point converged with
    key: str = ""         # the cache key of the job that made it
    seconds: list = field(default_factory=list)  # CPU time of each analysis in the worker, s
    cached: bool = False  # served from build/cache rather than run


class Engine:
    def __init__(self, folder, spinit):
        self.folder = Path(folder)
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise FileWriteError(self.folder, error.strerror or str(error)) from None
        os.chdir(self.folder)
        # the kit's init: hsa compatibility and no model check
        self._write(".spiceinit", spinit)
        logging.getLogger("InSpice").setLevel(logging.CRITICAL)
        from InSpice.Spice.NgSpice.Shared import NgSpiceShared
        self.ngspice = NgSpiceShared.new_instance()
        self.deck = None
        self.history = []

    def _write(self, name, text):
        path = self.folder / name
        try:
            path.write_text(text)
        except OSError as error:
            raise FileWriteError(path, error.strerror or str(error)) from None

    def _exec(self, command):
        from InSpice.Spice.NgSpice.Shared import NgSpiceCommandError
        try:
            self.ngspice.exec_command(command)
        except NgSpiceCommandError:
            pass
        errors = [line for line in self.ngspice._stderr if _FAILED.search(line)]
        if errors:
            raise SimulationError(f"deck {self.deck}: '{command}' failed: " + " | ".join(errors[:6]))
        return self.ngspice.stdout

    def load(self, name, text):
        self.deck = name
        self.history = []
        if self.ngspice.plot_names and self.ngspice.last_plot != "const":
            self.ngspice.exec_command("destroy all")
            self.ngspice.exec_command("remcirc")
        self._write(f"{name}.sp", text)
        from InSpice.Spice.NgSpice.Shared import NgSpiceCircuitError
        try:
            self.ngspice.load_circuit(text)
        except (NgSpiceCircuitError, NameError) as error:
            raise SimulationError(f"deck {name}: circuit not loaded: {error} {self.ngspice.stdout[-2000:]}") from None
        errors = [line for line in self.ngspice._stderr + self.ngspice._stdout if _FAILED.search(line)]
        if errors:
            raise SimulationError(f"deck {name}: circuit not loaded: " + " | ".join(errors[:6]))

    def run(self, command, keep=()):
        before = self.ngspice.plot_names
        self._exec(command)
        self.history.append(command)
        analysis = command.split()[0].lower()
        if analysis not in ("op", "tran", "dc"):
            return None
        after = self.ngspice.plot_names
        if len(after) <= len(before) or not after[0].startswith(analysis):
            raise SimulationError(f"deck {self.deck}: '{command}' left no {analysis} plot")
        plot = self.ngspice.plot(None, after[0])
        vectors = {}
        for name, vector in plot.items():
            data = numpy.real(numpy.asarray(vector._data))
            if not numpy.all(numpy.isfinite(data)):
                raise SimulationError(f"deck {self.deck}: '{command}' gave a non-finite {name}")
            name = name.lower()
            whole = analysis != "tran" or name in keep or name == "time"
            vectors[name] = data if whole else data[-1:]
        return vectors

    def direct_op(self, ladder, keep):
        for abstol in ladder:
            self._exec(f"option abstol={abstol:g}")
            self.history.append(f"option abstol={abstol:g}")
            vectors = self.run("op", keep)
            messages = self.ngspice._stdout + self.ngspice._stderr
            if not any(_NOT_DIRECT.search(line) for line in messages):
                return vectors, abstol
        raise SimulationError(f"deck {self.deck}: no operating point converged directly with abstol "
                              f"{', '.join(f'{a:g}' for a in ladder)}")

    def job(self, job):
        self.load(job.name, job.deck)
        plots, abstols, seconds = [], [], []
        keep = {name.lower() for name in job.keep}
        for command in job.commands:
            start = time.process_time()
            if command == "op" and job.ladder:
                vectors, abstol = self.direct_op(job.ladder, keep)
                abstols.append(abstol)
            else:
                vectors = self.run(command, keep)
            if vectors is not None:
                plots.append(vectors)
                seconds.append(time.process_time() - start)
        log = "\n".join(self.history)
        self._write(f"{job.name}.commands", log + "\n")
        return Result(job.name, plots, list(job.commands), log, abstols, seconds=seconds)


# worker pool

_engine = None
_engine_error = None


# ngspice sets its OpenMP thread count at the first analysis from num_threads, 2 when unset, and
# ignores OMP_NUM_THREADS, so every worker's init holds it to one thread.
ONE_THREAD = "set num_threads=1\n"


def worker_init(kit):
    """The .spiceinit of every worker: the kit's, and one thread."""
    return Path(kit.spinit).read_text() + ONE_THREAD


def _start_worker(index, root, spinit):
    global _engine, _engine_error
    os.environ["OMP_NUM_THREADS"] = "1"

    # A worker that cannot write its run folder hands the error to each job, so that the parent
    # reports it with the job rather than as a lost worker.
    try:
        _engine = Engine(Path(root) / f"worker{index}", spinit)
    except FileWriteError as error:
        _engine_error = error


def _run(job):
    if _engine is None:
        raise _engine_error
    return _engine.job(job)


def worker_count():
    """One worker a core, or GILEAK_WORKERS: a whole number of at least 1."""
    requested = os.environ.get("GILEAK_WORKERS")
    if requested is None:
        return os.cpu_count() or 1
    if not (requested.isascii() and requested.isdigit()) or int(requested) < 1:
        raise SimulationError(f"GILEAK_WORKERS '{requested}' is no worker count: "
                              f"give a whole number of at least 1")
    return int(requested)


# seconds between looks at a stop event
STOP_POLL = 0.2

# seconds a worker is given to end on SIGTERM, or to leave once its link is closed, before it is killed
END_GRACE = 10


class WorkerLost(SimulationError):
    def __init__(self):
        super().__init__("a worker process ended abruptly or failed to start")


class RemoteTraceback(Exception):
    """A worker's traceback, kept as the cause of the error that the parent raises again."""

    def __str__(self):
        return f'\n"""\n{self.args[0]}"""'


def _serve(link, index, initializer, arguments, calls=None):
    # A terminal's Ctrl-C reaches the whole process group; the parent ends the workers itself, so
    # a worker ignores it rather than print a traceback of its own.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    initializer(index, *arguments)
    served = 0
    while calls is None or served < calls:
        served += 1
        try:
            function, call_arguments = link.recv()
        except EOFError:
            return
        try:
            answer = (True, function(*call_arguments), None)
        except Exception as error:
            answer = (False, error, traceback.format_exc())
        try:
            link.send(answer)
        except Exception as error:
            link.send((False, SimulationError(f"a worker's answer cannot be sent back: {error!r}"),
                       traceback.format_exc()))


class Workers:
    """Spawned worker processes that take one call at a time, each over a pipe of its own.

    We wait on every worker's sentinel beside the pipes, so a worker that dies is noticed at once.
    ProcessPoolExecutor of CPython 3.13 starts watching the worker spawned by the last submit only at
    its next wake-up, which may be the end of a long job, and reaches its processes only through a
    private attribute."""

    def __init__(self, count, initializer, arguments=(), calls=None):
        self.count = count
        self.initializer = initializer
        self.arguments = tuple(arguments)
        self.calls = calls          # calls a process serves before a new one takes its place
        self.processes = []
        self.links = []

    def _spawn(self, index):
        context = multiprocessing.get_context("spawn")
        ours, theirs = context.Pipe()
        process = context.Process(target=_serve, args=(theirs, index, self.initializer, self.arguments, self.calls),
                                  name=f"gileak-worker{index}", daemon=True)
        process.start()
        theirs.close()
        return process, ours

    def start(self):
        for index in range(self.count):
            process, link = self._spawn(index)
            self.processes.append(process)
            self.links.append(link)

    def _renew(self, index):
        """A new process in the place of one that has served its calls and is leaving."""
        self.links[index].close()
        self.processes[index].join(END_GRACE)
        if self.processes[index].is_alive():
            self.processes[index].kill()
            self.processes[index].join()
        self.processes[index], self.links[index] = self._spawn(index)

    def results(self, calls, stop=None):
        """Yields (number, result) for each (function, arguments) call as it finishes.

        A call's error is raised again here with the worker's traceback as its cause, a worker that
        ends raises WorkerLost, and a set `stop` raises Interrupted."""
        waiting = deque(range(len(calls)))
        idle = deque(range(len(self.processes)))
        busy = {}
        served = [0] * len(self.processes)
        gone = set()        # left after their calls, with nothing more to serve
        unfinished = len(calls)

        def dispatch():
            while waiting and idle:
                worker = idle.popleft()
                busy[worker] = waiting.popleft()
                try:
                    self.links[worker].send(calls[busy[worker]])
                except (BrokenPipeError, ConnectionResetError):
                    raise WorkerLost() from None

        dispatch()
        while unfinished:
            if stop is not None and stop.is_set():
                raise Interrupted("stopped by its caller")
            watched = {self.links[worker]: worker for worker in busy}
            sentinels = {process.sentinel for worker, process in enumerate(self.processes) if worker not in gone}
            ready = wait_for(list(watched) + list(sentinels), timeout=STOP_POLL if stop is not None else None)

            # answers first, since a worker may answer and then end
            answers, answered = [], set()
            for link in [item for item in ready if item in watched]:
                try:
                    done, value, text = link.recv()
                except (EOFError, OSError):
                    raise WorkerLost() from None
                if not done:
                    raise value from RemoteTraceback(text)
                worker = watched[link]
                answers.append((busy.pop(worker), value))
                answered.add(worker)
                served[worker] += 1
            # a worker that has served its calls leaves on its own, and only once it has answered
            leaving = {worker for worker in answered if self.calls is not None and served[worker] >= self.calls}
            if len(answers) < unfinished and any(process.sentinel in ready for worker, process
                                                 in enumerate(self.processes) if worker not in leaving):
                raise WorkerLost()
            for worker in sorted(answered):
                if worker not in leaving:
                    idle.append(worker)
                elif waiting:
                    self._renew(worker)
                    served[worker] = 0
                    idle.append(worker)
                else:
                    gone.add(worker)

            # the next calls go out before the answers are handed on, so that no worker waits on the caller
            dispatch()
            for answer in answers:
                unfinished -= 1
                yield answer

    def end(self, at_once=True):
        """Ends every worker, busy or not, with SIGTERM, or after a clean run by closing its pipe, and
        kills any still running END_GRACE later."""
        for link in self.links:
            link.close()
        if at_once:
            for process in self.processes:
                if process.is_alive():
                    process.terminate()
        deadline = time.monotonic() + END_GRACE
        for process in self.processes:
            process.join(max(0.0, deadline - time.monotonic()))
            if process.is_alive():
                process.kill()
                process.join()


def run_jobs(jobs, kit, root="build/run", workers=None, cache=None, stop=None):
    """Runs each job in a worker of its own; results come back in the jobs' order.

    A job whose key is in the cache (by default build/cache beside the run folder) is served from
    it; every job that runs is stored there once it has succeeded. Setting the event `stop` ends the
    workers and raises Interrupted, for callers that run this outside the main thread."""
    if not jobs:
        return []
    root = Path(root).resolve()
    store = Cache(cache or root.parent / "cache")
    keys = [job_key(job, kit) for job in jobs]
    results = [store.load(key) for key in keys]
    pending = [k for k, result in enumerate(results) if result is None]
    TALLY["cached"] += len(jobs) - len(pending)
    TALLY["run"] += len(pending)
    if pending:
        with interruptible():
            _run_pending(jobs, keys, pending, results, store, kit, root, workers, stop)
    for result, key in zip(results, keys):
        result.key = key
    return results


def _run_pending(jobs, keys, pending, results, store, kit, root, workers, stop):
    if stop is not None and stop.is_set():
        raise Interrupted("stopped by its caller before its workers started")
    # libngspice keeps part of every circuit it has loaded, and each later load of the kit's library
    # takes longer (9, 22, 37, 60 and 80 s for five one-device decks in one process), so every job
    # runs in a process of its own
    pool = Workers(min(workers or worker_count(), len(pending)), _start_worker, (str(root), worker_init(kit)),
                   calls=1)
    finished = False
    try:
        pool.start()
        for number, result in pool.results([(_run, (jobs[k],)) for k in pending], stop):
            k = pending[number]
            result.key = keys[k]
            store.save(result)
            results[k] = result
        finished = True
    except WorkerLost:
        lost = [jobs[k].name for k in pending if results[k] is None]
        raise SimulationError(f"a worker process ended abruptly or failed to start, so {len(lost)} jobs, "
                              f"running or waiting, did not finish: {', '.join(lost)}; see a worker's error "
                              f"above, or the system log for a kill or the out-of-memory killer, and run "
                              f"again") from None
    except (KeyboardInterrupt, Interrupted) as error:
        name = getattr(error, "signal_name", "SIGINT")
        how = f"interrupted by {name}" if name else "stopped by its caller"
        unfinished = sum(results[k] is None for k in pending)
        raise Interrupted(f"{how}: {unfinished} of {len(jobs)} jobs stopped and their workers ended", name) from None
    finally:
        pool.end(at_once=not finished)


@contextmanager
def interruptible():
    """Raises Interrupted in the main thread on SIGTERM while inside, as Python raises KeyboardInterrupt
    on SIGINT, so that the workers are ended either way; elsewhere it changes nothing.

    SIGTERM's default ends the process at once and leaves the workers behind, blocked on a pipe."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    def stop(number, frame):
        raise Interrupted("interrupted by SIGTERM", "SIGTERM")

    previous = signal.signal(signal.SIGTERM, stop)
    try:
        yield
    finally:
        # None stands for a handler that was not set from Python
        signal.signal(signal.SIGTERM, signal.SIG_DFL if previous is None else previous)


# result cache

# jobs served from the cache and jobs run, since the process started
TALLY = {"cached": 0, "run": 0}

_files = {}
_version = None


def _file_info(path):
    """(SHA-256, files it names) of one file, read once while it is unchanged."""
    stat = path.stat()
    marker = (str(path), stat.st_mtime_ns, stat.st_size)
    if marker not in _files:
        data = path.read_bytes()
        _files[marker] = (hashlib.sha256(data).hexdigest(), _included(data.decode(errors="replace")))
    return _files[marker]


def _included(text):
    """Files named by .include FILE and .lib FILE SECTION; a .lib of one word opens a section."""
    names = []
    for line in text.splitlines():
        words = line.replace('"', " ").split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".include", ".inc") and len(words) >= 2:
            names.append(words[1])
        elif keyword == ".lib" and len(words) >= 3:
            names.append(words[1])
    return names


def include_closure(text, folder):
    """{path: SHA-256} of every file that `text` reaches through .include and .lib, followed to the end.

    A .lib reference takes its whole file, every section of it, so a change anywhere misses."""
    found = {}
    waiting = [(Path(folder), name) for name in _included(text)]
    while waiting:
        folder, name = waiting.pop()
        path = (folder / name).resolve()
        if str(path) in found:
            continue
        if not path.is_file():
            raise SimulationError(f"a deck includes {path}, which does not exist")
        digest, names = _file_info(path)
        found[str(path)] = digest
        waiting += [(path.parent, included) for included in names]
    return found


def ngspice_version():
    """The version banner of the libngspice that the workers load."""
    global _version
    if _version is None:
        logging.getLogger("InSpice").setLevel(logging.CRITICAL)
        from InSpice.Spice.NgSpice.Shared import NgSpiceShared
        banner = NgSpiceShared.new_instance().exec_command("version -s")
        lines = [line.strip("* ").strip() for line in banner.splitlines()]
        _version = " | ".join(line for line in lines if line.startswith(("ngspice", "Creation")))
        if "ngspice" not in _version:
            raise SimulationError(f"cannot read the ngspice version from '{banner}'")
    return _version


def job_key(job, kit):
    """SHA-256 of all that decides a job's result: deck, commands, simulator, init and includes."""
    parts = {
        "deck": job.deck,
        "commands": list(job.commands),
        "ladder": [f"{abstol:g}" for abstol in job.ladder],
        "keep": sorted(name.lower() for name in job.keep),
        "ngspice": ngspice_version(),
        "spiceinit": worker_init(kit),
        "includes": sorted(include_closure(job.deck, Path.cwd()).items()),
    }
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


class Cache:
    """One file a job result, named by its key; a failed run never reaches it."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.npz"

    def load(self, key):
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            with numpy.load(path, allow_pickle=False) as data:
                meta = json.loads(str(data["meta"]))
                if meta["key"] != key:
                    raise ValueError("entry holds another key")
                plots = []
                for number, names in enumerate(meta["plots"]):
                    plots.append({name: numpy.array(data[f"plot{number}/{name}"]) for name in names})
            return Result(meta["name"], plots, meta["commands"], meta["log"], meta["abstols"], key=key, cached=True,
                          seconds=meta.get("seconds", []))
        except (OSError, ValueError, KeyError, TypeError, zipfile.BadZipFile, EOFError, zlib.error) as error:
            try:
                path.unlink(missing_ok=True)
                removed = "removed"
            except OSError as problem:
                removed = f"not removed ({problem.strerror or problem})"
            print(f"cache: entry {path} cannot be read ({error}), {removed}, so its job runs again",
                  file=sys.stderr)
            return None

    def save(self, result):
        """Stores a result; a failed write is only a warning, since the result itself is good."""
        path = self.path(result.key)
        meta = {"key": result.key, "name": result.name, "commands": result.commands, "log": result.log,
                "abstols": result.abstols, "seconds": result.seconds,
                "plots": [list(plot) for plot in result.plots]}
        arrays = {f"plot{number}/{name}": values for number, plot in enumerate(result.plots)
                  for name, values in plot.items()}

        def write(temporary):
            with open(temporary, "wb") as handle:
                numpy.savez_compressed(handle, meta=numpy.array(json.dumps(meta)), **arrays)

        try:
            write_atomically(path, write)
        except FileWriteError as error:
            print(f"cache: entry {path} not saved ({error.reason}), so its job will run again next time",
                  file=sys.stderr)
