# ==============================================================================
# test_stress.py  Device terminal stress tests
# ==============================================================================


import numpy as np
import pytest

from loustak.netlist import Device, mos_devices
from loustak.rawfile import WaveformError, Waveforms, canonical, read
from loustak.stress import at, stress

TIME  = np.array([0.0, 1e-9, 1.5e-9, 2e-9, 2.2e-9, 4e-9])


def waves(**nodes):
    vectors = {canonical(name): np.asarray(values, dtype=float) for name, values in nodes.items()}
    return Waveforms(time=TIME, names=[f"v({name})" for name in nodes], vectors=vectors,
                     source="synthetic")


# Synthetic node voltages
BASE = dict(
    vdd=[1.2] * 6,
    gate=[0.0, 0.2, 0.9, 1.4, 0.3, 0.0],
    drain=[0.0, 0.0, 0.0, 0.6, 1.1, 1.1],
    mid=[0.6] * 6,
    low=[0.0, 0.0, -0.2, 0.0, 0.0, 0.0],
    half=[0.3] * 6,
    peak_a=[0.0, 0.0, 1.30, 0.0, 0.0, 0.0],
    peak_b=[0.0, 0.0, 0.0, 0.0, 1.45, 0.0],
)


def test_known_peaks():
    device = Device("xdut.xm1", "n", "drain", "gate", "0", "gnd")
    row = stress(waves(**BASE), [device], 0.0, 4e-9).rows[0]
    assert (row.vgs, row.vgd, row.vds) == pytest.approx((1.4, 1.1, 1.1), abs=1e-12)
    assert row.forward == pytest.approx(0.0, abs=1e-12)


def test_window_ends_interpolated():
    device = Device("xm1", "n", "drain", "gate", "0", "0")
    report = stress(waves(**BASE), [device], 0.0, 1.75e-9)
    assert report.rows[0].vgs == pytest.approx(1.15, abs=1e-12)
    assert report.worst == pytest.approx((1.15, "xm1", "vgs"), abs=1e-12)
    late = stress(waves(**BASE), [device], 3e-9, 4e-9)
    assert late.rows[0].vgs == pytest.approx(0.3 * 5 / 9, abs=1e-12)


def test_at_one_instant():
    device = Device("xm1", "n", "drain", "gate", "0", "0")
    row = at(waves(**BASE), [device], 1.75e-9).rows[0]
    assert (row.vgs, row.vgd, row.vds) == pytest.approx((1.15, 0.85, 0.3), abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_both_orders(reverse):
    smaller = Device("xsmall", "n", "half", "peak_a", "0", "0")   # Vgs 1.30 V, Vgd 1.0 V
    larger = Device("xlarge", "p", "peak_b", "half", "0", "0")    # Vds 1.45 V, Vgd 1.15 V
    devices = [larger, smaller] if reverse else [smaller, larger]
    report = stress(waves(**BASE), devices, 0.0, 4e-9)
    rows = {row.name: row for row in report.rows}
    assert (rows["xsmall"].vgs, rows["xsmall"].vgd, rows["xsmall"].vds) == \
        pytest.approx((1.30, 1.0, 0.3), abs=1e-12)
    assert (rows["xlarge"].vgs, rows["xlarge"].vgd, rows["xlarge"].vds) == \
        pytest.approx((0.3, 1.15, 1.45), abs=1e-12)
    assert report.worst == pytest.approx((1.45, "xlarge", "vds"), abs=1e-12)
    assert stress(waves(**BASE), [smaller], 0.0, 4e-9).worst == \
        pytest.approx((1.30, "xsmall", "vgs"), abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_forward_bias_by_kind(reverse):
    nmos = Device("xn", "n", "mid", "gate", "low", "0")     # body 0.2 V above its source
    pmos = Device("xp", "p", "vdd", "gate", "mid", "mid")   # drain 0.6 V above its body
    devices = [nmos, pmos][::-1] if reverse else [nmos, pmos]
    report = stress(waves(**BASE), devices, 0.0, 4e-9)
    rows = {row.name: row for row in report.rows}
    assert rows["xn"].forward == pytest.approx(0.2, abs=1e-12)
    assert rows["xp"].forward == pytest.approx(0.6, abs=1e-12)
    assert report.forward == pytest.approx((0.6, "xp"), abs=1e-12)


def test_missing_node_fails():
    device = Device("xm1", "n", "drain", "gate", "nowhere", "0")
    with pytest.raises(WaveformError, match="nowhere"):
        stress(waves(**BASE), [device], 0.0, 4e-9)
    with pytest.raises(WaveformError, match="nowhere"):
        at(waves(**BASE), [device], 1e-9)


def test_empty_and_bad_input():
    with pytest.raises(ValueError):
        stress(waves(**BASE), [], 0.0, 4e-9)
    with pytest.raises(WaveformError):
        stress(waves(**BASE), [Device("xm1", "n", "drain", "gate", "0", "0")], 0.0, 5e-9)
    with pytest.raises(WaveformError):
        at(waves(**BASE), [Device("xm1", "n", "drain", "gate", "0", "0")], -1e-9)
    with pytest.raises(ValueError):
        stress(waves(**BASE), [Device("xm1", "x", "drain", "gate", "0", "0")], 0.0, 4e-9)


def test_ngspice_names_match(hierarchy_case):
    # Every flattened node must be found in the raw file that ngspice wrote from the deck
    devices = mos_devices(hierarchy_case / "run.sp")
    report = stress(read(hierarchy_case / "hierarchy.raw"), devices, 0.0, 2e-9)
    assert len(report.rows) == 5
    assert 1.2 <= report.worst[0] < 1.5
