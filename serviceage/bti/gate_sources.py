import hashlib
from pathlib import Path

from serviceage.bti.stress import instances
from serviceage.errors import ServiceageError
from serviceage.files import write_if_changed


class GateSourceError(ServiceageError, ValueError):
    pass


def gate_source_netlist(cell, shifts, polarity, note):
    """The cell as it stands in its netlist, each transistor's gate behind a DC source at its
    shift in V: an nfet's inner gate sits the shift below its terminal, a pfet's above. It
    edits the cell file itself and not the aged netlist, so a fault of the aged-netlist writer
    cannot reach the checks and studies that use it."""
    found = {instance.line: instance for instance in instances(cell.netlist, cell.name)}
    names = {instance.name for instance in found.values()}
    if set(shifts) != names:
        raise GateSourceError(f"{cell.name}: the shifts name {sorted(shifts)}, the cell "
                              f"{sorted(names)}")
    lines = [f"* {cell.name} with gate sources: {note}"]
    for number, line in enumerate(cell.netlist.read_text().splitlines(), 1):
        if number not in found:
            lines.append(line)
            continue
        instance = found[number]
        inner = f"{instance.name.lower()}_gate"
        shift = shifts[instance.name]
        if polarity[instance.device] == "nmos":
            lines.append(f"V{instance.name} {instance.gate} {inner} dc {shift:.6g}")
        else:
            lines.append(f"V{instance.name} {inner} {instance.gate} dc {shift:.6g}")
        words = line.split()
        lines.append(" ".join(words[:2] + [inner] + words[3:]))
    return "\n".join(lines) + "\n"


def write_netlist(out_dir, cell, text):
    """A netlist named by its content, so equal netlists give equal decks and share the cache."""
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    return write_if_changed(Path(out_dir) / f"{cell.name}_{digest}.spice", text)
