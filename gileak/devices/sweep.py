"""Sweeps of each flavour's transistors over bias, geometry and temperature through libngspice."""

import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import cells, spice
from ..files import FileWriteError
from ..kit import MODEL_MAX_TEMP, KitError
from . import FLAVOURS, DeviceError, geometry, summary
from .table import FIT, PARTS, QUANTITIES, TERMINALS, VALIDATION, DeviceTable, write

# Each terminal has its own 0 V source, named by its first letter and the instance number.
_SOURCES = {"i_drain": "vd", "i_gate": "vg", "i_source": "vs", "i_bulk": "vb"}


def grid(start, stop, step):
    """Points from start to stop in equal steps, rounded to the nanovolt."""
    if not step > 0 or not stop > start:
        raise DeviceError(f"sweep {start:g} to {stop:g} in steps of {step:g} is no rising sweep")
    count = round((stop - start) / step)
    if abs(start + count * step - stop) > 1e-9:
        raise DeviceError(f"sweep {start:g} to {stop:g} is no whole number of {step:g} steps")
    return numpy.round(start + step * numpy.arange(count + 1), 9)


@dataclass(frozen=True)
class Axes:
    vgs: tuple = (-0.4, 1.8, 0.01)          # start, stop, step of the dc sweep
    vds: tuple = (0.01, 0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.8)
    vsb: tuple = (0.0, 0.1, 0.2, 0.4, 0.8, 1.2, 1.5, 1.8)
    fit_temperatures: tuple = (-55, 0, 50, 100, 175)
    validation_temperatures: tuple = (-40, 25, 125, 150)
    off_gate: tuple = (0.0, 1.8, 0.01)      # gate past the source in the off direction, at Vds 0

    def gate_values(self):
        return grid(*self.vgs)

    def off_values(self):
        return grid(*self.off_gate)

    def temperatures(self):
        """(temperature, set) in rising order."""
        both = set(self.fit_temperatures) & set(self.validation_temperatures)
        if both:
            raise DeviceError(f"temperature {sorted(both)[0]:g} C stands in both the fit and the validation set")
        if not self.fit_temperatures and not self.validation_temperatures:
            raise DeviceError("no temperature to sweep")
        for name in ("fit_temperatures", "validation_temperatures"):
            values = getattr(self, name)
            if len(set(values)) != len(values):
                raise DeviceError(f"{name} {values} names a temperature twice")
        labelled = [(float(t), FIT) for t in self.fit_temperatures]
        labelled += [(float(t), VALIDATION) for t in self.validation_temperatures]
        return sorted(labelled)

    def check(self):
        for name in ("vds", "vsb"):
            values = getattr(self, name)
            if not values or list(values) != sorted(set(values)) or min(values) < 0:
                raise DeviceError(f"{name} axis {values}: give distinct magnitudes in rising order")
        self.gate_values()
        if self.off_values()[0] != 0:
            raise DeviceError("the off-gate slice starts at the source voltage")
        self.temperatures()
        return self


def _volts(value):
    return f"{value + 0.0:.9g}"


def vector_names(flavour, index):
    element = f"@m.x{index}.m{flavour.model}"
    names = {name: f"{_SOURCES[name]}{index}#branch" for name in TERMINALS}
    names.update({name: f"{element}[{name}]" for name in PARTS})
    return names


def deck(kit, flavour, geometries, temperature, vgs=0.0, vds=0.0, vsb=0.0,
         gmin=spice.GMIN, abstol=spice.ABSTOL):
    """The sweep deck of one flavour at the given bias magnitudes."""
    blocks, saves = [], []
    for k, g in enumerate(geometries):
        drawn = "drawn in the cells" if g.cell else "length ladder"
        blocks.append("\n".join([
            f"* {g.label()}, {drawn}",
            f"x{k} d{k} g{k} s{k} b{k} {flavour.model} w={g.w:.9g} l={g.l:.9g}",
            f"vd{k} d d{k} 0",
            f"vg{k} g g{k} 0",
            f"vs{k} s s{k} 0",
            f"vb{k} 0 b{k} 0",
        ]))
        names = vector_names(flavour, k)
        saves.append(".save " + " ".join(names[name] for name in TERMINALS))
        saves.append(".save " + " ".join(names[name] for name in PARTS))
    t = flavour.polarity
    return spice.render("sweep.sp", model=flavour.model, models=kit.models, section=kit.section,
                        options=spice.options_line(gmin, abstol), temperature=f"{temperature:g}",
                        gate=_volts(t * vgs), drain=_volts(t * vds), source=_volts(t * vsb),
                        body="\n\n".join(blocks), saves="\n".join(saves))


def dc_command(flavour, start, stop, step):
    t = flavour.polarity
    return f"dc vgs {_volts(t * start)} {_volts(t * stop)} {_volts(t * step)}"


def commands(flavour, axes):
    """The commands of one load and the table place of each dc sweep."""
    t = flavour.polarity
    listed, places = [], []
    for ti, (temperature, label) in enumerate(axes.temperatures()):
        if ti:
            listed.append(f"option temp={temperature:g}")
        for si, vsb in enumerate(axes.vsb):
            listed.append(f"alter vsb dc={_volts(t * vsb)}")
            for di, vds in enumerate(axes.vds):
                listed.append(f"alter vds dc={_volts(t * vds)}")
                listed.append(dc_command(flavour, *axes.vgs))
                places.append(("main", ti, si, di))
        listed.append("alter vds dc=0")
        start, stop, step = axes.off_gate
        for si, vsb in enumerate(axes.vsb):
            listed.append(f"alter vsb dc={_volts(t * vsb)}")
            listed.append(dc_command(flavour, -start, -stop, -step))
            places.append(("slice", ti, si))
    return listed, places


def job(kit, flavour, geometries, axes, gmin=spice.GMIN, abstol=spice.ABSTOL):
    first = axes.temperatures()[0][0]
    text = deck(kit, flavour, geometries, first, gmin=gmin, abstol=abstol)
    listed, places = commands(flavour, axes)
    return spice.Job(f"devices.{flavour.name}", text, listed), places


def _take(flavour, plot, names, quantity, length, where):
    vector = names[quantity].lower()
    if vector not in plot:
        raise DeviceError(f"{flavour.name} {where}: ngspice gave no vector {vector}")
    data = numpy.asarray(plot[vector], dtype=float)
    if data.shape != (length,):
        raise DeviceError(f"{flavour.name} {where}: {vector} has {data.size} points, expected {length}")
    return data


def assemble(flavour, geometries, axes, plots, places, ngspice, gmin, abstol):
    """The table of one flavour from the plots of its dc sweeps."""
    if len(plots) != len(places):
        raise DeviceError(f"{flavour.name}: {len(plots)} sweeps came back, expected {len(places)}")
    temperatures = axes.temperatures()
    gates, off = axes.gate_values(), axes.off_values()
    currents = numpy.full((len(geometries), len(temperatures), len(axes.vsb), len(axes.vds), len(gates),
                           len(QUANTITIES)), numpy.nan)
    slices = numpy.full((len(geometries), len(temperatures), len(axes.vsb), len(off), len(QUANTITIES)), numpy.nan)
    names = [vector_names(flavour, k) for k in range(len(geometries))]
    t = flavour.polarity
    for plot, place in zip(plots, places):
        if place[0] == "main":
            kind, ti, si, di = place
            expected, target = t * gates, currents[:, ti, si, di]
            where = f"at {temperatures[ti][0]:g} C, Vsb {axes.vsb[si]:g} V, Vds {axes.vds[di]:g} V"
        else:
            kind, ti, si = place
            expected, target = -t * off, slices[:, ti, si]
            where = f"off-gate slice at {temperatures[ti][0]:g} C, Vsb {axes.vsb[si]:g} V"
        swept = plot.get("v-sweep")
        if swept is None or len(swept) != len(expected) or not numpy.allclose(swept, expected, rtol=0, atol=1e-9):
            raise DeviceError(f"{flavour.name} {where}: the gate sweep does not match the axis")
        for k in range(len(geometries)):
            for q, quantity in enumerate(QUANTITIES):
                target[k, :, q] = _take(flavour, plot, names[k], quantity, len(expected), where)
    if numpy.isnan(currents).any() or numpy.isnan(slices).any():
        raise DeviceError(f"{flavour.name}: the sweeps left table entries unset")
    return DeviceTable(
        flavour=flavour.name, model=flavour.model, polarity=flavour.polarity,
        w_um=numpy.array([g.w for g in geometries]), l_um=numpy.array([g.l for g in geometries]),
        cell=numpy.array([g.cell for g in geometries]),
        temperature_c=numpy.array([temperature for temperature, label in temperatures]),
        temperature_set=numpy.array([label for temperature, label in temperatures]),
        extrapolated=numpy.array([temperature > MODEL_MAX_TEMP for temperature, label in temperatures]),
        vsb=numpy.array(axes.vsb, dtype=float), vds=numpy.array(axes.vds, dtype=float), vgs=gates, off_gate=off,
        currents=currents, slice=slices, ngspice=ngspice, gmin=gmin, abstol=abstol)


def _one(kit, flavour, geometries, axes, build, run_root, ngspice, gmin, abstol, stop):
    sweep_job, places = job(kit, flavour, geometries, axes, gmin, abstol)
    drawn = sum(g.cell for g in geometries)
    print(f"devices: {flavour.name} started, {len(geometries)} geometries ({drawn} drawn in the cells), "
          f"{len(axes.temperatures())} temperatures, {len(places)} sweeps", flush=True)
    start = time.monotonic()
    jobs = [sweep_job]
    results = spice.run_jobs(jobs, kit, Path(run_root) / "devices" / flavour.name, workers=1,
                             cache=Path(build) / "cache", stop=stop)
    table = assemble(flavour, geometries, axes, results[0].plots, places, ngspice, gmin, abstol)
    table.job_key = results[0].key
    folder = Path(build) / "devices"
    path = write(table, folder / f"{flavour.name}.npz")
    summary.write_csv(table, folder / f"{flavour.name}.csv")
    # a result served from the project's job cache cost no load
    loads = sum(not getattr(result, "cached", False) for result in results)
    print(f"devices: {flavour.name} done, {loads} load{'' if loads == 1 else 's'}, "
          f"{time.monotonic() - start:.1f} s, {path}", flush=True)
    return path


def run(kit, flavours=FLAVOURS, build="build", run_root="build/run", axes=None, geometries=None,
        cell_dir=cells.CELL_DIR, gmin=spice.GMIN, abstol=spice.ABSTOL, workers=None):
    """Sweeps each flavour in one load of its own and returns {flavour: table path}.

    geometries maps a flavour to (W, L) pairs in um that replace its plan. Every geometry is checked
    against the model bins before anything is simulated."""
    axes = (axes or Axes()).check()
    flavours = list(dict.fromkeys(flavours))
    if not flavours:
        raise DeviceError("no device flavour named")
    records = geometry.flavours(kit, flavours)
    plans = {}
    for name in flavours:
        if geometries is not None and name in geometries:
            plans[name] = geometry.requested(kit, records[name], geometries[name], cell_dir)
        else:
            plans[name] = geometry.plan(kit, records[name], cell_dir)
    ngspice = spice.ngspice_version()

    # A flavour that fails lets the running sweeps finish, since each is one long job whose table and
    # cache entry are still of use, but no other flavour starts, so the failure is reported as soon
    # as the finished work is kept. An interrupt stops them all.
    workers = min(workers or spice.worker_count(), len(flavours))
    stop = threading.Event()
    failed = threading.Event()

    def sweep_one(name):
        if stop.is_set() or failed.is_set():
            return None
        try:
            return _one(kit, records[name], plans[name], axes, build, run_root, ngspice, gmin, abstol, stop)
        except Exception:
            failed.set()
            if not stop.is_set():
                print(f"devices: {name} failed, the running sweeps finish and no other flavour starts", flush=True)
            raise

    pool = ThreadPoolExecutor(max_workers=workers)
    futures = {}
    try:
        with spice.interruptible():
            for name in flavours:
                futures[name] = pool.submit(sweep_one, name)
            wait(futures.values())
    except (KeyboardInterrupt, spice.Interrupted) as error:
        stop.set()
        with spice.interruptible():
            pool.shutdown(cancel_futures=True)
        name = getattr(error, "signal_name", "SIGINT")
        raise spice.Interrupted(f"interrupted by {name}: the running sweeps stopped and their workers ended, "
                                f"no other flavour started", name) from None
    pool.shutdown()
    return _outcome(futures)


# errors that end a flavour with a line of their own; any other is raised again with its traceback
_REPORTED = (DeviceError, spice.SimulationError, FileWriteError, KitError, cells.CellError)


def _outcome(futures):
    """{flavour: table path}, or the error that names each failed flavour and what became of the rest."""
    errors = {name: future.exception() for name, future in futures.items() if future.exception() is not None}
    if not errors:
        return {name: future.result() for name, future in futures.items()}
    for error in errors.values():
        if not isinstance(error, _REPORTED):
            raise error
    finished = [name for name, future in futures.items() if name not in errors and future.result() is not None]
    skipped = [name for name, future in futures.items() if name not in errors and future.result() is None]
    parts = ["; ".join(f"{name} failed: {error}" for name, error in errors.items())]
    if finished:
        tables = "its table" if len(finished) == 1 else "their tables"
        parts.append(f"{', '.join(finished)} finished and wrote {tables}")
    if skipped:
        parts.append(f"{', '.join(skipped)} not started, since no flavour starts after a failure")
    raise DeviceError(". ".join(parts) + ". Run gileak sweep again once the failure is mended, and the finished "
                      "flavours will be served from the cache")


def confirm(kit, flavour, build, cell_dir=cells.CELL_DIR):
    """The table of one flavour, refused where its sweep job would not be the same today."""
    from .table import read
    table = read(Path(build) / "devices" / f"{flavour}.npz")
    record = geometry.flavours(kit, [flavour])[flavour]
    sweep_job, places = job(kit, record, geometry.plan(kit, record, cell_dir), Axes(), table.gmin, table.abstol)
    if not table.job_key or spice.job_key(sweep_job, kit) != table.job_key:
        raise DeviceError(f"the device table of {flavour} is stale, its sweep deck or commands changed since: "
                          f"run gileak sweep --flavour {flavour} again")
    return table
