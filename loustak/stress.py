# ==============================================================================
# stress.py  Terminal voltage stress of MOS devices
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .netlist import GROUNDS
from .power import window
from .rawfile import WaveformError


@dataclass
class Row:
    name: str
    kind: str
    vgs: float
    vgd: float
    vds: float
    forward: float


@dataclass
class Report:
    rows: list
    worst: tuple      # (volts, device name, "vgs" | "vgd" | "vds")
    forward: tuple    # (volts, device name)


def stress(waves, devices, start, stop):
    """Largest |Vgs|, |Vgd| and |Vds| of each device over [start, stop]."""
    if not start <= stop:
        raise ValueError(f"window start {start} is after its stop {stop}")

    def node(name):
        if name in GROUNDS:
            return None
        return window(waves.time, waves.get(name), start, stop)[1]

    return _report(devices, node)


def at(waves, devices, moment):
    """Terminal voltages of each device at one instant, interpolated."""
    time = np.asarray(waves.time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"instant {moment:g} s is outside the waveform "
                            f"({time[0]:g} to {time[-1]:g} s)")

    def node(name):
        if name in GROUNDS:
            return None
        return np.interp([moment], time, waves.get(name))

    return _report(devices, node)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _report(devices, node):
    devices = list(devices)
    if not devices:
        raise ValueError("no MOS devices to check")

    cache = {}

    def voltage(name):
        if name not in cache:
            cache[name] = node(name)
        return 0.0 if cache[name] is None else cache[name]

    rows = []
    for device in devices:
        if device.kind not in ("n", "p"):
            raise ValueError(f"{device.name}: kind {device.kind!r} is not 'n' or 'p'")
        drain, gate = voltage(device.d), voltage(device.g)
        source, body = voltage(device.s), voltage(device.b)
        if device.kind == "n":
            forward = np.maximum(body - source, body - drain)
        else:
            forward = np.maximum(source - body, drain - body)
        rows.append(Row(name=device.name, kind=device.kind,
                        vgs=float(np.max(np.abs(gate - source))),
                        vgd=float(np.max(np.abs(gate - drain))),
                        vds=float(np.max(np.abs(drain - source))),
                        forward=float(np.max(forward))))

    worst = max(((getattr(row, which), row.name, which) for row in rows
                 for which in ("vgs", "vgd", "vds")), key=lambda entry: entry[0])
    strongest = max(rows, key=lambda row: row.forward)
    return Report(rows=rows, worst=worst, forward=(strongest.forward, strongest.name))
