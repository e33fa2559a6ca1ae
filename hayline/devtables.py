# ==============================================================================
# devtables.py        SKY130 1.8 V transistor and inverter tables
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hayline.limits.toml"

# ------------------------------------------------------------------------------
# Sweep settings
# ------------------------------------------------------------------------------

DEVICES        = ("nfet", "pfet")
LENGTHS        = (0.15, 0.5, 1.0)      # um
SWEEP_WIDTH    = 2.0                   # um, one finger
GATE_STEP      = 0.01                  # V
PROBE_HZ       = 1e6                   # gate current probe for Cgg
DIFFUSION      = 0.29                  # um, source and drain length

DENSITY_ROWS   = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200)        # uA/um
GATE_ROWS_FROM = 0.3                                                  # V
GMID_ROWS      = (4, 6, 8, 10, 12, 14, 16, 18, 20, 22, 24)            # 1/V
GDS_ROWS       = (6, 10, 14, 18)                                      # 1/V

RON_WIDTHS     = (1.0, 5.0, 20.0)      # um
RON_VDS        = 0.1                   # V

INV_WN         = 0.65                  # um
INV_WP         = 1.0                   # um
INV_L          = 0.15                  # um
FANOUTS        = (1, 2, 3.5, 4, 6, 8)
BETA_WIDTHS    = (0.65, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.4, 2.8, 3.2)   # pfet um at FO4
BETA_FANOUT    = 4
SOURCE_OHMS    = 50
EDGE           = 60e-12
PERIOD         = 1.2e-9

RESCAP = {"nom": "typical", "high": "high", "low": "low"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Corner and model header
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def load_corner(name, limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    corners = {entry["name"]: entry for entry in table.get("corner", [])}
    if name not in corners:
        raise ValueError(f"unknown corner {name!r}, known: {', '.join(corners)}")
    entry = corners[name]
    corner = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    entry.get("res", "nom"), entry.get("cap", "nom"))
    if corner.res not in RESCAP or corner.cap not in RESCAP:
        raise ValueError(f"corner {name!r} has an unknown res or cap setting")
    return corner


def model_header(corner, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    rescap = f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* run at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"]
    lines += [f".param {switch}=0" for switch in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {factor}=1" for factor in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise FileNotFoundError(f"model file missing: {path}")
        lines.append(f".include {path}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

def transistor(name, device, drain, gate, source, body, w, l):
    area = w * DIFFUSION
    perimeter = 2 * (w + DIFFUSION)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device}_01v8 "
            f"w={w:g} l={l:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def probe(name, device, quantity):
    return f"@m.x{name}.msky130_fd_pr__{device}_01v8[{quantity}]"


def gate_points(vdd, step=GATE_STEP):
    intervals = vdd / step
    if abs(intervals - round(intervals)) > 1e-6:
        raise ValueError(f"vdd {vdd} is not a whole number of {step} V steps")
    return int(round(intervals)) + 1


def sweep_deck(corner, device, output):
    # The pfet is swept with negative gate and drain voltages, so every deck keeps
    # source and body at ground and the tables report magnitudes.
    sign = 1 if device == "nfet" else -1
    count = gate_points(corner.vdd)
    lines = [f"* {device}_01v8 gate sweep", model_header(corner),
             f"Vd d 0 {sign * corner.vdd / 2:g}",
             "Vg g 0 0 ac 1"]
    for k, length in enumerate(LENGTHS):
        lines.append(f"Vs{k} g g{k} 0")
        lines.append(transistor(f"m{k}", device, "d", f"g{k}", "0", "0", SWEEP_WIDTH, length))

    lines += [".control", "set numdgt=9", f"let points = {count}", "let probe_gate = vector(points)"]
    lines += [f"let probe_cgg_{k} = vector(points)" for k in range(len(LENGTHS))]
    lines += ["let k = 0",
              "while k < points",
              f"  let vgate = {sign * GATE_STEP:g} * k",
              "  alter Vg dc = $&vgate",
              f"  ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
              "  let const.probe_gate[k] = vgate"]
    lines += [f"  let const.probe_cgg_{k}[k] = imag(vs{k}#branch) / (2 * pi * {PROBE_HZ:g})"
              for k in range(len(LENGTHS))]
    lines += ["  destroy", "  let k = k + 1", "end"]

    saved = [probe(f"m{k}", device, quantity) for k in range(len(LENGTHS)) for quantity in ("id", "gm", "gds")]
    lines.append("save " + " ".join(saved))
    lines.append(f"dc Vg 0 {sign * GATE_STEP * (count - 1):.6g} {sign * GATE_STEP:g}")
    names = ["vgs"]
    lines.append("let vgs = const.probe_gate")
    for k in range(len(LENGTHS)):
        for quantity in ("id", "gm", "gds"):
            lines.append(f"let {quantity}_{k} = abs({probe(f'm{k}', device, quantity)})")
            names.append(f"{quantity}_{k}")
        lines.append(f"let cgg_{k} = const.probe_cgg_{k}")
        names.append(f"cgg_{k}")
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {output} " + " ".join(names),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ron_deck(corner):
    lines = ["* triode on-resistance", model_header(corner)]
    names = []
    for device, sign in (("nfet", 1), ("pfet", -1)):
        lines.append(f"Vg{device} g{device} 0 {sign * corner.vdd:g}")
        for k, width in enumerate(RON_WIDTHS):
            tag = f"{device}{k}"
            lines.append(f"Vd{tag} d{tag} 0 {sign * RON_VDS:g}")
            lines.append(transistor(tag, device, f"d{tag}", f"g{device}", "0", "0", width, INV_L))
            names.append(tag)
    lines += [".control", "set numdgt=9", "op"]
    lines += [f"let ron_{tag} = {RON_VDS:g} / abs(vd{tag}#branch)" for tag in names]
    lines += ["print " + " ".join(f"ron_{tag}" for tag in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", [f"ron_{tag}" for tag in names]


def inverter_chain(tag, fanout, wn, wp, vdd):
    # Shaper, driver, device under test and two more stages, every one loaded to the
    # same fanout. A fractional fanout is one 1x stage plus an inverter scaled to
    # (fanout - 1), whose own output carries its fanout in turn.
    lines = [f"R{tag} src {tag}_in {SOURCE_OHMS}",
             f"X{tag}_0 {tag}_in {tag}_1 vdd inv wn={wn:g} wp={wp:g}"]
    for stage in range(1, 5):
        lines.append(f"X{tag}_{stage} {tag}_{stage} {tag}_{stage + 1} vdd inv wn={wn:g} wp={wp:g}")
    lines.append(f"X{tag}_5 {tag}_5 {tag}_6 vdd inv wn={wn * fanout:.4g} wp={wp * fanout:.4g}")
    extra = fanout - 1
    if extra > 0:
        for stage in (2, 3, 4):
            lines.append(f"X{tag}_d{stage} {tag}_{stage} {tag}_d{stage} vdd inv "
                         f"wn={wn * extra:.4g} wp={wp * extra:.4g}")
            lines.append(f"X{tag}_e{stage} {tag}_d{stage} {tag}_e{stage} vdd inv "
                         f"wn={wn * extra * fanout:.4g} wp={wp * extra * fanout:.4g}")
    half, low, high = f"{vdd / 2:g}", f"{0.2 * vdd:g}", f"{0.8 * vdd:g}"
    lines += [
        f".meas tran tphl_{tag} trig v({tag}_2) val={half} rise=2 targ v({tag}_3) val={half} fall=2",
        f".meas tran tplh_{tag} trig v({tag}_2) val={half} fall=2 targ v({tag}_3) val={half} rise=2",
        f".meas tran tfall_{tag} trig v({tag}_3) val={high} fall=2 targ v({tag}_3) val={low} fall=2",
        f".meas tran trise_{tag} trig v({tag}_3) val={low} rise=2 targ v({tag}_3) val={high} rise=2",
    ]
    return lines


def inverter_deck(corner):
    junction = {}
    for side in ("wn", "wp"):
        junction[side] = (f"ad={{{side}*{DIFFUSION}}} as={{{side}*{DIFFUSION}}} "
                          f"pd={{2*({side}+{DIFFUSION})}} ps={{2*({side}+{DIFFUSION})}}")
    width = PERIOD / 2 - EDGE
    lines = ["* inverter delay against fanout", model_header(corner),
             f".subckt inv in out vdd wn={INV_WN:g} wp={INV_WP:g}",
             f"Xn out in 0 0 sky130_fd_pr__nfet_01v8 w={{wn}} l={INV_L:g} {junction['wn']}",
             f"Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={{wp}} l={INV_L:g} {junction['wp']}",
             ".ends",
             "Vdd vdd 0 {vdd}",
             f"Vin src 0 pulse(0 {{vdd}} 200p {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})"]
    for fanout in FANOUTS:
        lines += inverter_chain(fanout_tag(fanout), fanout, INV_WN, INV_WP, corner.vdd)
    for wp in BETA_WIDTHS:
        lines += inverter_chain(beta_tag(wp), BETA_FANOUT, INV_WN, wp, corner.vdd)
    lines += [f".tran 2p {2 * PERIOD + 0.2e-9:g}", ".end"]
    return "\n".join(lines) + "\n"


def fanout_tag(fanout):
    return "fo" + f"{fanout:g}".replace(".", "p")


def beta_tag(wp):
    return "wp" + f"{wp:g}".replace(".", "p")


# ------------------------------------------------------------------------------
# Running and reading ngspice
# ------------------------------------------------------------------------------

def run_ngspice(deck, folder):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"ngspice wrote no table at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: rows do not match the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric entry") from error
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite entry")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    return {name: data[:, header.index(name)] for name in names}


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise ValueError(f"figure {name} printed twice")
            found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no value for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Derived quantities
# ------------------------------------------------------------------------------

def gm_over_id(gm, current):
    gm = np.asarray(gm, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ValueError("drain current must be positive")
    return gm / current


def transit_frequency(gm, cgg):
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise ValueError("gate capacitance must be positive")
    return np.asarray(gm, dtype=float) / (2 * math.pi * cgg)


def device_curves(columns, index, width=SWEEP_WIDTH):
    current = columns[f"id_{index}"]
    gm = columns[f"gm_{index}"]
    gds = columns[f"gds_{index}"]
    keep = current > 0
    return {
        "vgs": np.abs(columns["vgs"][keep]),
        "density": current[keep] / width * 1e6,
        "gmid": gm_over_id(gm[keep], current[keep]),
        "ft": transit_frequency(gm[keep], columns[f"cgg_{index}"][keep]),
        "gdsid": gds[keep] / current[keep],
        "gain": gm[keep] / gds[keep],
        "row": width / gds[keep] * 1e-3,
    }


def above_peak(curves):
    # Walk down from the top of the sweep while gm/ID rises and the current falls.
    # This stops at the gm/ID peak, below which leakage sets the current.
    gmid, density = curves["gmid"], curves["density"]
    start = len(gmid) - 1
    while start > 0 and gmid[start - 1] > gmid[start] and density[start - 1] < density[start]:
        start -= 1
    return {key: value[start:] for key, value in curves.items()}


def at_density(curves, density, key):
    branch = above_peak(curves)
    x = np.log(branch["density"])
    target = math.log(density)
    if len(x) < 2 or target < x[0] or target > x[-1]:
        return None
    return float(np.interp(target, x, branch[key]))


def at_gmid(curves, gmid, key):
    branch = above_peak(curves)
    x = branch["gmid"][::-1]
    if len(x) < 2 or gmid < x[0] or gmid > x[-1]:
        return None
    return float(np.interp(gmid, x, branch[key][::-1]))


def at_gate(curves, vgs, key):
    index = np.flatnonzero(np.abs(curves["vgs"] - vgs) < GATE_STEP / 10)
    if len(index) != 1:
        return None
    return float(curves[key][index[0]])


def balanced_width(widths, fall, rise):
    widths = np.asarray(widths, dtype=float)
    skew = np.asarray(rise, dtype=float) - np.asarray(fall, dtype=float)
    order = np.argsort(widths)
    widths, skew = widths[order], skew[order]
    for i in range(len(widths) - 1):
        if skew[i] == 0:
            return float(widths[i])
        if skew[i] * skew[i + 1] < 0:
            return float(widths[i] - skew[i] * (widths[i + 1] - widths[i]) / (skew[i + 1] - skew[i]))
    if len(skew) and skew[-1] == 0:
        return float(widths[-1])
    raise ValueError("rise and fall delays do not cross within the pfet widths swept")


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

def column_names():
    names = ["vgs"]
    for k in range(len(LENGTHS)):
        names += [f"id_{k}", f"gm_{k}", f"gds_{k}", f"cgg_{k}"]
    return names


def sweep_device(corner, device, folder):
    folder = Path(folder) / device
    folder.mkdir()
    run_ngspice(sweep_deck(corner, device, "sweep.txt"), folder)
    columns = read_columns(folder / "sweep.txt", ["v-sweep"] + column_names())
    expected = GATE_STEP * np.arange(gate_points(corner.vdd))
    for name in ("v-sweep", "vgs"):
        grid = np.abs(columns[name])
        if len(grid) != len(expected) or np.max(np.abs(grid - expected)) > 1e-9:
            raise ValueError(f"{device} sweep: the gate grid is not the {len(expected)} points requested")
    return [device_curves(columns, k) for k in range(len(LENGTHS))]


def measure_ron(corner, folder):
    folder = Path(folder) / "ron"
    folder.mkdir()
    deck, names = ron_deck(corner)
    return parse_figures(run_ngspice(deck, folder), names)


def measure_inverters(corner, folder):
    folder = Path(folder) / "inverter"
    folder.mkdir()
    tags = [fanout_tag(f) for f in FANOUTS] + [beta_tag(w) for w in BETA_WIDTHS]
    names = [f"{kind}_{tag}" for tag in tags for kind in ("tphl", "tplh", "tfall", "trise")]
    figures = parse_figures(run_ngspice(inverter_deck(corner), folder), names)
    if any(value <= 0 for value in figures.values()):
        raise ValueError("an inverter delay or edge came out non-positive")
    return figures


def simulate(corner):
    with tempfile.TemporaryDirectory(prefix="devtables-") as folder:
        sweeps = {device: sweep_device(corner, device, folder) for device in DEVICES}
        ron = measure_ron(corner, folder)
        inverters = measure_inverters(corner, folder)
    return sweeps, ron, inverters


# ------------------------------------------------------------------------------
# Text tables
# ------------------------------------------------------------------------------

def cell(value, width, digits):
    if value is None:
        return f"{'-':>{width}}"
    return f"{value:>{width}.{digits}f}"


def significant(value, width):
    if value is None:
        return f"{'-':>{width}}"
    if abs(value) >= 100:
        return f"{value:>{width}.0f}"
    if abs(value) >= 1e-3:
        return f"{value:>#{width}.3g}"
    return f"{value:>{width}.2g}"


def title(number, text):
    rule = "=" * 80
    return ["", rule, f" {number}. {text}", rule, ""]


def subtitle(text):
    return [f"---- {text} ----", ""]


def length_heading(first, units, pair):
    top = f"{first:>8}" + "".join(f"{'L = ' + f'{l:g}' + ' um':>20}" for l in LENGTHS)
    middle = f"{units[0]:>8}" + "".join(f"{pair[0]:>10}{pair[1]:>10}" for _ in LENGTHS)
    bottom = f"{units[1]:>8}" + "".join(f"{pair[2]:>10}{pair[3]:>10}" for _ in LENGTHS)
    return [top, middle, bottom]


def branch_note(curves):
    starts = [above_peak(curve) for curve in curves]
    gates = ", ".join(f"{branch['vgs'][0]:.2f}" for branch in starts)
    peaks = ", ".join(f"{branch['gmid'][0]:.1f}" for branch in starts)
    return ["", f"The monotonic part starts at VGS = {gates} V (gm/ID = {peaks} 1/V)."]


def density_table(curves):
    lines = length_heading("ID/W", ("uA/um", ""), ("VGS", "gm/ID", "V", "1/V"))
    for density in DENSITY_ROWS:
        row = f"{density:>8g}"
        for curve in curves:
            row += cell(at_density(curve, density, "vgs"), 10, 3) + cell(at_density(curve, density, "gmid"), 10, 1)
        lines.append(row)
    return lines + branch_note(curves)


def gate_table(curves, vdd):
    lines = length_heading("VGS", ("V", ""), ("ID/W", "gm/ID", "uA/um", "1/V"))
    vgs = GATE_ROWS_FROM
    while vgs <= vdd + 1e-9:
        row = f"{vgs:>8.2f}"
        for curve in curves:
            row += significant(at_gate(curve, vgs, "density"), 10) + cell(at_gate(curve, vgs, "gmid"), 10, 1)
        lines.append(row)
        vgs = round(vgs + 0.1, 6)
    if vgs - 0.1 < vdd - 1e-9:
        row = f"{vdd:>8.2f}"
        for curve in curves:
            row += significant(at_gate(curve, vdd, "density"), 10) + cell(at_gate(curve, vdd, "gmid"), 10, 1)
        lines.append(row)
    return lines


def ft_table(curves):
    lines = length_heading("gm/ID", ("1/V", ""), ("ID/W", "fT", "uA/um", "GHz"))
    for gmid in GMID_ROWS:
        row = f"{gmid:>8g}"
        for curve in curves:
            ft = at_gmid(curve, gmid, "ft")
            row += significant(at_gmid(curve, gmid, "density"), 10) + significant(None if ft is None else ft / 1e9, 10)
        lines.append(row)
    return lines


def gds_table(curves):
    lines = [f"{'L':>8}{'gm/ID':>10}{'ID/W':>10}{'gds/ID':>10}{'gm/gds':>10}{'ro*W':>12}",
             f"{'um':>8}{'1/V':>10}{'uA/um':>10}{'1/V':>10}{'':>10}{'kohm*um':>12}"]
    for length, curve in zip(LENGTHS, curves):
        for gmid in GDS_ROWS:
            lines.append(f"{length:>8g}{gmid:>10g}" + significant(at_gmid(curve, gmid, "density"), 10)
                         + cell(at_gmid(curve, gmid, "gdsid"), 10, 3)
                         + cell(at_gmid(curve, gmid, "gain"), 10, 1)
                         + significant(at_gmid(curve, gmid, "row"), 12))
        lines.append("")
    return lines[:-1]


def ron_table(ron):
    lines = [f"{'device':>10}{'W':>8}{'Ron':>10}{'Ron*W':>12}",
             f"{'':>10}{'um':>8}{'ohm':>10}{'ohm*um':>12}"]
    for device in DEVICES:
        for k, width in enumerate(RON_WIDTHS):
            value = ron[f"ron_{device}{k}"]
            lines.append(f"{device:>10}{width:>8g}{value:>10.1f}{value * width:>12.0f}")
    return lines


def inverter_table(figures):
    lines = [f"{'fanout':>8}{'tpHL':>9}{'tpLH':>9}{'mean':>9}{'fall':>9}{'rise':>9}",
             f"{'':>8}{'ps':>9}{'ps':>9}{'ps':>9}{'ps':>9}{'ps':>9}"]
    for fanout in FANOUTS:
        tag = fanout_tag(fanout)
        fall, rise = figures[f"tphl_{tag}"], figures[f"tplh_{tag}"]
        lines.append(f"{fanout:>8g}{fall * 1e12:>9.1f}{rise * 1e12:>9.1f}{(fall + rise) / 2 * 1e12:>9.1f}"
                     f"{figures[f'tfall_{tag}'] * 1e12:>9.1f}{figures[f'trise_{tag}'] * 1e12:>9.1f}")
    return lines


def beta_table(figures):
    lines = [f"{'Wp':>8}{'Wp/Wn':>8}{'tpHL':>9}{'tpLH':>9}{'mean':>9}",
             f"{'um':>8}{'':>8}{'ps':>9}{'ps':>9}{'ps':>9}"]
    fall = [figures[f"tphl_{beta_tag(w)}"] for w in BETA_WIDTHS]
    rise = [figures[f"tplh_{beta_tag(w)}"] for w in BETA_WIDTHS]
    for wp, tf, tr in zip(BETA_WIDTHS, fall, rise):
        lines.append(f"{wp:>8g}{wp / INV_WN:>8.2f}{tf * 1e12:>9.1f}{tr * 1e12:>9.1f}{(tf + tr) / 2 * 1e12:>9.1f}")
    try:
        wp = balanced_width(BETA_WIDTHS, fall, rise)
        lines += ["", f"Rise and fall delays are equal at Wp = {wp:.2f} um, a beta ratio Wp/Wn of {wp / INV_WN:.2f}."]
    except ValueError:
        lines += ["", "Rise and fall delays do not cross within the widths above."]
    return lines


def render(corner, sweeps, ron, inverters, command):
    out = [f"devtables-{corner.name}.txt    SKY130 1.8 V device tables, corner {corner.name}",
           f"This file is generated by {command}.",
           "",
           f"Corner {corner.name}: process {corner.process}, vdd {corner.vdd:g} V, {corner.temp:g} C, "
           f"res {corner.res}, cap {corner.cap}.",
           "Models are the kit's continuous set in $PDK_ROOT/sky130A/libs.tech/combined, run in ngspice.",
           f"Sweeps use one finger of W = {SWEEP_WIDTH:g} um with {DIFFUSION:g} um source and drain, "
           f"VDS = vdd/2 = {corner.vdd / 2:g} V and VBS = 0.",
           "pfet figures are magnitudes (VSG, |ID|). Values between sweep points are interpolated.",
           f"fT is gm/(2 pi Cgg), with Cgg from the gate's small-signal current at {PROBE_HZ / 1e6:g} MHz, so",
           "it includes the overlap and fringe capacitance. A dash marks a point the sweep does not reach.",
           "Below a gm/ID peak two biases share one gm/ID, so sections 1, 3 and 4 read the monotonic part",
           "of the sweep, from vdd down to the first gm/ID peak, which may be a shallow local one. Section 1",
           "gives where that part starts, and section 2 covers the whole sweep."]

    section = 1
    for heading, table in (("gm/ID against current density", density_table),
                           ("gm/ID and current density against VGS", None),
                           ("Transit frequency against gm/ID", ft_table),
                           ("Output conductance at VDS = vdd/2", gds_table)):
        out += title(section, heading)
        for device in DEVICES:
            out += subtitle(f"sky130_fd_pr__{device}_01v8")
            curves = sweeps[device]
            out += gate_table(curves, corner.vdd) if table is None else table(curves)
            out.append("")
        section += 1

    out += title(section, f"On-resistance in triode, VDS = {RON_VDS:g} V, VGS = vdd, L = {INV_L:g} um")
    out += ron_table(ron)
    section += 1

    out += title(section, "Inverter delay against fanout")
    out += [f"The inverter has Wn = {INV_WN:g} um, Wp = {INV_WP:g} um and L = {INV_L:g} um. A {SOURCE_OHMS} ohm "
            f"source with {EDGE * 1e12:g} ps edges",
            "drives two identical inverters ahead of the one measured, and every stage carries the same fanout,",
            "so the input edge is a real one. Delays run 50 % to 50 %, edges 20 % to 80 % at the output.",
            "There is no wire load.", ""]
    out += inverter_table(inverters)
    section += 1

    out += title(section, f"Beta ratio at fanout {BETA_FANOUT}")
    out += [f"Wn = {INV_WN:g} um and L = {INV_L:g} um throughout, in the same chain as above.", ""]
    out += beta_table(inverters)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hayline.devtables")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    try:
        corner = load_corner(args.corner)
    except ValueError as error:
        parser.error(str(error))
    command = f"python3 -m hayline.devtables --corner {corner.name}"
    if args.out:
        command += f" --out {args.out}"
    text = render(corner, *simulate(corner), command)
    if args.out:
        args.out.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
