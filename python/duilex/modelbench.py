# ------------------------------------------------------------------------------
# modelbench.py
# Model parameters from block runs, law against transistors
# ------------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from duilex import DuilexError, measure, model, post, print_figures, raw

ROOT = Path(__file__).resolve().parents[2]

LAW_STEPS   = 48                      # VCTRL 0 to VDD, 49 points
SPOT_HZ     = 1e6                     # low-frequency fits
CAP_HZ      = (10 ** 7.5, 1e8, 10 ** 8.5)   # capacitance fits, on the ac grid
NOISE_HZ    = 10e6
LINEAR_SPAN = 10e-6                   # dc transfer, peak differential input
LAW_MARGIN  = 0.1                     # k above its floor for the law fit


class BenchError(DuilexError):
    pass


class Corner(NamedTuple):
    name: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path


# ------------------------------------------------------------------------------
# corner and runs

def corner_from_environment(environ=os.environ):
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR",
                               "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(key)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{environ['SIGNOFF_VDD']}', not a number") from None
    if not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD is {vdd}")
    corner = Corner(environ["SIGNOFF_CORNER"], vdd, Path(environ["SIGNOFF_DIR"]),
                    Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]))
    for path in (corner.folder, corner.header, corner.netlist):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    return corner


def deck_text(corner, title, body):
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        ".option num_threads=1",
        body.strip(),
        ".end",
        "",
    ])


def simulate(corner, name, title, body):
    """Write NAME.sp in the run folder and run ngspice on it, one thread."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"

    # appendwrite adds to a file left by an earlier run
    for old in corner.folder.glob("*.raw"):
        old.unlink()
    deck.write_text(deck_text(corner, title, body))
    try:
        with open(log, "w") as output:
            process = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.folder,
                                     stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"{name}: ngspice did not start ({error.strerror})") from None
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {process.returncode}, see {log}")
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered \
                or "timestep too small" in lowered or "no convergence" in lowered:
            raise BenchError(f"{name}: {line.strip()}")


def plots(path, count, flags):
    """Every plot of a raw file, which must hold count plots of one kind."""
    found = raw.read(path)
    if len(found) != count:
        raise BenchError(f"{path.name} holds {len(found)} plots, not {count}")
    for index, plot in enumerate(found):
        if plot.flags != flags:
            raise BenchError(f"{path.name}: plot {index} is {plot.flags}, not {flags}")
    return found


def scalar(plot, name):
    values = plot.vector(name)
    if values.size != 1:
        raise BenchError(f"{plot.source}: {name} holds {values.size} values, not one")
    return values[0]


def at_frequency(plot, vector, frequency):
    grid = plot.vector("frequency").real
    index = np.flatnonzero(np.isclose(grid, frequency, rtol=1e-6))
    if index.size != 1:
        raise BenchError(f"{plot.source}: no point at {frequency:g} Hz")
    return plot.vector(vector)[index[0]]


def text(value):
    return f"{value:.9g}"


# ------------------------------------------------------------------------------
# fits

def overdrive_fit(g_high, vg_high, g_low, vg_low, vr):
    """beta and VTH from 1/R = 2 beta (VG - VR - VTH) at two gate voltages."""
    if not vg_high - vg_low > 0.05:
        raise BenchError(f"gate voltages {vg_low:.3f} and {vg_high:.3f} V are too close to fit")
    beta = (g_high - g_low) / (2 * (vg_high - vg_low))
    if not beta > 0:
        raise BenchError(f"conductance does not rise with the gate voltage (beta {beta:.3g})")
    vth = vg_high - vr - g_high / (2 * beta)
    return float(beta), float(vth)


def law_fit(control, k, margin=LAW_MARGIN):
    """k0 and slope by least squares over the law, floor at the last point.

    The law part is every point at least margin above the floor, so the knee
    into the floor stays out of the line.
    """
    control = np.asarray(control, dtype=float)
    k = np.asarray(k, dtype=float)
    if control.size != k.size or control.size < 3:
        raise BenchError("the mapper sweep needs at least three points")
    if np.any(np.diff(control) <= 0):
        raise BenchError("the mapper sweep is not increasing in VCTRL")
    floor = float(k[-1])
    law = k >= floor + margin
    if np.count_nonzero(law) < 3 or not law[0]:
        raise BenchError("fewer than three points of the mapper sweep lie on the law")
    slope, intercept = np.polyfit(control[law], k[law], 1)
    if not (floor > 0 and intercept < 1 and -slope > 0):
        raise BenchError(f"mapper fit k0 {intercept:.3f}, slope {-slope:.3f}/V, "
                         f"floor {floor:.3f} is not a falling law above a floor")
    return float(intercept), float(-slope), floor


def prevga_fit(r1, admittance, transfer):
    """g_x and gm_pre of the pre-VGA at two or more settings of R1.

    admittance is i_x/v_x for a test current at x, which is 1/R1 + g_x at the
    spot frequency, and transfer the copy current over the pin current. The
    model's gm_pre is transfer (1/R1 + g_x), so the share of the pin current
    that the input stage loses is carried in gm_pre, not in g_x.
    """
    r1 = np.asarray(r1, dtype=float)
    admittance = np.asarray(admittance)
    transfer = np.asarray(transfer)
    if r1.size < 2 or not admittance.size == transfer.size == r1.size or np.ptp(1 / r1) <= 0:
        raise BenchError("the pre-VGA fit needs two settings of R1")
    g_x = float(np.mean(admittance.real - 1 / r1))
    gm = np.abs(transfer) * (1 / r1 + g_x)
    if np.ptp(gm) > 0.05 * np.mean(gm):
        raise BenchError(f"gm_pre differs between the settings of R1 ({gm[0]:.4g} and {gm[-1]:.4g} S)")
    return g_x, float(np.mean(gm))


def node_fit(r1, r2, va, vb, ia, ib):
    """y = g_n + j w c_n and the floating Gm from the two node equations.

    Each argument holds one value a setting of R1 (R2 may be one value):
        y va + Gm (va - vb) = ia - va/R2
        y vb + Gm (vb - va) = ib - vb/R1
    Two settings give four equations for the two unknowns, solved by least
    squares. Returns (y, gm), both complex.
    """
    r1, va, vb, ia, ib = (np.atleast_1d(np.asarray(item)) for item in (r1, va, vb, ia, ib))
    r2 = np.broadcast_to(np.asarray(r2, dtype=float), r1.shape)
    if not r1.size == va.size == vb.size == ia.size == ib.size:
        raise BenchError("the attenuator fit has settings of unequal count")
    rows = []
    right = []
    for index in range(r1.size):
        rows.append([va[index], va[index] - vb[index]])
        right.append(ia[index] - va[index] / r2[index])
        rows.append([vb[index], vb[index] - va[index]])
        right.append(ib[index] - vb[index] / r1[index])
    matrix = np.array(rows, dtype=complex)
    if np.linalg.matrix_rank(matrix) < 2:
        raise BenchError("the attenuator settings do not determine g_n and Gm")
    solution, *_ = np.linalg.lstsq(matrix, np.array(right, dtype=complex), rcond=None)
    return complex(solution[0]), complex(solution[1])


def capacitance_fit(frequency, admittance):
    """C from the imaginary part of admittances, least squares through zero."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    susceptance = np.imag(np.asarray(admittance))
    return float(np.sum(omega * susceptance) / np.sum(omega * omega))


def cubic_fit(x, y):
    """a3/a1 of a fifth-order fit to a dc transfer, in 1/(unit of x)^2."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 9:
        raise BenchError("the dc transfer needs at least nine points")
    scale = np.max(np.abs(x))
    if not scale > 0:
        raise BenchError("the dc transfer has no input span")
    coefficients = np.polynomial.polynomial.polyfit(x / scale, y, 5)
    a1 = coefficients[1] / scale
    a3 = coefficients[3] / scale ** 3
    if a1 == 0:
        raise BenchError("the dc transfer has no linear gain")
    return float(a3 / a1)


def zero_db_control(control, level_db):
    """First VCTRL at which the law crosses 0 dB upwards."""
    control = np.asarray(control, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    above = np.flatnonzero(level_db >= 0)
    if above.size == 0 or above[0] == 0:
        raise BenchError("the gain law does not cross 0 dB inside the sweep")
    index = above[0]
    low, high = level_db[index - 1], level_db[index]
    return float(control[index - 1] + (0 - low) / (high - low) * (control[index] - control[index - 1]))


class Agreement(NamedTuple):
    error_db: float
    first: int
    last: int


def agreement(control, transistor_db, model_db, step_v):
    """Largest |model - transistor| over the transistor law's range_db window.

    The window holds at least 200 mV of control, as the gainlaw bench's does.
    """
    points = int(math.ceil(0.2 / step_v - 1e-9)) + 1
    window = measure.range_db(control, transistor_db, min_points=points)
    span = slice(window.first, window.last + 1)
    error = np.abs(np.asarray(model_db)[span] - np.asarray(transistor_db)[span])
    return Agreement(float(error.max()), window.first, window.last)


# ------------------------------------------------------------------------------
# decks

WHOLE = """
.include {root}/spice/duilex.spice
.include {root}/bench/harness.spice
xdut VDD VSS INP INN OUTP OUTN VCTRL EN IBIAS duilex
idiff srcn srcp dc 0
.param ain=0 fin=1meg en0={{vdd}} en1={{vdd}} ten=0
.param vctrl={vctrl} vctrl2={vctrl} tctl=1
"""

LAW = WHOLE + """
.control
set num_threads=1
set appendwrite
foreach step 1u -1u
  alter idiff dc = $step
  dc vctl 0 {top} {step}
  let control = v(ctls)
  settype notype control
  write law.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn) v(xdut.vr)
  destroy all
end
.endc
"""

LINEAR = WHOLE + """
.control
set num_threads=1
dc idiff {low} {high} {step}
write linear.raw i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
"""

MAPPER = """
vdd    vdd   0     {vdd}
ven    en    0     {vdd}
vr     vr    0     {vr}
vc     vcs   0     0
rc     vcs   vctrl 10k
xmap   vdd 0 vctrl vr ib ena vg1 vg1 vg2 mapper
{bias}

* vg1 load, four R1 cells and wire
xload1 vr    vr    vg1  0    xres
xload2 vr    vr    vg1  0    xres
xload3 vr    vr    vg1  0    xres
xload4 vr    vr    vg1  0    xres
cw_vg1 vg1   0     40f

.control
set num_threads=1
save v(vcs) v(vg1) v(vg2) v(xmap.a1) v(xmap.a2) v(xmap.m) v(xmap.r1a) v(xmap.r1b) v(xmap.r2a) v(xmap.r2b) @n.xmap.xmi0.nsg13_lv_pmos[ids] @n.xmap.xmik.nsg13_lv_pmos[ids] @n.xmap.xmfl.nsg13_lv_pmos[ids]
dc vc 0 {top} {step}
let control = v(vcs)
settype notype control
let current_r2 = abs(@n.xmap.xmi0.nsg13_lv_pmos[ids])
let current_r1 = abs(@n.xmap.xmik.nsg13_lv_pmos[ids]) + abs(@n.xmap.xmfl.nsg13_lv_pmos[ids])
let drop_r2 = v(xmap.a2) - v(xmap.m)
let drop_r1 = v(xmap.a1) - v(xmap.m)
let cell_r2 = v(xmap.r2a) - v(xmap.r2b)
let cell_r1 = v(xmap.r1a) - v(xmap.r1b)
settype notype current_r1 current_r2 drop_r1 drop_r2 cell_r1 cell_r2
write mapper.raw control v(vg1) v(vg2) current_r1 current_r2 drop_r1 drop_r2 cell_r1 cell_r2
.endc
"""

# Output current of a block into a noiseless 1 Ohm, .noise at one frequency
# after the block's own settings. Doubled braces are filled by the deck.
NOISE = """
fno    nout  0     {sense} 1
rno    nout  0     1     noisy=0

.control
set num_threads=1
{{settings}}
noise v(nout) {source} lin 1 {{noise_hz}} {{noise_hz}}
setplot noise1
let onoise = onoise_spectrum
write {raw} onoise"""

PREVGA = """
vdd    vdd   0     {vdd}
ven    en    0     {vdd}
vr     vr    0     {vr}
vg1    vg1   0     {vg1_first}
voa    oa    0     {vr} ac 0
vob    ob    0     {vr}
xpre   vdd 0 in vr vg1 ib ena oa ob xcm x vshn vshn vshp vshp vtg vtg prevga
{bias}

* x held at vr by a slow bench loop on xcm in place of the common-mode loop,
* open above a few uHz so that it leaves the differential response alone. The
* loop is bounded to the rails, because a linear one found a second operating
* point with xcm at -277 V.
bcm    cml   0     v = {vdd}/2*(1 + tanh(1000*(v(x) - v(vr))))
rcm    cml   xcm   1meg
ccm    xcm   0     1

* gate of the common-mode pair on x, as in the bias block
vct    ct    0     {ctail}
vcd    cd    0     0.45
xmcml  cd    x     ct   ct   sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* test current at x, off during the input runs
ix     0     x     dc 0 ac 0

* Norton input as in the harness
vcmi   cmi   0     0.75
rsp    cmi   srcp  50k  noisy=0
csp    srcp  0     50f
iin    0     srcp  dc 0 ac 1
vsin   srcp  in    0

""" + NOISE.format(sense="voa", source="iin", raw="prevga_noise.raw") + """
.endc
"""

PREVGA_SETTING = """
alter vg1 dc = {vg1}
ac dec 4 1meg 1g
write prevga_{index}.raw v(x) i(vsin) i(voa)
destroy all
alter @iin[acmag] = 0
alter @ix[acmag] = 1
ac dec 4 1meg 1g
write node_{index}.raw v(x)
destroy all
alter @ix[acmag] = 0
alter @voa[acmag] = 1
ac dec 4 1meg 1g
write copy_{index}.raw v(oa) i(voa)
destroy all
alter @voa[acmag] = 0
alter @iin[acmag] = 1
"""

ATTEN = """
vdd    vdd   0     {vdd}
ven    en    0     {vdd}
vr     vr    0     {vr}
vg1    vg1   0     {vg1_first}
vg2    vg2   0     {vdd}
xdut   vdd 0 na nb na nb vr vg1 vg2 ib ena out atten
{bias}

* one equal current into na and into nb, Norton sources of 50 kOhm to vr
vcm    cm    0     {vr}
rsa    cm    sa    50k  noisy=0
isa    0     sa    dc 0 ac 1
vsna   sa    na    0
rsb    cm    sb    50k  noisy=0
isb    0     sb    dc 0 ac 1
vsnb   sb    nb    0

* rppd load of 1 kOhm to 0.6 V
vload  load  0     0.6
vsout  out   loadp 0
xrl    loadp load  0 rppd w=0.5u l=1.7u

""" + NOISE.format(sense="vsout", source="isa", raw="atten_noise.raw") + """
destroy all

* transresistors alone, OTA disabled, at two gate voltages
alter ven dc = 0
set appendwrite
{cells}
.endc
"""

# The block's reference current comes from the bias block, as in the whole
# circuit, so that a fault in its line moves the parameters. The bias block's
# own VR and x loop run on a node of their own, and its other sinks draw
# from vdd.
BIAS = """
ibias  vdd   ibias 20u
xbias  vdd 0 ibias en ena vrb vrb {pp} {pn} {op} {on} {map} vrb vrb xcmb bias
"""


def bias(pin):
    sinks = dict(pp="vdd", pn="vdd", op="vdd", on="vdd", map="vdd")
    if pin not in sinks:
        raise BenchError(f"the bias block has no sink ib_{pin}")
    sinks[pin] = "ib"
    return BIAS.format(**sinks).strip()


ATTEN_SETTING = """
alter vg1 dc = {vg1}
ac dec 4 1meg 1g
write atten_{index}.raw v(na) v(nb) i(vsna) i(vsnb) i(vsout)
destroy all
"""

ATTEN_CELLS = """
alter vg1 dc = {gate}
alter vg2 dc = {gate}
ac lin 1 {spot} {spot}
write cells.raw v(na) v(nb) i(vsna) i(vsnb)
destroy all
"""


# ------------------------------------------------------------------------------
# block runs

class Law(NamedTuple):
    control: np.ndarray
    level_db: np.ndarray
    vr: float
    step: float


def run_law(corner):
    step = corner.vdd / LAW_STEPS
    simulate(corner, "law", "gain law of the whole circuit by continuation",
             LAW.format(root=ROOT, vctrl=0, top=text(corner.vdd), step=text(step)))
    sweeps = plots(corner.folder / "law.raw", 2, "real")
    try:
        control, level = post.law_sweeps(sweeps, "law.raw")
    except DuilexError as error:
        raise BenchError(str(error)) from None
    if control.size != LAW_STEPS + 1 or abs(control[-1] - corner.vdd) > 1e-6:
        raise BenchError(f"law.raw holds {control.size} points up to {control[-1]:.4f} V, "
                         f"not {LAW_STEPS + 1} up to VDD")
    vr = float(np.mean(sweeps[0].vector("v(xdut.vr)")))
    return Law(control, level, vr, step)


def run_linear(corner, vctrl):
    """a3/a1 of the whole circuit's dc transfer at the 0 dB setting."""
    # idiff moves each pin by its value, so the differential input is twice it
    half = LINEAR_SPAN / 2
    simulate(corner, "linear", "dc transfer of the whole circuit at 0 dB",
             LINEAR.format(root=ROOT, vctrl=text(vctrl), low=text(-half), high=text(half),
                           step=text(half / 20)))
    plot, = plots(corner.folder / "linear.raw", 1, "real")
    output, source = post.differential(plot)
    return cubic_fit(source, output)


class Mapper(NamedTuple):
    control: np.ndarray
    k: np.ndarray
    vg1: np.ndarray
    vg2: np.ndarray
    g1: np.ndarray
    g2: np.ndarray


def run_mapper(corner, vr):
    simulate(corner, "mapper", "mapper law with VR at the corner's VR",
             MAPPER.format(vdd=text(corner.vdd), vr=text(vr), top=text(corner.vdd), bias=bias("map"),
                           step=text(corner.vdd / LAW_STEPS)))
    plot, = plots(corner.folder / "mapper.raw", 1, "real")
    drops = [plot.vector(name) for name in ("drop_r1", "drop_r2", "cell_r1", "cell_r2")]
    if any(np.any(drop <= 0) for drop in drops):
        raise BenchError("a mapper replica carries no drop")
    current_r1, current_r2 = plot.vector("current_r1"), plot.vector("current_r2")

    # k is the ratio of the two chains, which the servo sets. beta and VTH
    # come from the middle cell of each chain, which sits on VR as the
    # amplifier's cells do.
    k = (current_r1 / drops[0]) / (current_r2 / drops[1])
    g1 = current_r1 / drops[2]
    g2 = current_r2 / drops[3]
    return Mapper(plot.vector("control"), k, plot.vector("v(vg1)"), plot.vector("v(vg2)"), g1, g2)


class Prevga(NamedTuple):
    gm: float
    g_x: float
    c_x: float
    g_copy: float
    c_copy: float
    noise: float


def run_prevga(corner, vr, settings, r1):
    blocks = "".join(PREVGA_SETTING.format(vg1=text(vg1), index=index)
                     for index, vg1 in enumerate(settings))
    simulate(corner, "prevga", "pre-VGA, one half, neighbours as sources",
             PREVGA.format(vdd=text(corner.vdd), vr=text(vr), vg1_first=text(settings[0]), bias=bias("pp"),
                           ctail=text(0.66 * corner.vdd), settings=blocks,
                           noise_hz=text(NOISE_HZ)))
    admittance, transfer, node, copy = [], [], [], []
    for index in range(len(settings)):
        plot, = plots(corner.folder / f"prevga_{index}.raw", 1, "complex")
        transfer.append(at_frequency(plot, "i(voa)", SPOT_HZ) / at_frequency(plot, "i(vsin)", SPOT_HZ))
        if index == len(settings) - 1:
            noise_gain = abs(at_frequency(plot, "i(voa)", NOISE_HZ) /
                             at_frequency(plot, "i(vsin)", NOISE_HZ))

        # x alone, from the test current of 1 A
        plot, = plots(corner.folder / f"node_{index}.raw", 1, "complex")
        admittance.append(1 / at_frequency(plot, "v(x)", SPOT_HZ))
        node.append([1 / at_frequency(plot, "v(x)", frequency) for frequency in CAP_HZ])

        # copy output, from the 1 V on oa
        plot, = plots(corner.folder / f"copy_{index}.raw", 1, "complex")
        copy.append([-at_frequency(plot, "i(voa)", frequency) / at_frequency(plot, "v(oa)", frequency)
                     for frequency in (SPOT_HZ, *CAP_HZ)])

    # g_x from the spot admittance less 1/R1, c_x from its imaginary part
    g_x, gm = prevga_fit(r1, np.array(admittance), np.array(transfer))
    c_x = float(np.mean([capacitance_fit(CAP_HZ, row) for row in node]))

    # The copy's own conductance and capacitance load na and nb in the whole
    # circuit, so they go to g_n and c_n.
    copy = np.array(copy)
    g_copy = float(np.mean(copy[:, 0].real))
    c_copy = float(np.mean([capacitance_fit(CAP_HZ, row[1:]) for row in copy]))

    # Both halves add in power, so the differential input sees sqrt(2) times
    # the noise of one half.
    noise_plot, = plots(corner.folder / "prevga_noise.raw", 1, "real")
    noise = math.sqrt(2) * float(scalar(noise_plot, "onoise")) / noise_gain
    return Prevga(gm, g_x, c_x, g_copy, c_copy, noise)


class Atten(NamedTuple):
    beta_ratio: float
    noise: float
    responses: list


def run_atten(corner, vr, settings):
    blocks = "".join(ATTEN_SETTING.format(vg1=text(vg1), index=index)
                     for index, vg1 in enumerate(settings))
    cells = "".join(ATTEN_CELLS.format(gate=text(gate), spot=text(SPOT_HZ)) for gate in settings)
    simulate(corner, "atten", "attenuator, extracted, driven as by the pre-VGA copies",
             ATTEN.format(vdd=text(corner.vdd), vr=text(vr), vg1_first=text(settings[0]), bias=bias("op"),
                          settings=blocks, cells=cells, noise_hz=text(NOISE_HZ)))
    responses = [plots(corner.folder / f"atten_{index}.raw", 1, "complex")[0]
                 for index in range(len(settings))]

    # beta of each cell from its conductance at the two gate voltages
    cell_plots = plots(corner.folder / "cells.raw", len(settings), "complex")
    g2 = [abs(scalar(plot, "i(vsna)") / scalar(plot, "v(na)")) for plot in cell_plots]
    g1 = [abs(scalar(plot, "i(vsnb)") / scalar(plot, "v(nb)")) for plot in cell_plots]
    beta_r1, _ = overdrive_fit(g1[0], settings[0], g1[1], settings[1], vr)
    beta_r2, _ = overdrive_fit(g2[0], settings[0], g2[1], settings[1], vr)

    # noise at the floor, referred to the drive of one node
    noise_plot, = plots(corner.folder / "atten_noise.raw", 1, "real")
    _, _, ia, ib, io = node_vectors(responses, NOISE_HZ)
    gain = abs(io[-1] / ((ia[-1] + ib[-1]) / 2))
    noise = math.sqrt(2) * float(scalar(noise_plot, "onoise")) / gain
    return Atten(beta_r1 / beta_r2, noise, responses)


def node_vectors(responses, frequency):
    return [np.array([at_frequency(plot, name, frequency) for plot in responses])
            for name in ("v(na)", "v(nb)", "i(vsna)", "i(vsnb)", "i(vsout)")]


def fit_atten(responses, r1, r2):
    """gm_att, c_out, g_n and c_n of the attenuator at known R1 and R2."""
    va, vb, ia, ib, io = node_vectors(responses, SPOT_HZ)
    y, gm = node_fit(r1, r2, va, vb, ia, ib)
    c_out = float(np.mean(np.abs(io / (gm * (va - vb)))))
    admittance = [node_fit(r1, r2, *node_vectors(responses, frequency)[:4])[0]
                  for frequency in CAP_HZ]
    return gm.real, c_out, y.real, capacitance_fit(CAP_HZ, admittance)


# ------------------------------------------------------------------------------
# bench

def extract(corner):
    # VR of the whole circuit, the mean over the law sweep, biases every block
    law = run_law(corner)
    vr = law.vr

    # k0 and k_slope by a line through the mapper sweep above its floor, and
    # k_floor at VCTRL = VDD. beta and VTH come from the replica's two cells
    # at the floor, where vg1 sits furthest from vg2, so that R2 of the model
    # is exactly the replica's.
    mapper = run_mapper(corner, vr)
    k0, k_slope, k_floor = law_fit(mapper.control, mapper.k)
    beta, vth = overdrive_fit(mapper.g2[-1], corner.vdd, mapper.g1[-1], mapper.vg1[-1], vr)

    values = {"vdd": corner.vdd, "vr": vr, "vth": vth, "beta": beta, "beta_ratio": 1.0,
              "k0": k0, "k_slope": k_slope, "k_floor": k_floor}
    settings = [float(mapper.vg1[0]), float(mapper.vg1[-1])]
    controls = [0.0, corner.vdd]

    # beta_ratio from the attenuator's own cells. R1 and R2 at the two
    # settings are then taken as the model computes them, so that g_n and
    # gm_att absorb what the model's transresistors leave out.
    atten = run_atten(corner, vr, settings)
    values["beta_ratio"] = atten.beta_ratio
    partial = dict(values, gm_pre=1, g_x=0, c_x=0, gm_att=1, c_out=1, g_n=0, c_n=0,
                   a3_rel=0, in_pre=0, in_att=0)
    p = model.parameters(partial, corner.name)
    r1 = np.array([float(model.resistances(v, p)[0]) for v in controls])
    r2 = float(model.resistances(0.0, p)[1])

    # gm_pre, g_x and c_x from the pre-VGA at the same two settings. gm_att
    # and g_n come from the two node equations at 1 MHz by least squares over
    # both settings, c_n from their imaginary part at 32 to 316 MHz, and
    # c_out from Io over Gm (v(na) - v(nb)).
    prevga = run_prevga(corner, vr, settings, r1)
    gm_att, c_out, g_n, c_n = fit_atten(atten.responses, r1, r2)
    values.update(gm_pre=prevga.gm, g_x=prevga.g_x, c_x=prevga.c_x, gm_att=gm_att, c_out=c_out,
                  g_n=g_n + prevga.g_copy, c_n=c_n + prevga.c_copy,
                  in_pre=prevga.noise, in_att=atten.noise)

    vctrl_0db = zero_db_control(law.control, law.level_db)
    values["a3_rel"] = run_linear(corner, vctrl_0db)
    return values, law, vctrl_0db


def report(corner, values, law, vctrl_0db):
    path = corner.folder / "parameters.toml"
    p = model.write(path, corner.name, values)
    figures = model.figures(p)
    model_db = model.gain_db(law.control, p)
    fit = agreement(law.control, law.level_db, model_db, law.step)

    lines = {
        "gain_err_db":      fit.error_db,
        "window_from_v":    law.control[fit.first],
        "window_to_v":      law.control[fit.last],
        "law_range_db":     law.level_db[fit.last] - law.level_db[fit.first],
        "vctrl_0db_v":      vctrl_0db,
        "vdd_v":            p.vdd,
        "vr_v":             p.vr,
        "vth_v":            p.vth,
        "beta_ma_v2":       p.beta * 1e3,
        "beta_ratio":       p.beta_ratio,
        "k0":               p.k0,
        "k_slope_per_v":    p.k_slope,
        "k_floor":          p.k_floor,
        "gm_pre_ms":        p.gm_pre * 1e3,
        "g_x_us":           p.g_x * 1e6,
        "c_x_ff":           p.c_x * 1e15,
        "gm_att_ms":        p.gm_att * 1e3,
        "c_out":            p.c_out,
        "g_n_us":           p.g_n * 1e6,
        "c_n_ff":           p.c_n * 1e15,
        "a3_rel_per_ma2":   p.a3_rel * 1e-6,
        "in_pre_pa_rthz":   p.in_pre * 1e12,
        "in_att_pa_rthz":   p.in_att * 1e12,
    }
    for name in ("loop_gain_min", "loop_gain_max", "pole_pre_mhz", "pole_att_mhz",
                 "bw_max_gain_mhz", "range_db", "gain_vctrl0_db", "gain_max_db",
                 "thd_8ua_pct", "noise_pa_rthz", "agc_settle_ns"):
        lines[name] = figures[name]
    return lines


def bench():
    corner = corner_from_environment()
    return report(corner, *extract(corner))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="duilex.modelbench",
                                     description="Duilex model parameters and agreement")
    parser.parse_args(argv)
    return print_figures("duilex.modelbench", bench)


if __name__ == "__main__":
    sys.exit(main())
