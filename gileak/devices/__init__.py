"""Device sweeps of the kit's transistors, for the leakage fit."""

import re

# the flavours that the specification names; every flavour that a described cell draws joins them
FLAVOURS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_hvt", "special_nfet_01v8")

PREFIX = "sky130_fd_pr__"


class DeviceError(Exception):
    pass


def model_name(flavour):
    if not isinstance(flavour, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", flavour):
        raise DeviceError(f"'{flavour}' is no device flavour name (a flavour is named as in {PREFIX}nfet_01v8)")
    return f"{PREFIX}{flavour}"


def flavour_of(model):
    """The flavour of a kit device model, sky130_fd_pr__FLAVOUR."""
    if not model.lower().startswith(PREFIX):
        raise DeviceError(f"device model {model} is no {PREFIX} transistor")
    return model[len(PREFIX):].lower()
