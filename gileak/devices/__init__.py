"""Device sweeps of the kit's transistors, for the leakage fit."""

FLAVOURS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_hvt", "special_nfet_01v8")


class DeviceError(Exception):
    pass


def model_name(flavour):
    if flavour not in FLAVOURS:
        raise DeviceError(f"unknown device flavour '{flavour}' (known: {', '.join(FLAVOURS)})")
    return f"sky130_fd_pr__{flavour}"
