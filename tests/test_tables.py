# ==============================================================================
# test_tables.py  Parsing and arithmetic of the table builder
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from loustak import tables
from loustak.tables import Corner, SimulationError

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Measure logs
# ------------------------------------------------------------------------------
def test_known_measure_is_read():
    text = (CASES / "tables_measures.log").read_text()
    tables.check_log(text, "case")
    figures = tables.read_figures(text, "case")
    picked = tables.require(figures, ["tphl_wp2_fo4_p0", "fall_wp2_fo4_p0"], "case")
    assert picked["tphl_wp2_fo4_p0"] == pytest.approx(5.325617e-11, rel=1e-9)
    assert picked["fall_wp2_fo4_p0"] == pytest.approx(7.195722e-11, rel=1e-9)
    assert "temp" not in figures


def test_failed_measure_raises():
    text = (CASES / "tables_failed.log").read_text()
    with pytest.raises(SimulationError, match="run delay_ss_hot.*rise_wp2_fo8_m50"):
        tables.check_log(text, "delay_ss_hot")


def test_missing_figure_raises():
    figures = tables.read_figures((CASES / "tables_failed.log").read_text(), "case")
    with pytest.raises(SimulationError, match="rise_wp2_fo8_m50"):
        tables.require(figures, ["tphl_wp2_fo8_m50", "rise_wp2_fo8_m50"], "case")


def test_garbled_value_raises():
    with pytest.raises(SimulationError, match="not a number"):
        tables.read_figures("tphl_x = 1.2.3e-11\n", "case")


def test_conflicting_repeat_raises():
    with pytest.raises(SimulationError, match="printed twice"):
        tables.read_figures("tphl_x = 1e-11\ntphl_x = 2e-11\n", "case")


def test_timestep_failure_raises():
    with pytest.raises(SimulationError, match="run gmid_tt"):
        tables.check_log("doAnalyses: TRAN:  Timestep too small\n", "gmid_tt")


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------
def test_columns_are_read():
    data = tables.read_columns(CASES / "tables_wrdata.txt", 4, 3, "case")
    assert data[1, 0] == pytest.approx(0.025)
    assert data[1, 2] == pytest.approx(2.07236e-08)


def test_short_sweep_raises():
    with pytest.raises(SimulationError, match="expected 4 rows"):
        tables.read_columns(CASES / "tables_wrdata.txt", 4, 4, "case")


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(SimulationError, match="was not written"):
        tables.read_columns(tmp_path / "nmos.txt", 4, 3, "case")


def test_garbled_sweep_raises(tmp_path):
    path = tmp_path / "nmos.txt"
    path.write_text("v-sweep a b c\n0 1 2 3\n0.025 1 x 3\n")
    with pytest.raises(SimulationError, match="not numbers"):
        tables.read_columns(path, 4, 2, "case")


def test_gmid_rows():
    vgs = np.array([0.5, -0.6])
    current = np.array([2e-4, -4e-4])
    table = tables.gmid_rows(vgs, current, np.array([3e-3, -2e-3]), np.array([1e-4, 2e-4]), 10.0)
    assert table[0, 4] == pytest.approx(15.0)
    assert table[1, 4] == pytest.approx(5.0)
    assert table[0, 5] == pytest.approx(2e-5)
    assert table[1, 1] == pytest.approx(4e-4)
    assert table[1, 0] == pytest.approx(-0.6)


def test_gmid_rows_without_current_raise():
    with pytest.raises(SimulationError):
        tables.gmid_rows(np.zeros(1), np.zeros(1), np.ones(1), np.ones(1), 10.0)


# ------------------------------------------------------------------------------
# Delay arithmetic
# ------------------------------------------------------------------------------
def test_sensitivity_sign_and_scale():
    assert tables.sensitivity_ps_per_mv(60e-12, 50e-12, 50) == pytest.approx(-0.1)
    assert tables.sensitivity_ps_per_mv(50e-12, 60e-12, 50) == pytest.approx(0.1)


def synthetic_figures(nominal_fall, nominal_rise):
    figures = {}
    for name in tables.delay_names():
        kind, rest = name.split("_", 1)
        figures[name] = 30e-12
        if rest.endswith("_p0") and "_fo4_" in rest:
            figures[name] = {"tphl": nominal_fall, "tplh": nominal_rise}.get(kind, 30e-12)
    return figures


@pytest.mark.parametrize("fall, rise", [(40e-12, 60e-12), (60e-12, 40e-12)])
def test_fo4_average(fall, rise):
    corner = Corner("tt", "tt", 27, 1.2)
    figures = synthetic_figures(fall, rise)
    rows, sensitivities = tables.delay_rows(corner, figures)
    assert len(rows) == len(tables.INVERTER_WP_UM) * len(tables.FANOUTS) * 3
    assert [row[3] for row in sensitivities] == pytest.approx([50.0] * 3)
    fo4 = [row for row in rows if row[2] == 4 and row[3] == pytest.approx(1.2)]
    assert fo4[0][4] == pytest.approx(fall * 1e12)
    assert fo4[0][5] == pytest.approx(rise * 1e12)


def test_negative_delay_raises():
    figures = synthetic_figures(40e-12, 60e-12)
    figures["fall_wp3_fo8_m50"] = -1e-12
    with pytest.raises(SimulationError, match="wp3_fo8_m50"):
        tables.delay_rows(Corner("tt", "tt", 27, 1.2), figures)


# ------------------------------------------------------------------------------
# Kit header
# ------------------------------------------------------------------------------
def test_unknown_process_raises():
    with pytest.raises(ValueError, match="nokit"):
        tables.kit_header(Corner("tt", "nokit", 27, 1.2), "/opt/pdk")


def test_header_names_section_and_temperature():
    header = tables.kit_header(Corner("ss_cold", "ss", 0, 1.14), "/opt/pdk")
    assert "cornerMOSlv.lib mos_ss\n" in header
    assert ".temp 0\n" in header


def test_spiceinit_expands_kit_paths(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* comment\nosdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    text = tables.spiceinit(tmp_path)
    assert f"osdi '{tmp_path}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'" in text
    assert "set num_threads=1" in text


def test_spiceinit_without_osdi_raises(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("* nothing here\n")
    with pytest.raises(SimulationError, match="no osdi"):
        tables.spiceinit(tmp_path)
