#!/usr/bin/env python3
# ==============================================================================
# ladder.py           interposer channel ladder generator and loss plot
# ==============================================================================

import argparse
import pathlib
import sys
import tempfile

import numpy as np
from scipy.optimize import nnls

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sparams  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.spice"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
COMMAND = "python3 channel/ladder.py"

# ------------------------------------------------------------------------------
# Line, 2 um wide and 1 um thick copper over oxide
# ------------------------------------------------------------------------------

LENGTH_MM = 3.0
SECTIONS = 30

# Bulk copper gives 8.6 ohm/mm here. The fit below scales R to the loss
# target, which lands near the effective resistivity of a thin damascene line
# with its barrier liner (about 2.2e-8 ohm m).
RHO_COPPER = 1.72e-8
WIDTH = 2e-6
THICKNESS = 1e-6

# Return current spreads over the interposer ground mesh rather than a solid
# plane, so the loop inductance is near 0.4 nH/mm instead of the 0.25 nH/mm
# that a plane 2 um below would give.
L_PER_MM = 0.40e-9

# plate and fringe to ground over 2 um oxide, plus neighbours at 2 um
C_PER_MM = 0.18e-12
COUPLING = 0.10
C_BUMP = 120e-15

# Skin depth falls to the strip's area over its perimeter (0.33 um) near
# 40 GHz. A 25 GHz corner keeps the branches' internal inductance close to
# mu0 / 8 pi (0.05 nH/mm) once R is scaled.
F_SKIN = 25e9
SKIN_CORNERS = (10e9, 50e9)

# deposited oxide
TAN_DELTA = 0.01
DIELECTRIC_CORNERS = (1e9, 10e9)

SKIN_BAND = (0.1e9, 50e9)
DIELECTRIC_BAND = (0.3e9, 30e9)
LOSS_FREQ = 1e9
LOSS_TARGET_DB = -2.5

# ------------------------------------------------------------------------------
# Branch fits
# ------------------------------------------------------------------------------


def band(limits):
    return np.logspace(np.log10(limits[0]), np.log10(limits[1]), 300)


def corner_shape(freqs, corners):
    return np.array([(freqs / corner) ** 2 / (1 + (freqs / corner) ** 2) for corner in corners]).T


def skin_branches(r_dc):
    """Parallel R-L pairs in series with r_dc for R(f) = r_dc sqrt(1 + f / F_SKIN)."""
    freqs = band(SKIN_BAND)
    weights, _ = nnls(corner_shape(freqs, SKIN_CORNERS), np.sqrt(1 + freqs / F_SKIN) - 1)
    return [(w * r_dc, w * r_dc / (2 * np.pi * corner)) for w, corner in zip(weights, SKIN_CORNERS)]


def dielectric_branches(c_line):
    """Series R-C shunts for G(f) = 2 pi f c_line TAN_DELTA."""
    # relative error, so the low end of the band counts
    freqs = band(DIELECTRIC_BAND)
    weights, _ = nnls(corner_shape(freqs, DIELECTRIC_CORNERS) / freqs[:, None], np.ones_like(freqs))
    branches = []
    for w, corner in zip(weights, DIELECTRIC_CORNERS):
        conductance = 2 * np.pi * w * c_line * TAN_DELTA
        branches.append((1 / conductance, conductance / (2 * np.pi * corner)))
    return branches


def section_values(r_scale):
    """Element values of a 0.1 mm section, one entry a list for each branch.

    Sections carry their branches in turn, each at twice its share, which keeps
    the line's totals and saves a node a section.
    """
    dz = LENGTH_MM / SECTIONS
    r_dc = r_scale * RHO_COPPER / (WIDTH * THICKNESS) * 1e-3 * dz
    c_line = C_PER_MM * dz
    skin = [(2 * r, 2 * l) for r, l in skin_branches(r_dc)]
    dielectric = [(r / 2, 2 * c) for r, c in dielectric_branches(c_line)]
    l_ext = [L_PER_MM * dz - l for _, l in skin]
    if min(l_ext) <= 0:
        raise ValueError("skin branch carries more than the whole inductance")
    return {
        "r_dc": r_dc, "l_ext": l_ext, "skin": skin, "dielectric": dielectric,
        "c_couple": COUPLING * c_line,
        "c_victim": [c_line * (1 - 2 * COUPLING) - c for _, c in dielectric],
        "c_neighbour": [c_line * (1 - COUPLING) - c for _, c in dielectric],
    }

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def eng(value):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"),
                          (1.0, ""), (1e3, "k"), (1e6, "meg")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.5g}{suffix}"
    return f"{value:.5g}"


def node(line, k):
    if k == 0:
        return f"{line}_near"
    if k == SECTIONS:
        return f"{line}_far"
    return f"{line}{k}"


def element(name, a, b, value):
    return f"{name:<12} {a:<8} {b:<8} {eng(value)}"


def line_elements(line, values, c_ground):
    out = []
    for k in range(1, SECTIONS + 1):
        branch = (k - 1) % 2
        r_skin, l_skin = values["skin"][branch]
        inner = [node(line, k - 1), f"{line}{k}r", f"{line}{k}l", node(line, k)]
        out.append(element(f"R{line}{k}", inner[0], inner[1], values["r_dc"]))
        out.append(element(f"L{line}{k}", inner[1], inner[2], values["l_ext"][branch]))
        out.append(element(f"R{line}{k}s", inner[2], inner[3], r_skin))
        out.append(element(f"L{line}{k}s", inner[2], inner[3], l_skin))

    # end nodes carry half a section's shunt
    for k in range(SECTIONS + 1):
        branch = (k + 1) % 2
        share = 0.5 if k in (0, SECTIONS) else 1.0
        r_loss, c_loss = values["dielectric"][branch]
        out.append(element(f"C{line}{k}", node(line, k), "gnd", share * c_ground[branch]))
        out.append(element(f"R{line}{k}d", node(line, k), f"{line}{k}d", r_loss / share))
        out.append(element(f"C{line}{k}d", f"{line}{k}d", "gnd", share * c_loss))
    return out


def netlist_text(r_scale, figures=None):
    values = section_values(r_scale)
    dz = LENGTH_MM / SECTIONS

    def row(name, pair, unit):
        return f"* {name:<14}{eng(pair[0]):<14}{eng(pair[1]):<14}{unit}"

    text = [
        "* ==============================================================================",
        f"* channel.spice       3 mm interposer ladder, written by {COMMAND}",
        "* ==============================================================================",
        "",
        f"* ---- {SECTIONS} sections of {dz * 1e3:g} um ----",
        "* Skin branch 1 sits in odd sections and dielectric branch 1 at odd nodes,",
        "* branch 2 in the others. End nodes carry half a shunt.",
        "*",
        "*               branch 1      branch 2",
        row("r_dc", (values["r_dc"],) * 2, "ohm"),
        row("l_ext", values["l_ext"], "H"),
        row("r_skin", [r for r, _ in values["skin"]], "ohm"),
        row("l_skin", [l for _, l in values["skin"]], "H"),
        row("c_victim", values["c_victim"], "F"),
        row("c_neighbour", values["c_neighbour"], "F"),
        row("r_dielectric", [r for r, _ in values["dielectric"]], "ohm"),
        row("c_dielectric", [c for _, c in values["dielectric"]], "F"),
        f"* c_couple      {eng(values['c_couple'])}F to each neighbour",
        f"* c_bump        {eng(C_BUMP)}F at each port",
        f"* r_scale       {r_scale:.5f} of bulk copper",
    ]
    if figures:
        text += ["*", "* ---- figures at 50 ohm ports ----"]
        text += [f"* {name:<13} {value}" for name, value in figures]
    text += ["", "* ngspice reads gnd as node 0 unless no_auto_gnd is set, so tie this port to 0.",
             ".subckt channel " + " ".join(sparams.PORTS) + " gnd"]

    for line, c_ground in (("v", values["c_victim"]), ("a", values["c_neighbour"]),
                           ("b", values["c_neighbour"])):
        title = {"v": "victim", "a": "neighbour a", "b": "neighbour b"}[line]
        text += ["", f"* ---- {title} ----"] + line_elements(line, values, c_ground)

    text += ["", "* ---- coupling ----"]
    for k in range(SECTIONS + 1):
        share = 0.5 if k in (0, SECTIONS) else 1.0
        text.append(element(f"Cva{k}", node("v", k), node("a", k), share * values["c_couple"]))
        text.append(element(f"Cvb{k}", node("v", k), node("b", k), share * values["c_couple"]))

    text += ["", "* ---- micro-bumps ----"]
    text += [element(f"Cbump_{port}", port, "gnd", C_BUMP) for port in sparams.PORTS]
    text += ["", ".ends channel", ""]
    return "\n".join(text)

# ------------------------------------------------------------------------------
# Loss fit and figures
# ------------------------------------------------------------------------------


def loss_db(r_scale, folder):
    path = pathlib.Path(folder) / "trial.spice"
    path.write_text(netlist_text(r_scale))
    net = sparams.network(path, fstart=LOSS_FREQ, fstop=2 * LOSS_FREQ, points=3)
    return sparams.s_db(net, "v_far", "v_near", LOSS_FREQ)


def fit_scale():
    """Secant on the R scale until |S21| at 1 GHz meets the target."""
    with tempfile.TemporaryDirectory(prefix="hl-ladder-") as folder:
        x0, x1 = 1.0, 1.5
        y0, y1 = loss_db(x0, folder), loss_db(x1, folder)
        for _ in range(20):
            if abs(y1 - LOSS_TARGET_DB) < 1e-4:
                return x1
            x0, x1 = x1, x1 + (LOSS_TARGET_DB - y1) * (x1 - x0) / (y1 - y0)
            y0, y1 = y1, loss_db(x1, folder)
    raise RuntimeError("R scale did not converge")


def figures(path):
    """Loss, DC resistance, capacitance and far-end rise of a written netlist."""
    net = sparams.network(path, fstart=LOSS_FREQ, fstop=2 * LOSS_FREQ, points=3)
    dc = sparams.network(path, fstart=0, fstop=2e3, points=3)
    s21_dc = dc.s[0, 1, 0].real
    r_total = 2 * sparams.Z0 * (1 / s21_dc - 1)

    # intrinsic rise from an ideal step, and the bench's 60 ps edge in ngspice
    sweep = sparams.network(path, fstop=50e9, points=1001)
    time, far = sparams.pulse_response_fft(sweep, width=8e-9, edge=1e-12, start=0.1e-9)
    ideal = time <= 6e-9
    rise_ideal = sparams.rise_20_80(time[ideal], far[ideal])
    time, far = sparams.pulse_response_tran(path, width=4e-9, edge=60e-12, start=0.1e-9, stop=3e-9)
    rise_edge = sparams.rise_20_80(time, far)

    c_total = C_PER_MM * LENGTH_MM
    return [
        ("r_total", f"{r_total:.2f} ohm at DC"),
        ("c_line", f"{eng(c_total)}F, {eng(COUPLING * c_total)}F of it to each neighbour"),
        ("s21_1g", f"{sparams.s_db(net, 'v_far', 'v_near', LOSS_FREQ):.3f} dB"),
        ("s21_2g", f"{sparams.s_db(net, 'v_far', 'v_near', 2 * LOSS_FREQ):.3f} dB"),
        ("next_1g", f"{sparams.s_db(net, 'v_near', 'a_near', LOSS_FREQ):.1f} dB"),
        ("fext_1g", f"{sparams.s_db(net, 'v_far', 'a_near', LOSS_FREQ):.1f} dB"),
        ("rise_20_80", f"{rise_ideal * 1e12:.1f} ps for an ideal step, "
                       f"{rise_edge * 1e12:.1f} ps behind a 60 ps edge"),
    ]


def plot(path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    net = sparams.network(path, fstart=10e6, fstop=10e9, points=100, spacing="dec")
    freqs = net.f / 1e9
    curves = (("v_far", "v_near", "|S21| victim"),
              ("v_near", "a_near", "NEXT from one neighbour"),
              ("v_far", "a_near", "FEXT from one neighbour"))
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for to_port, from_port, label in curves:
        s = net.s[:, sparams.PORTS.index(to_port), sparams.PORTS.index(from_port)]
        axis.semilogx(freqs, 20 * np.log10(np.abs(s)), label=label)
    loss = sparams.s_db(sparams.network(path, fstart=LOSS_FREQ, fstop=2 * LOSS_FREQ, points=3),
                        "v_far", "v_near", LOSS_FREQ)
    axis.plot([1.0], [loss], "k.")
    axis.annotate(f"{loss:.2f} dB at 1 GHz", (1.0, loss), (0.04, -12), textcoords="data")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB, 50 ohm ports")
    axis.set_ylim(-100, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title("3 mm interposer channel model\nngspice .ac of channel/channel.spice",
                   fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Write channel/channel.spice or its loss plot.")
    parser.add_argument("--plot", action="store_true", help="plot the netlist as written")
    args = parser.parse_args()
    if args.plot:
        plot(NETLIST, PLOT)
        print(f"wrote {PLOT.relative_to(ROOT)}")
        return

    r_scale = fit_scale()
    with tempfile.TemporaryDirectory(prefix="hl-ladder-") as folder:
        trial = pathlib.Path(folder) / "trial.spice"
        trial.write_text(netlist_text(r_scale))
        summary = figures(trial)
    NETLIST.write_text(netlist_text(r_scale, summary))
    print(f"wrote {NETLIST.relative_to(ROOT)}")
    print(f"r_scale     {r_scale:.5f}")
    for name, value in summary:
        print(f"{name:<11} {value}")


if __name__ == "__main__":
    main()
