from serviceage.config import ROOT, current_devices
from serviceage.files import write_if_changed
from serviceage.spice.decks import render

# default values of the parameters that a wrapper takes, per kit family; the sky130 models
# take W and L in um, sg13g2's in metres with the suffix u
DEFAULTS = {"sky130": {"w": "1", "l": "0.15"},
            "ihp": {"w": "1u", "l": "0.13u", "ad": "0", "as": "0", "pd": "0", "ps": "0"}}


def flavour(device, devices=None):
    """The part of a transistor's name that names its wrapper."""
    devices = devices or current_devices()
    if devices.family == "sky130":
        prefix = "sky130_fd_pr__"
        if not device.startswith(prefix):
            raise ValueError(f"{device} is not a sky130_fd_pr device")
        return device[len(prefix):]
    return device


def wrapper_name(device, devices=None):
    return f"sa_bti_{flavour(device, devices)}"


def wrapper_text(devices, only=None):
    """One gate-source wrapper per flavour. A positive dvt weakens either polarity: the inner
    gate of an nfet sits dvt below its terminal, that of a pfet dvt above it. Every parameter
    that a cell may set is passed on to the kit's subcircuit."""
    parts = ["* threshold-shift wrappers, written by serviceage from templates/bti_wrapper.sp"]
    defaults = DEFAULTS[devices.family]
    for device in sorted(devices.polarity):
        if only is not None and device not in only:
            continue
        sign = "" if devices.polarity[device] == "nmos" else "-"
        parts.append(render(ROOT / "templates/bti_wrapper.sp", {
            "FLAVOUR": flavour(device, devices), "SIGN": sign, "DEVICE": device,
            "DEFAULTS": " ".join(f"{name}={defaults[name]}" for name in devices.parameters),
            "PASSED": " ".join(f"{name}={{{name}}}" for name in devices.parameters),
        }).rstrip())
    return "\n".join(parts) + "\n"


def write_wrappers(devices, path):
    return write_if_changed(path, wrapper_text(devices))
