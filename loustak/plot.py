# ==============================================================================
# plot.py  Eye diagram pictures
# ==============================================================================

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.collections import LineCollection
from matplotlib.figure import Figure
from PIL import Image

from .power import window


def eye_diagram(time, signal, period, phase, start, stop, path, title):
    """Two-bit-wide eye of [start, stop] as a PNG, sampling instants (phase + k period) centred.

    `phase` is an absolute time of one sampling instant, for example
    first + eye.latency + eye.phase.
    """
    if period <= 0:
        raise ValueError("bit period must be positive")
    moments, values = window(time, signal, start, stop)
    earliest = phase + np.ceil((start + period - phase) / period) * period
    centres = np.arange(earliest, stop - period + period * 1e-9, period)
    if centres.size == 0:
        raise ValueError("window is shorter than two bits")

    traces = []
    for centre in centres:
        inside = (moments > centre - period) & (moments < centre + period)
        edge = np.interp([centre - period, centre + period], moments, values)
        trace_time = np.concatenate(([centre - period], moments[inside], [centre + period]))
        trace = np.concatenate(([edge[0]], values[inside], [edge[1]]))
        traces.append(np.column_stack(((trace_time - centre) / period + 1.0, trace)))

    # Figure
    figure = Figure(figsize=(6, 4), dpi=100)
    canvas = FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.add_collection(LineCollection(traces, colors="tab:blue", linewidths=0.6, alpha=0.5))
    axes.axvline(1.0, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(0.0, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(0, 2)
    low, high = float(values.min()), float(values.max())
    margin = 0.05 * max(high - low, 1e-3)
    axes.set_ylim(low - margin, high + margin)
    axes.set_xlabel("Time (UI)")
    axes.set_ylabel("Differential voltage (V)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    # A noisy eye blends into thousands of colours, so the picture is saved with a
    # 64-colour palette to keep it small
    canvas.draw()
    picture = Image.fromarray(np.asarray(canvas.buffer_rgba())).convert("RGB")
    picture.quantize(colors=64).save(path, format="png", optimize=True)
    return path
