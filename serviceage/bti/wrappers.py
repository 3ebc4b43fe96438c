from serviceage.config import ROOT
from serviceage.files import write_if_changed
from serviceage.spice.decks import render

PREFIX = "sky130_fd_pr__"


def flavour(device):
    if not device.startswith(PREFIX):
        raise ValueError(f"{device} is not a sky130_fd_pr device")
    return device[len(PREFIX):]


def wrapper_name(device):
    return f"sa_bti_{flavour(device)}"


def wrapper_text(devices, only=None):
    """One gate-source wrapper per flavour. A positive dvt weakens either polarity: the inner
    gate of an nfet sits dvt below its terminal, that of a pfet dvt above it."""
    parts = ["* threshold-shift wrappers, written by serviceage from templates/bti_wrapper.sp"]
    for device in sorted(devices.polarity):
        if only is not None and device not in only:
            continue
        sign = "" if devices.polarity[device] == "nmos" else "-"
        parts.append(render(ROOT / "templates/bti_wrapper.sp",
                            {"FLAVOUR": flavour(device), "SIGN": sign}).rstrip())
    return "\n".join(parts) + "\n"


def write_wrappers(devices, path):
    return write_if_changed(path, wrapper_text(devices))
