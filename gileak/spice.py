"""ngspice through libngspice: one process, one run folder and one thread a worker."""

import logging
import multiprocessing
import os
import re
import string
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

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


class Engine:
    def __init__(self, folder, spinit):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        os.chdir(self.folder)
        # the kit's init: hsa compatibility and no model check
        (self.folder / ".spiceinit").write_text(spinit)
        logging.getLogger("InSpice").setLevel(logging.CRITICAL)
        from InSpice.Spice.NgSpice.Shared import NgSpiceShared
        self.ngspice = NgSpiceShared.new_instance()
        self.deck = None
        self.history = []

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
        (self.folder / f"{name}.sp").write_text(text)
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
        plots, abstols = [], []
        keep = {name.lower() for name in job.keep}
        for command in job.commands:
            if command == "op" and job.ladder:
                vectors, abstol = self.direct_op(job.ladder, keep)
                abstols.append(abstol)
            else:
                vectors = self.run(command, keep)
            if vectors is not None:
                plots.append(vectors)
        log = "\n".join(self.history)
        (self.folder / f"{job.name}.commands").write_text(log + "\n")
        return Result(job.name, plots, list(job.commands), log, abstols)


# worker pool

_engine = None


def _start_worker(indices, root, spinit):
    global _engine
    os.environ["OMP_NUM_THREADS"] = "1"
    index = indices.get()
    _engine = Engine(Path(root) / f"worker{index}", spinit)


def _run(job):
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


def run_jobs(jobs, kit, root="build/run", workers=None):
    """Runs each job in a worker of its own; results come back in the jobs' order."""
    if not jobs:
        return []
    workers = min(workers or worker_count(), len(jobs))
    context = multiprocessing.get_context("spawn")
    indices = context.Queue()
    for index in range(workers):
        indices.put(index)
    spinit = Path(kit.spinit).read_text()
    root = Path(root).resolve()
    with ProcessPoolExecutor(max_workers=workers, mp_context=context,
                             initializer=_start_worker,
                             initargs=(indices, str(root), spinit)) as pool:
        return list(pool.map(_run, jobs))
