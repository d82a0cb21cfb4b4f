# ==============================================================================
# tables.py  gm/ID and inverter delay tables from ngspice
# ==============================================================================
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
MOS_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
KIT_SPICEINIT = "libs.tech/ngspice/.spiceinit"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


CORNERS = (
    Corner("tt",      "tt", 27, 1.20),
    Corner("ss_hot",  "ss", 85, 1.14),
    Corner("ss_cold", "ss",  0, 1.14),
    Corner("ff_cold", "ff",  0, 1.26),
)

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------
GMID_WIDTH_UM = 10.0
GMID_LENGTHS_UM = (0.13, 0.5)
GMID_STEP = 0.025

INVERTER_WN_UM = 1.0
INVERTER_WP_UM = (1.5, 2.0, 3.0)
FANOUTS = (1, 2, 4, 8)
SUPPLY_STEPS_MV = (-50, 0, 50)

RISE_AT = 100e-12
FALL_AT = 900e-12
RAMP = 20e-12
STOP = 1.7e-9
MAX_STEP = 2e-12

POOL = 2


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Kit header and ngspice start-up file
# ------------------------------------------------------------------------------
def kit_header(corner, pdk_root):
    if corner.process not in ("tt", "ss", "ff"):
        raise ValueError(f"corner {corner.name}: no MOS section for process {corner.process!r}")
    library = Path(pdk_root) / KIT / MOS_LIBRARY
    return (f".lib {library} mos_{corner.process}\n"
            f".temp {corner.temp:g}\n"
            f".option method=gear reltol=1e-4\n")


def spiceinit(pdk_root):
    source = Path(pdk_root) / KIT / KIT_SPICEINIT
    lines = []
    for line in source.read_text().splitlines():
        if line.strip().startswith("osdi"):
            line = line.replace("$PDK_ROOT", str(pdk_root)).replace("$PDK", KIT)
            lines.append(line.strip())
    if not lines:
        raise SimulationError(f"{source} holds no osdi line")
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"failed|^\s*error|timestep too small|aborted|singular matrix"
                     r"|no such vector|no such variable|unknown subckt|could not find",
                     re.IGNORECASE)


def check_log(text, run):
    problems = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if problems:
        raise SimulationError(f"run {run}: " + " | ".join(problems[:5]))


def read_figures(text, run):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, raw = match.group(1).lower(), match.group(2)
        try:
            value = float(raw)
        except ValueError:
            raise SimulationError(f"run {run}: {name} reads {raw!r}, not a number") from None
        if name in figures and figures[name] != value:
            raise SimulationError(f"run {run}: {name} printed twice, {figures[name]} and {value}")
        figures[name] = value
    return figures


def require(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"run {run}: no figure for {', '.join(missing[:5])}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise SimulationError(f"run {run}: {', '.join(bad)} not finite")
    return {name: figures[name] for name in names}


def read_columns(path, columns, rows, run):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"run {run}: {path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"run {run}: {path.name} is empty")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"run {run}: {path.name} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape != (rows, columns):
        raise SimulationError(f"run {run}: {path.name} holds {data.shape}, "
                              f"expected {rows} rows of {columns}")
    return data


# ------------------------------------------------------------------------------
# gm/ID sweep
# ------------------------------------------------------------------------------
def length_tag(length_um):
    return f"l{round(length_um * 1000)}n"


def sweep_points(vdd):
    return int(math.floor(vdd / GMID_STEP + 1e-6)) + 1


def gmid_deck(corner, pdk_root):
    # gm and gds are the PSP model's own operating-point values (@n...[gm],
    # @n...[gds]), not a numeric derivative of id
    half = corner.vdd / 2
    lines = [f"gm/ID sweep, corner {corner.name}", kit_header(corner, pdk_root)]
    lines.append("vgn gn 0 0")
    lines.append("vgp gp 0 0")
    for length in GMID_LENGTHS_UM:
        tag = length_tag(length)
        lines.append(f"vdn_{tag} dn_{tag} 0 {half:g}")
        lines.append(f"xn_{tag} dn_{tag} gn 0 0 sg13_lv_nmos w={GMID_WIDTH_UM:g}u l={length:g}u ng=1")
        lines.append(f"vdp_{tag} dp_{tag} 0 {-half:g}")
        lines.append(f"xp_{tag} dp_{tag} gp 0 0 sg13_lv_pmos w={GMID_WIDTH_UM:g}u l={length:g}u ng=1")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for kind, source, sign in (("nmos", "vgn", 1), ("pmos", "vgp", -1)):
        vectors = []
        for length in GMID_LENGTHS_UM:
            tag = length_tag(length)
            device = f"@n.x{kind[0]}_{tag}.nsg13_lv_{kind}"
            vectors += [f"i(vd{kind[0]}_{tag})", f"{device}[gm]", f"{device}[gds]"]
        lines.append("save " + " ".join(vectors))
        lines.append(f"dc {source} 0 {sign * corner.vdd:g} {sign * GMID_STEP:g}")
        lines.append(f"wrdata {kind}.txt " + " ".join(vectors))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def gmid_rows(vgs, current, gm, gds, width_um):
    current = np.abs(current)
    gm = np.abs(gm)
    gds = np.abs(gds)
    if np.any(current <= 0):
        raise SimulationError("gm/ID sweep has a point with no drain current")
    return np.column_stack([vgs, current, gm, gds, gm / current, current / width_um])


def write_gmid(corner, folder, outdir, run):
    rows = sweep_points(corner.vdd)
    columns = 1 + 3 * len(GMID_LENGTHS_UM)
    written = []
    for kind in ("nmos", "pmos"):
        data = read_columns(folder / f"{kind}.txt", columns, rows, run)
        for index, length in enumerate(GMID_LENGTHS_UM):
            first = 1 + 3 * index
            table = gmid_rows(data[:, 0], data[:, first], data[:, first + 1],
                              data[:, first + 2], GMID_WIDTH_UM)
            path = outdir / f"gmid_{corner.name}_{kind}_{length_tag(length)}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["vgs", "id", "gm", "gds", "gm_id", "id_w"])
                for row in table:
                    writer.writerow([f"{row[0]:.4f}"] + [f"{value:.6e}" for value in row[1:]])
            written.append(path)
    return written


# ------------------------------------------------------------------------------
# Inverter delay
# ------------------------------------------------------------------------------
def width_tag(wp_um):
    return f"wp{wp_um:g}".replace(".", "p")


def chain_tag(wp_um, fanout):
    return f"{width_tag(wp_um)}_fo{fanout}"


def supply_tag(step_mv):
    return ("m" if step_mv < 0 else "p") + str(abs(step_mv))


def delay_deck(corner, pdk_root):
    lines = [f"Inverter delay, corner {corner.name}", kit_header(corner, pdk_root)]
    lines.append(f"vsupply vdd 0 {corner.vdd:g}")
    lines.append(f"vramp ramp 0 pwl(0 0 {RISE_AT:g} 0 {RISE_AT + RAMP:g} 1 "
                 f"{FALL_AT:g} 1 {FALL_AT + RAMP:g} 0)")
    lines.append("bin in 0 v = v(ramp)*v(vdd)")
    lines.append(".subckt inverter a y vdd wp=2u")
    lines.append(f"xn y a 0 0 sg13_lv_nmos w={INVERTER_WN_UM:g}u l=0.13u")
    lines.append("xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u")
    lines.append(".ends inverter")

    # Each chain: a shaping inverter, the driver loaded like the device under
    # test, the device under test, and its fan-out. Load outputs are left open.
    for wp in INVERTER_WP_UM:
        for fanout in FANOUTS:
            tag = chain_tag(wp, fanout)
            size = f"vdd inverter wp={wp:g}u"
            lines.append(f"xshape_{tag} in s_{tag} {size}")
            lines.append(f"xdriver_{tag} s_{tag} a_{tag} {size}")
            for index in range(1, fanout):
                lines.append(f"xside_{tag}_{index} s_{tag} side_{tag}_{index} {size}")
            lines.append(f"xdut_{tag} a_{tag} y_{tag} {size}")
            for index in range(fanout):
                lines.append(f"xload_{tag}_{index} y_{tag} load_{tag}_{index} {size}")

    lines.append(".control")
    saves = [f"v(a_{chain_tag(wp, fo)}) v(y_{chain_tag(wp, fo)})"
             for wp in INVERTER_WP_UM for fo in FANOUTS]
    lines.append("save " + " ".join(saves))
    for step in SUPPLY_STEPS_MV:
        supply = corner.vdd + step / 1000
        half, low, high = 0.5 * supply, 0.2 * supply, 0.8 * supply
        lines.append(f"alter vsupply dc = {supply:.4f}")
        lines.append(f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}")
        for wp in INVERTER_WP_UM:
            for fanout in FANOUTS:
                tag = chain_tag(wp, fanout)
                suffix = f"{tag}_{supply_tag(step)}"
                a, y = f"v(a_{tag})", f"v(y_{tag})"
                lines.append(f"meas tran tphl_{suffix} trig {a} val={half:.4f} rise=1 "
                             f"targ {y} val={half:.4f} fall=1")
                lines.append(f"meas tran tplh_{suffix} trig {a} val={half:.4f} fall=1 "
                             f"targ {y} val={half:.4f} rise=1")
                lines.append(f"meas tran rise_{suffix} trig {y} val={low:.4f} rise=1 "
                             f"targ {y} val={high:.4f} rise=1")
                lines.append(f"meas tran fall_{suffix} trig {y} val={high:.4f} fall=1 "
                             f"targ {y} val={low:.4f} fall=1")
        lines.append("destroy all")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def delay_names():
    return [f"{kind}_{chain_tag(wp, fo)}_{supply_tag(step)}"
            for kind in ("tphl", "tplh", "rise", "fall")
            for wp in INVERTER_WP_UM for fo in FANOUTS for step in SUPPLY_STEPS_MV]


def sensitivity_ps_per_mv(delay_low, delay_high, step_mv):
    """Central difference of delay (s) over supply, in ps per mV; negative
    when the delay falls as the supply rises."""
    return (delay_high - delay_low) * 1e12 / (2 * step_mv)


def delay_rows(corner, figures):
    rows, sensitivities = [], []
    step = max(SUPPLY_STEPS_MV)
    for wp in INVERTER_WP_UM:
        for fanout in FANOUTS:
            tag = chain_tag(wp, fanout)
            average = {}
            for supply_step in SUPPLY_STEPS_MV:
                suffix = f"{tag}_{supply_tag(supply_step)}"
                values = [figures[f"{kind}_{suffix}"] for kind in ("tphl", "tplh", "rise", "fall")]
                if min(values) <= 0:
                    raise SimulationError(f"run delay_{corner.name}: {suffix} has a delay or "
                                          f"edge that is not positive")
                rows.append([corner.name, wp, fanout, corner.vdd + supply_step / 1000]
                            + [value * 1e12 for value in values])
                average[supply_step] = 0.5 * (values[0] + values[1])
            if fanout == 4:
                sensitivities.append([corner.name, wp, corner.vdd, average[0] * 1e12,
                                      sensitivity_ps_per_mv(average[-step], average[step], step)])
    return rows, sensitivities


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_ngspice(folder, deck, run):
    log = folder / f"{run}.log"
    log.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"run {run}: ngspice exited with {result.returncode}, see {log}")
    check_log(text, run)
    return text


def simulate(corner, kind, pdk_root, runs):
    folder = runs / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    run = f"{kind}_{corner.name}"
    if kind == "gmid":
        for stale in ("nmos.txt", "pmos.txt"):
            (folder / stale).unlink(missing_ok=True)
    deck = folder / f"{run}.sp"
    builder = gmid_deck if kind == "gmid" else delay_deck
    deck.write_text(builder(corner, pdk_root))
    return folder, run, run_ngspice(folder, deck.name, run)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m loustak.tables OUTDIR", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    outdir = Path(argv[0]).resolve()
    runs = outdir / "runs"
    outdir.mkdir(parents=True, exist_ok=True)

    jobs = [(corner, kind) for corner in CORNERS for kind in ("gmid", "delay")]
    try:
        with ThreadPoolExecutor(max_workers=POOL) as pool:
            futures = [pool.submit(simulate, corner, kind, pdk_root, runs) for corner, kind in jobs]
            results = [future.result() for future in futures]

        written, delays, sensitivities = [], [], []
        for (corner, kind), (folder, run, text) in zip(jobs, results):
            if kind == "gmid":
                written += write_gmid(corner, folder, outdir, run)
            else:
                figures = require(read_figures(text, run), delay_names(), run)
                rows, fo4 = delay_rows(corner, figures)
                delays += rows
                sensitivities += fo4
    except (SimulationError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    # Delay and sensitivity files
    delay_path = outdir / "inverter_delay.csv"
    with delay_path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "wp_um", "fanout", "vdd", "tphl_ps", "tplh_ps", "rise_ps", "fall_ps"])
        for row in delays:
            writer.writerow(row[:3] + [f"{row[3]:.3f}"] + [f"{value:.2f}" for value in row[4:]])
    sensitivity_path = outdir / "fo4_sensitivity.csv"
    with sensitivity_path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "wp_um", "vdd", "fo4_ps", "ps_per_mv"])
        for row in sensitivities:
            writer.writerow(row[:2] + [f"{row[2]:.3f}", f"{row[3]:.2f}", f"{row[4]:.4f}"])
    written += [delay_path, sensitivity_path]

    for row in sensitivities:
        print(f"{row[0]:8s} wp={row[1]:g}u  fo4 = {row[3]:6.2f} ps  {row[4]:+.4f} ps/mV")
    print(f"{len(written)} tables in {outdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
