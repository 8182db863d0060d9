"""spice.run_jobs on stand-in workers, as a program: standin_workers.py FOLDER JOB..."""

import hashlib
import os
import sys
import time
from pathlib import Path

import numpy

from gileak import spice

# a slow job's sleep, by count, should nothing end it
SLOW_NAPS = 3000


# A job named quick* answers at once, slow* sleeps, failing* raises a SimulationError, broken* a
# ValueError, and lost* exits; each writes its worker's pid to FOLDER/NAME.started first, and a slow
# job that ends by itself writes NAME.finished.
class Engine:
    def __init__(self, folder, spinit):
        self.folder = Path(folder)

    def job(self, job):
        started = Path(job.deck)
        started.write_text(f"{os.getpid()}\n")
        if job.name.startswith("lost"):
            os._exit(9)
        if job.name.startswith("failing"):
            raise spice.SimulationError(f"deck {job.name}: stand-in failure")
        if job.name.startswith("broken"):
            raise ValueError(f"{job.name}: stand-in bug")
        if job.name.startswith("slow"):
            for _ in range(SLOW_NAPS):
                time.sleep(0.1)
            started.with_suffix(".finished").write_text("")
        return spice.Result(job.name, [{"v": numpy.zeros(3)}], list(job.commands), "op")


# The spawned workers import this file again as __mp_main__, so these stand in for ngspice there too.
spice.Engine = Engine
spice.worker_init = lambda kit: ""
spice.job_key = lambda job, kit: hashlib.sha256(job.name.encode()).hexdigest()


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    jobs = [spice.Job(name, str(folder / f"{name}.started"), ["op"]) for name in sys.argv[2:]]
    try:
        results = spice.run_jobs(jobs, None, folder / "run", workers=2, cache=folder / "cache")
    except spice.SimulationError as error:
        print(f"standin: {error}", file=sys.stderr)
        sys.exit(1)
    print("done " + " ".join(result.name for result in results))
