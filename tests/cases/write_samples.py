"""Writes the sample libraries under tests/cases from the tables of a build folder.

    .venv/bin/python tests/cases/write_samples.py build

The samples are the writer's own output at tt_025C_1v80, kept small so that the reads, verify and
power tests need no measurement. Cells that the kit median leaves out are written here as well."""

import shutil
import sys
from pathlib import Path

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent.parent))

from gileak import cap, cells, leak, liberty  # noqa: E402
from gileak.kit import Kit  # noqa: E402

CORNER = "tt_025C_1v80"
SAMPLES = {"dlxtn_1": HERE, "dlclkp_4": HERE, "sdfxtp_2": HERE, "dfrtp_1": HERE / "power"}


def main(build):
    kit = Kit()
    corner = kit.corner(CORNER)
    build = Path(build)
    for short, folder in SAMPLES.items():
        cell = cells.load(short)
        rows = leak.read_csv(build / "leak" / CORNER / f"{cell.name}.csv")
        capacitance = cap.summary(cap.read_csv(build / "cap" / CORNER / f"{cell.name}.csv"))
        library = f"{cell.name}__{CORNER}"
        liberty.write_library(folder / f"{library}.lib", kit.header, corner, library,
                              [(cell, kit.area(cell.name), rows, capacitance)])
    shutil.copy(build / "leak" / CORNER / "sky130_fd_sc_hd__dfrtp_1.csv",
                HERE / "power" / f"leak_sky130_fd_sc_hd__dfrtp_1__{CORNER}.csv")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
