"""Writes the trimmed device tables under tests/cases/devices from the tables of a build folder.

    .venv/bin/python tests/cases/write_device_samples.py build

Each sample keeps the cells' geometry of one flavour at every temperature, four Vsb and four Vds
points, the gate on a 0.05 V grid and the off-gate slice on a 0.1 V grid, and only id, igidl and
igisl, so that the fit's tests can refit a real table in seconds."""

import sys
from pathlib import Path

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent.parent))

from gileak.devices import table  # noqa: E402

SAMPLES = {"nfet_01v8": (0.42, 0.15), "pfet_01v8": (0.42, 0.15), "pfet_01v8_hvt": (0.42, 0.15)}
VSB = (0.0, 0.4, 1.2, 1.8)
VDS = (0.05, 0.2, 0.8, 1.8)


def main(build):
    for flavour, geometry in SAMPLES.items():
        source = Path(build) / "devices" / f"{flavour}.npz"
        trimmed = table.trim(table.read(source), [geometry], VSB, VDS, 0.05, 0.1, ("id", "igidl", "igisl"))
        note = (f"Written by tests/cases/write_device_samples.py from {flavour}.npz of a gileak sweep (job "
                f"{trimmed.job_key[:12]}): a test input, not a result")
        table.write(trimmed, HERE / "devices" / f"{flavour}.npz", note=note)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
