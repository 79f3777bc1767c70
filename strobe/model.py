"""Behavioural model of the strobe comparator, with its parameters from block runs at the run's corner.

The chain is the pin's RC, the input follower with its slew limit, the compensated attenuator with the
pair's kick on aref, the preamp (pair, shifters and stage, each a limiter and its .ac response) and the
master latch (a tracking pole, its aperture and regeneration). Each block's parameters come from short runs
of the kit's models at the corner: the follower's DC sweep, the attenuators' DC run, the comparator in track
(.op, .ac, .noise and a DC sweep, each block's transfer read between its own nodes), the latch under the
strobe train, and a mismatch run. The 18 edges of strobe/dispersion.py then go through the chain in the
time domain, with the same trip search, delay and dispersion definitions.

| Name | Unit | Value |
|---|---|---|
| dispersion_ps | ps | largest model delay less the smallest, over the 18 edges |
| delay_EDGE_ps | ps | model delay of one edge |
| jitter_SWINGv_ps, jitter_ps | ps | rms delay over 10,000 noisy 1 ns edges of one swing, and the worst swing |
| offset_sigma_mv | mV | mismatch offset at the pin, each block's share referred through the chain's gain |
| offset_BLOCK_sigma_mv | mV | one block's share of it |
| PARAMETER_UNIT | | every other parameter of the chain, as measured at the run's corner |
"""

import argparse
import concurrent.futures
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from strobe import dispersion, spice
from strobe.dispersion import SOURCE_OHMS, VREF, Edge
from strobe.spice import number

# Time step of the chain. At tt a quarter of it moved no delay by more than 0.1 ps. The jitter runs take
# 2 ps, which moved the jitter at tt by 1 % against 1 ps at half the CPU time.
STEP = 0.25e-12
JITTER_STEP = 2e-12
JITTER_WINDOW = 0.75e-9
JITTER_EDGES = 10000
JITTER_RATE = 1e-9
JITTER_SEED = 1
JITTER_CHUNK = 2500
# The .noise density is used up to where the chain's gain has fallen to this fraction of its DC gain.
NOISE_FLOOR = 0.01

# block-run settings
# A DC point costs about half a second on the drawn core, so the sweep is coarse over the pair's range and
# fine only where the stage and the latch are linear.
DC_SWEEPS = {"dc": (-0.6, 0.6, 40e-3), "dc_fine": (-0.06, 0.06, 4e-3)}
AC_RATIOS = ("admittance", "follower", "attenuator", "kick", "pair", "shifter", "stage", "latch")
DC_COLUMNS = ("pin_dc", "sin_dc", "ain_aref", "pa_pb", "sa_sb", "lp_ln", "mp_mn")
LOAD_SWEEP = (-3e-3, 2.6e-3, 20e-6)
LATCH_STEP = 0.1
LATCH_RAMP = 20e-12
LATCH_STEP_TIME = 3e-9
LATCH_BRACKET = (-300e-12, 300e-12)
LATCH_STEPS = 11
REGENERATION_START = 0.1e-3
REGENERATION_STROBE = 1e-9
REGENERATION_LEVELS = (5e-3, 50e-3)
# the top level's wire load on mp and mn
MASTER_WIRE_FARADS = 8e-15
MISMATCH_COPIES = 12
MISMATCH_BLOCKS = ("follower", "divider", "pair", "shifter", "stage", "latch")
DIVIDER_VALUES = ("divider_current", "reference_current", "sin", "ain", "aref")
AC_POINTS = 20
AC_BAND = (1e6, 20e9)

FOLLOWER_UNITS = 5
REFERENCE_UNITS = 4
PREFIX = "MODEL"


class ModelError(Exception):
    pass


# block runs

def supply_lines(vdd, vddh):
    return [
        f"Vvdd vdd 0 {number(vdd)}",
        f"Vvddh vddh 0 {number(vddh)}",
        "Vpd pd 0 0",
        f"Ibias vddh ibias {number(dispersion.IBIAS_AMPS)}",
        "xbias ibias pd vbpf vbpt vbps vbn vddh vdd 0 strobe_bias",
    ]


def follower_device(unit, device):
    return f"@m.xf{unit}.{device}.msky130_fd_pr__pfet_g5v0d10v5[id]"


def follower_deck(setup):
    """Five follower units on an ideal pin, their output loaded by a swept current sink."""
    units = range(1, FOLLOWER_UNITS + 1)
    bench = supply_lines(setup.vdd, setup.vddh) + [f"Vin vin 0 {number(VREF)}"]
    bench += [f"xf{unit} vin sin vbpf vddh 0 strobe_follower" for unit in units]
    bench += ["Iload sin 0 0"]
    follower = " + ".join(follower_device(unit, "xmf") for unit in units)
    source = " + ".join(follower_device(unit, "xmc") for unit in units)
    start, stop, step = LOAD_SWEEP
    control = [
        ".control",
        "save v(sin) v(vin) " + " ".join(follower_device(unit, device) for unit in units for device in ("xmf", "xmc")),
        f"dc iload {number(start)} {number(stop)} {number(step)}",
        "let vsg = v(sin) - v(vin)",
        f"let follower = abs({follower})",
        f"let source = abs({source})",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata model_follower.txt vsg follower source",
        f"echo {PREFIX} done",
        ".endc",
    ]
    return spice.deck_text("nelda-strobe model, follower", setup.sources, [], bench, control)


def divider_deck(setup, sin_v):
    """The core on ideal sources at its follower outputs, for the attenuators' resistance and ratio."""
    level = number(sin_v)
    bench = supply_lines(setup.vdd, setup.vddh) + [
        f"Vsin sin 0 {level}",
        f"Vsref sref 0 {level}",
        f"Vwin win 0 {number(VREF)}",
        "xcore sin sref outp outn vbpt vbps vbn vddh vdd 0 win win strobe_core",
    ]
    control = [
        ".control",
        "op",
        "let divider_current = -i(vsin)",
        "let reference_current = -i(vsref)",
        "let sin = v(sin)",
        "let ain = v(xcore.ain)",
        "let aref = v(xcore.aref)",
    ]
    control += [f"echo {PREFIX} {name} $&{name}" for name in ("divider_current", "reference_current", "sin", "ain",
                                                              "aref")]
    control += [f"echo {PREFIX} done", ".endc"]
    return spice.deck_text("nelda-strobe model, attenuator", setup.sources, [], bench, control)


def chain_nodes(extracted):
    """Vectors of the block boundaries; Magic flattens the preamp's nets to xpre_NAME in the drawn core."""
    preamp = "xdut.xcore.xpre_" if extracted else "xdut.xcore.xpre."
    nodes = {"vin": "v(vin)", "sin": "v(xdut.sin)", "ain": "v(xdut.xcore.ain)", "aref": "v(xdut.xcore.aref)"}
    nodes.update({name: f"v({preamp}{name})" for name in ("pa", "pb", "sa", "sb")})
    nodes.update({name: f"v(xdut.{name})" for name in ("lp", "ln", "mp", "mn")})
    return nodes


def dc_vectors(nodes):
    return {
        "pin_dc": "v(vin)",
        "sin_dc": nodes["sin"],
        "ain_aref": f"{nodes['ain']} - {nodes['aref']}",
        "pa_pb": f"{nodes['pa']} - {nodes['pb']}",
        "sa_sb": f"{nodes['sa']} - {nodes['sb']}",
        "lp_ln": f"{nodes['lp']} - {nodes['ln']}",
        "mp_mn": f"{nodes['mp']} - {nodes['mn']}",
    }


def extracted_core(netlist):
    return "xpre_pa" in Path(netlist).read_text()


def chain_deck(setup, nodes):
    """The whole comparator with the master held in track: .op, .ac, .noise and a DC sweep of the pin."""
    high = number(setup.vdd + dispersion.STROBE_HIGH)
    low = number(setup.vdd + dispersion.STROBE_LOW)
    bench = [
        "xdut vin vref stbp stbn qp qn pd ibias vddh vdd 0 strobe_comparator",
        f"Vvdd vdd 0 {number(setup.vdd)}",
        f"Vvddh vddh 0 {number(setup.vddh)}",
        "Vpd pd 0 0",
        f"Ibias vddh ibias {number(dispersion.IBIAS_AMPS)}",
        f"Vsig sig 0 dc {number(VREF)} ac 1",
        f"Rsig sig vin {number(SOURCE_OHMS)}",
        f"Vrefs refs 0 {number(VREF)}",
        f"Rref refs vref {number(dispersion.VREF_OHMS)}",
        f"Vstbp stbps 0 {low}",
        f"Vstbn stbns 0 {high}",
        f"Rstbp stbps stbp {number(SOURCE_OHMS)}",
        f"Rstbn stbns stbn {number(SOURCE_OHMS)}",
        f"Cqp qp 0 {number(dispersion.LOAD_FARADS)}",
        f"Cqn qn 0 {number(dispersion.LOAD_FARADS)}",
    ]
    start, stop = AC_BAND
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    for name, vector in nodes.items():
        control += [f"let op_{name} = {vector}", f"echo {PREFIX} op_{name} $&op_{name}"]
    control += [
        f"ac dec {AC_POINTS} {number(start)} {number(stop)}",
        f"let pin_current = (v(sig) - v(vin)) / {number(SOURCE_OHMS)}",
        "let admittance = pin_current / v(vin)",
        f"let follower = {nodes['sin']} / v(vin)",
        f"let attenuator = {nodes['ain']} / {nodes['sin']}",
        f"let kick = {nodes['aref']} / {nodes['ain']}",
        f"let pair = ({nodes['pa']} - {nodes['pb']}) / ({nodes['ain']} - {nodes['aref']})",
        f"let shifter = ({nodes['sa']} - {nodes['sb']}) / ({nodes['pa']} - {nodes['pb']})",
        f"let stage = ({nodes['lp']} - {nodes['ln']}) / ({nodes['sa']} - {nodes['sb']})",
        f"let latch = ({nodes['mp']} - {nodes['mn']}) / ({nodes['lp']} - {nodes['ln']})",
    ]
    columns = []
    for name in AC_RATIOS:
        control += [f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]
        columns += [f"{name}_re", f"{name}_im"]
    control += [
        "wrdata model_chain_ac.txt " + " ".join(columns),
        f"noise v(xdut.mp, xdut.mn) vsig dec {AC_POINTS} {number(start)} {number(stop)}",
        "setplot noise1",
        "wrdata model_chain_noise.txt inoise_spectrum",
    ]
    for name, (low, high, step) in DC_SWEEPS.items():
        control += [f"dc vsig {number(VREF + low)} {number(VREF + high)} {number(step)}"]
        control += [f"let {column} = {expression}" for column, expression in dc_vectors(nodes).items()]
        control += [f"wrdata model_chain_{name}.txt " + " ".join(DC_COLUMNS)]
    control += [
        f"echo {PREFIX} done",
        ".endc",
    ]
    return spice.deck_text("nelda-strobe model, comparator in track", setup.sources, [], bench, control)


def latch_lines(setup, vcm, inputs, clock, earlier):
    """Master and slave with their top-level loads, the inputs given as a differential pwl about vcm."""
    high = number(setup.vdd + dispersion.STROBE_HIGH)
    low = number(setup.vdd + dispersion.STROBE_LOW)
    wire = number(MASTER_WIRE_FARADS)
    return supply_lines(setup.vdd, setup.vddh) + [
        "xmaster inp inn stbp stbn mp mn vbn vdd 0 strobe_latch",
        "xslave mp mn stbn stbp qp qn vbn vdd 0 strobe_latch",
        f"Cmp mp 0 {wire}",
        f"Cmn mn 0 {wire}",
        f"Cqp qp 0 {number(dispersion.LOAD_FARADS)}",
        f"Cqn qn 0 {number(dispersion.LOAD_FARADS)}",
        f"Vinp inp 0 {differential_pwl(vcm, inputs, 1)}",
        f"Vinn inn 0 {differential_pwl(vcm, inputs, -1)}",
        f"Vstbp stbp_source 0 {dispersion.strobe_pwl(clock, earlier, low, high)}",
        f"Rstbp stbp_source stbp {number(SOURCE_OHMS)}",
        f"Vstbn stbn_source 0 {dispersion.strobe_pwl(clock, earlier, high, low)}",
        f"Rstbn stbn_source stbn {number(SOURCE_OHMS)}",
    ]


def differential_pwl(vcm, points, sign):
    return "pwl(" + " ".join(f"{number(t)} {number(vcm + sign * v / 2)}" for t, v in points) + ")"


def aperture_deck(setup, vcm):
    """The latch pair under the strobe train, the strobe bisected against an input step of LATCH_STEP."""
    half = LATCH_RAMP / 2
    inputs = [(0.0, -LATCH_STEP), (LATCH_STEP_TIME - half, -LATCH_STEP), (LATCH_STEP_TIME + half, LATCH_STEP)]
    first, quantum = aperture_grid()
    clock = f"({number(first)} + dispersion_k*{number(quantum)})"
    bench = latch_lines(setup, vcm, inputs, clock, dispersion.EARLIER_STROBES)
    control = dispersion.control_lines(LATCH_STEPS, first + dispersion.READ_DELAY, quantum)
    return spice.deck_text("nelda-strobe model, latch aperture", setup.sources, [("dispersion_k", "0")], bench,
                           control)


def aperture_grid():
    width = LATCH_BRACKET[1] - LATCH_BRACKET[0]
    return LATCH_STEP_TIME + LATCH_BRACKET[0], width / 2**LATCH_STEPS


def regeneration_deck(setup, vcm):
    """The latch pair strobed once on a small DC input, for the regeneration time constant and the held swing."""
    inputs = [(0.0, REGENERATION_START)]
    clock = number(REGENERATION_STROBE)
    bench = latch_lines(setup, vcm, inputs, clock, 0)
    low, high = REGENERATION_LEVELS
    control = [
        ".control",
        f"tran {number(dispersion.TRAN_STEP)} {number(REGENERATION_STROBE + dispersion.READ_DELAY)} 0 "
        f"{number(dispersion.MAX_STEP)}",
        "let difference = v(mp) - v(mn)",
        f"meas tran regeneration_low when difference={number(low)} cross=1",
        f"meas tran regeneration_high when difference={number(high)} cross=1",
        "let last = length(time) - 1",
        "let held = difference[last]",
        "let start = difference[0]",
        f"echo {PREFIX} regeneration_low $&regeneration_low",
        f"echo {PREFIX} regeneration_high $&regeneration_high",
        f"echo {PREFIX} held $&held",
        f"echo {PREFIX} start $&start",
        f"echo {PREFIX} done",
        ".endc",
    ]
    return spice.deck_text("nelda-strobe model, latch regeneration", setup.sources, [], bench, control)


def mismatch_deck(setup, nodes, sin_v, vcm, divider_ohm, reference_ohm):
    """MISMATCH_COPIES of each matched block with the kit's mismatch on, each copy drawing its own devices.

    The followers drive ideal loads equal to their attenuators, the cores sit on ideal follower outputs and
    the master latches track an ideal balanced input, so every copy's output offset belongs to its block.
    """
    level = number(sin_v)
    bench = supply_lines(setup.vdd, setup.vddh) + [
        f"Vin vin 0 {number(VREF)}",
        f"Vsin sin 0 {level}",
        f"Vlatch lin 0 {number(vcm)}",
        f"Vstbp stbp 0 {number(setup.vdd + dispersion.STROBE_LOW)}",
        f"Vstbn stbn 0 {number(setup.vdd + dispersion.STROBE_HIGH)}",
    ]
    control = [".control", "op"]
    for copy in range(MISMATCH_COPIES):
        bench += [f"xin{copy}_{unit} vin fin{copy} vbpf vddh 0 strobe_follower" for unit in range(FOLLOWER_UNITS)]
        bench += [f"xref{copy}_{unit} vin fref{copy} vbpf vddh 0 strobe_follower" for unit in range(REFERENCE_UNITS)]
        bench += [
            f"Rin{copy} fin{copy} 0 {number(divider_ohm)}",
            f"Rref{copy} fref{copy} 0 {number(reference_ohm)}",
            f"xcore{copy} sin sin outp{copy} outn{copy} vbpt vbps vbn vddh vdd 0 vin vin strobe_core",
            f"xlatch{copy} lin lin stbp stbn mp{copy} mn{copy} vbn vdd 0 strobe_latch",
        ]
        core = f"xcore{copy}."
        pa, pb = (nodes[name].replace("xdut.xcore.", core) for name in ("pa", "pb"))
        sa, sb = (nodes[name].replace("xdut.xcore.", core) for name in ("sa", "sb"))
        vectors = {
            "follower": f"v(fin{copy}) - v(fref{copy})",
            "divider": f"v({core}ain) - v({core}aref)",
            "pair": f"{pa} - {pb}",
            "shifter": f"{sa} - {sb}",
            "stage": f"v(outp{copy}) - v(outn{copy})",
            "latch": f"v(mp{copy}) - v(mn{copy})",
        }
        for name, vector in vectors.items():
            control += [f"let mm = {vector}", f"echo {PREFIX} {name}_{copy} $&mm"]
    control += [f"echo {PREFIX} done", ".endc"]
    return spice.deck_text("nelda-strobe model, mismatch", setup.sources, [("MC_MM_SWITCH", "1")], bench,
                           control)


# reading the block runs

def scalars(text, names, where):
    """MODEL lines of one run; every name must come once with a finite number, and the run must end."""
    values, done = {}, False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != PREFIX:
            continue
        if fields[1:] == ["done"]:
            done = True
            continue
        try:
            name, value = fields[1], float(fields[2])
            if len(fields) != 3 or not math.isfinite(value):
                raise ValueError
        except (IndexError, ValueError):
            raise ModelError(f"{where}: garbled output line '{line.strip()}'") from None
        if name in values:
            raise ModelError(f"{where}: {name} printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{where}: no value for {', '.join(missing)}")
    if not done:
        raise ModelError(f"{where}: the run did not finish")
    return values


def table(path, columns, where, minimum=2):
    """Columns of a wrdata file written with a header line and a single scale."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{where}: {path.name} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise ModelError(f"{where}: {path.name} is empty")
    header = lines[0].split()
    if header[1:] != list(columns):
        raise ModelError(f"{where}: {path.name} has the columns {' '.join(header[1:])}, not {' '.join(columns)}")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(item) for item in line.split()]
        except ValueError:
            row = []
        if len(row) != len(header) or not all(math.isfinite(item) for item in row):
            raise ModelError(f"{where}: {path.name} line {line_number} is garbled")
        rows.append(row)
    if len(rows) < minimum:
        raise ModelError(f"{where}: {path.name} has {len(rows)} rows, fewer than {minimum}")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def complex_columns(data, names):
    return {name: data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in names}


# linear blocks

# Time unit of the fits, so that the powers of s stay near one.
FIT_UNIT = 100e-12


@dataclass
class Rational:
    """H(s) = (b0 + b1 s + ...) / (1 + a1 s + ...), with s in units of 1/FIT_UNIT."""
    numerator: np.ndarray
    denominator: np.ndarray

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency) * FIT_UNIT
        return np.polyval(self.numerator[::-1], s) / np.polyval(self.denominator[::-1], s)

    @property
    def gain(self):
        return float(self.numerator[0])

    def modes(self):
        """Poles and residues in 1/s, and the direct term, of the partial fractions of H."""
        roots = np.roots(self.denominator[::-1])
        derivative = np.polyder(self.denominator[::-1])
        numerator = self.numerator[::-1]
        direct = 0.0
        if len(self.numerator) == len(self.denominator):
            direct = self.numerator[-1] / self.denominator[-1]
            numerator = np.polysub(numerator, direct * self.denominator[::-1])
        residues = np.polyval(numerator, roots) / np.polyval(derivative, roots)
        return roots / FIT_UNIT, residues / FIT_UNIT, float(np.real(direct))

    def time_constants(self):
        """-1/p of each pole in seconds, slowest first (complex poles give complex values)."""
        poles, _, _ = self.modes()
        return sorted((-1 / poles).tolist(), key=lambda tau: -abs(tau))


def rational_fit(frequency, response, zeros, poles, top, where, iterations=10, blocking=False):
    """H(s) of the given order through the measured response up to top, by Sanathanan-Koerner iteration.

    A blocking H has no DC term in its numerator.
    """
    keep = np.asarray(frequency) <= top
    s = 2j * np.pi * np.asarray(frequency)[keep] * FIT_UNIT
    h = np.asarray(response)[keep]
    weight = np.ones(len(s))
    for _ in range(iterations):
        first = 1 if blocking else 0
        columns = [s**k for k in range(first, zeros + 1)] + [-h * s**k for k in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        target = h / weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        numerator = np.concatenate([[0.0] * first, solution[:zeros + 1 - first]])
        denominator = np.concatenate([[1.0], solution[zeros + 1 - first:]])
        weight = np.abs(np.polyval(denominator[::-1], s))
    fit = Rational(numerator, denominator)
    poles_found, _, _ = fit.modes()
    if not np.all(poles_found.real < 0):
        raise ModelError(f"{where}: the fitted response has a pole in the right half plane")
    return fit


def fit_error(fit, frequency, response, top):
    """Largest error of a fit within its band, against the largest measured magnitude there."""
    keep = np.asarray(frequency) <= top
    return float(np.max(np.abs(fit.response(frequency[keep]) - response[keep])) / np.max(np.abs(response[keep])))


def zero_crossing(x, y, where):
    """The x at which a monotonic DC sweep passes through zero."""
    order = np.argsort(x)
    x, y = np.asarray(x)[order], np.asarray(y)[order]
    crossings = np.nonzero(np.diff(np.sign(y)))[0]
    if len(crossings) != 1:
        raise ModelError(f"{where}: the DC sweep crosses zero {len(crossings)} times")
    index = crossings[0]
    return x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])


def limit_fit(x, y, gain, where):
    """Offset and limit of y = gain*limit*tanh((x - offset)/limit), with the small-signal gain from .ac."""
    offset = zero_crossing(x, y, where)
    x, y = np.asarray(x), np.asarray(y)
    span = np.max(np.abs(y)) / abs(gain)
    candidates = span * np.geomspace(0.2, 5.0, 400)
    errors = [np.sum((gain * limit * np.tanh((x - offset) / limit) - y) ** 2) for limit in candidates]
    best = int(np.argmin(errors))
    if best in (0, len(candidates) - 1):
        raise ModelError(f"{where}: no tanh limit fits the DC sweep")
    return offset, float(candidates[best])


@dataclass
class Limiter:
    """y = gain*limit*tanh((x - offset)/limit), or linear with no limit."""
    gain: float
    offset: float
    limit: float = math.inf

    def __call__(self, x):
        if math.isinf(self.limit):
            return self.gain * (x - self.offset)
        return self.gain * self.limit * np.tanh((x - self.offset) / self.limit)

    def inverse(self, y, where):
        if math.isinf(self.limit):
            return self.offset + y / self.gain
        ratio = y / (self.gain * self.limit)
        if np.any(np.abs(ratio) >= 0.95):
            raise ModelError(f"{where}: an output offset drives the block into its limit")
        return self.offset + self.limit * np.arctanh(ratio)


class Section:
    """A rational H(s) run on a vector of inputs, in modal form, the input held over each step."""

    def __init__(self, fit, step, initial):
        poles, residues, self.direct = fit.modes()
        kind = float if np.all(poles.imag == 0) else complex
        poles = poles.astype(kind)
        self.residues = residues.astype(kind)[:, None]
        self.decay = np.exp(poles * step)[:, None]
        self.drive = ((self.decay[:, 0] - 1) / poles)[:, None]
        self.state = np.outer(-1 / poles, initial)
        self.last = np.array(initial, dtype=float)

    def __call__(self, value):
        self.state *= self.decay
        self.state += self.drive * ((self.last + value) / 2)
        self.last = value
        return (self.residues * self.state).sum(axis=0).real + self.direct * value


# blocks

@dataclass
class Follower:
    """The input follower: C dV(sin)/dt = Isource(sin) - sin/Rdivider - If(sin - vpin) + Cgs dV(pin)/dt.

    If(Vsg) is the DC sweep of its five units, zero below cut-off, which is where a fast rise slews at
    (Isource - Idivider)/C. The current sources have an output resistance, and the follower's own Cgs couples
    the pin to sin, which is the zero of its .ac response.
    """
    vsg: np.ndarray
    current: np.ndarray
    source_amps: float
    source_level: float
    source_ohm: float
    divider_ohm: float
    sin_farad: float
    gate_farad: float

    def device(self, vsg):
        """If and its slope at vsg, from the table and its extension down to zero at cut-off."""
        current = np.interp(vsg, self.vsg, self.current, left=0.0, right=np.nan)
        high = vsg > self.vsg[-1]
        slope_high = (self.current[-1] - self.current[-2]) / (self.vsg[-1] - self.vsg[-2])
        current = np.where(high, self.current[-1] + slope_high * (vsg - self.vsg[-1]), current)
        slopes = np.diff(self.current) / np.diff(self.vsg)
        slope = slopes[np.clip(np.searchsorted(self.vsg, vsg) - 1, 0, len(slopes) - 1)]
        slope = np.where(vsg < self.vsg[0], 0.0, np.where(high, slope_high, slope))
        return current, slope

    def source(self, sin):
        return self.source_amps - (sin - self.source_level) / self.source_ohm

    def settled(self, pin):
        """DC sin for a pin level, by bisection on the current balance."""
        low, high = np.asarray(pin) - 1.0, np.asarray(pin) + 3.0
        for _ in range(60):
            middle = (low + high) / 2
            excess = self.source(middle) - middle / self.divider_ohm - self.device(middle - pin)[0]
            low, high = np.where(excess > 0, middle, low), np.where(excess > 0, high, middle)
        return (low + high) / 2

    def step(self, sin, pin, pin_next, dt):
        """One backward-Euler step of sin, linearised about the last sin."""
        current, slope = self.device(sin - pin_next)
        total = self.sin_farad + self.gate_farad
        net = self.source(sin) - sin / self.divider_ohm - current + self.gate_farad * (pin_next - pin) / dt
        return sin + net / (total / dt + 1 / self.source_ohm + 1 / self.divider_ohm + slope)

    def slew(self, sin):
        """Slew limit of a rise at sin, V/s, with the follower cut off and its gate moving with sin."""
        return (self.source(sin) - sin / self.divider_ohm) / self.sin_farad


@dataclass
class Attenuator:
    """ain = H(s) sin with H = (k + s tau khf)/(1 + s tau): the DC ratio k of the strips, the high-frequency
    ratio khf of the feed-forward MIM against the tap's capacitance, and the doublet's time constant
    tau = Rth (Cff + Ctap), with the tap's Thevenin resistance Rth = k (1 - k) Rdivider."""
    fit: Rational
    divider_ohm: float

    @property
    def ratio(self):
        return self.fit.gain

    @property
    def high_ratio(self):
        if len(self.fit.numerator) < 2:
            return 0.0
        return float(self.fit.numerator[1] / self.fit.denominator[1])

    @property
    def doublet(self):
        return float(self.fit.denominator[1]) * FIT_UNIT

    @property
    def thevenin_ohm(self):
        return self.ratio * (1 - self.ratio) * self.divider_ohm


@dataclass
class Kick:
    """aref = Vtap + K(s) [Vp tanh((ain - Vtap)/Vp)], with K = s (b1 + b2 s)/(1 + a1 s + a2 s^2).

    The pair's gate and common-source capacitance couples part of every move of ain onto aref, which the
    reference attenuator's tap sheds through its Thevenin resistance. K has no DC term, so the threshold
    does not move. The charge stops once one side of the pair is off, so the drive saturates at the pair's
    own limit Vp.
    """
    fit: Rational
    limit: float

    def drive(self, difference):
        return self.limit * np.tanh(difference / self.limit)

    def peak(self):
        frequency = np.geomspace(1e6, 20e9, 400)
        return float(np.max(np.abs(self.fit.response(frequency))))


@dataclass
class Stage:
    """y = H(s) [A V tanh((x - x0)/V)]: a limiter with its DC offset, then the block's .ac response
    normalised to unity at DC. The pair limits at its tail current times its load (A V), the stage at its
    own tail times its load, the latch's track pair at its held swing; the shifter has no limit."""
    limiter: Limiter
    fit: Rational

    def poles_ps(self):
        return [tau * 1e12 for tau in self.fit.time_constants()]


@dataclass
class Latch:
    """The master in track is a Stage; at the strobe it holds its state at t + aperture and regenerates it
    as v(t) = v0 exp(t / tau_regeneration), so that an overdrive v0 is resolved to the held swing after
    tau_regeneration ln(held / v0)."""
    track: Stage
    aperture: float
    regeneration: float
    held: float

    def resolve_time(self, overdrive):
        return self.regeneration * math.log(self.held / abs(overdrive))


@dataclass
class Parameters:
    pin_farad: float
    follower: Follower
    attenuator: Attenuator
    reference: float
    kick: "Kick"
    pair: Stage
    shifter: Stage
    stage: Stage
    latch: Latch
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    chain_response: np.ndarray
    follower_fit: Rational
    fit_errors: dict = field(default_factory=dict)
    aperture_delta: float = 0.0
    offsets: dict = field(default_factory=dict)


# the chain in time

def normalised(fit):
    return Rational(fit.numerator / fit.gain, fit.denominator)


class Chain:
    """State of the whole chain for a vector of edges, from the pin to the master's tracking output."""

    def __init__(self, parameters, pin, step):
        self.parameters = parameters
        self.step = step
        self.pin_decay = math.exp(-step / (SOURCE_OHMS * parameters.pin_farad))
        self.pin = np.array(pin, dtype=float)
        self.sin = parameters.follower.settled(self.pin)
        self.attenuator = Section(parameters.attenuator.fit, step, self.sin)
        ain = parameters.attenuator.ratio * self.sin
        self.kick = Section(parameters.kick.fit, step, parameters.kick.drive(ain - parameters.reference))
        self.sections = []
        value = ain - parameters.reference
        for block in (parameters.pair, parameters.shifter, parameters.stage, parameters.latch.track):
            value = block.limiter(value)
            self.sections.append((block.limiter, Section(normalised(block.fit), step, value)))

    def __call__(self, source):
        pin = source + (self.pin - source) * self.pin_decay
        self.sin = self.parameters.follower.step(self.sin, self.pin, pin, self.step)
        self.pin = pin
        ain = self.attenuator(self.sin)
        value = ain - self.parameters.reference
        value = value - self.kick(self.parameters.kick.drive(value))
        for limiter, section in self.sections:
            value = section(limiter(value))
        return value


def static_output(parameters, pin):
    """The chain's DC output for pin levels."""
    sin = parameters.follower.settled(np.asarray(pin, dtype=float))
    value = parameters.attenuator.ratio * sin - parameters.reference
    for block in (parameters.pair, parameters.shifter, parameters.stage, parameters.latch.track):
        value = block.limiter(value)
    return value


def trip_level(parameters):
    """Pin level at which the DC chain balances, by bisection as in the dispersion measurement."""
    low, high = VREF - dispersion.TRIP_SPAN, VREF + dispersion.TRIP_SPAN
    sign_low = np.sign(static_output(parameters, low))
    if sign_low == np.sign(static_output(parameters, high)) or sign_low == 0:
        raise ModelError("the model's DC chain does not flip within the trip search span")
    for _ in range(60):
        middle = (low + high) / 2
        if np.sign(static_output(parameters, middle)) == sign_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def run_edges(parameters, sources, times, step):
    """Master outputs for rows of source samples on a common time grid."""
    chain = Chain(parameters, sources[:, 0], step)
    output = np.empty_like(sources)
    output[:, 0] = static_output(parameters, sources[:, 0])
    for index in range(1, len(times)):
        output[:, index] = chain(sources[:, index])
    return output


def flip_times(times, output, rising, cross, aperture, where, bracket=dispersion.BRACKET):
    """Strobe time at which the decision flips: the first zero of the tracking output after the source's
    crossing, less the aperture. rising gives each row's direction, cross its crossing time."""
    rising = np.asarray(rising, dtype=bool)
    cross = np.broadcast_to(np.asarray(cross, dtype=float), rising.shape)
    begin = cross + bracket[0] + aperture
    end = cross + bracket[1] + aperture
    flips = np.empty(len(rising))
    for row in range(len(rising)):
        window = (times >= begin[row]) & (times <= end[row])
        indices = np.nonzero(window)[0]
        values = output[row, indices] if rising[row] else -output[row, indices]
        if len(indices) == 0 or values[0] >= 0:
            raise ModelError(f"{where(row)}: the model has decided before the bracket")
        after = np.nonzero(values >= 0)[0]
        if len(after) == 0:
            raise ModelError(f"{where(row)}: the model does not flip within the bracket")
        k = indices[after[0]]
        t0, t1, v0, v1 = times[k - 1], times[k], output[row, k - 1], output[row, k]
        flips[row] = t0 - v0 * (t1 - t0) / (v1 - v0) - aperture
    return flips


def edge_delays(parameters, edges, trip, step=STEP):
    """Model delay of each edge, with the edge placed as the dispersion measurement places it."""
    placed = []
    for edge in edges:
        lead = dispersion.pwl_crossing(edge.pwl(0.0), trip)
        points = edge.pwl(dispersion.edge_start(lead))
        placed.append((points, dispersion.pwl_crossing(points, trip)))
    stop = max(cross for _, cross in placed) + dispersion.BRACKET[1] + abs(parameters.latch.aperture) + 0.1e-9
    times = np.arange(0.0, stop, step)
    sources = np.array([np.interp(times, *zip(*points)) for points, _ in placed])
    output = run_edges(parameters, sources, times, step)
    cross = np.array([cross for _, cross in placed])
    flips = flip_times(times, output, [edge.rising for edge in edges], cross, parameters.latch.aperture,
                       lambda row: f"edge {edges[row].name}")
    return {edge.name: flip - crossing for edge, flip, crossing in zip(edges, flips, cross)}


# noise and jitter

def linear_response(parameters, frequency):
    """The model chain's small-signal response from the source to the master's output."""
    s = 2j * np.pi * np.asarray(frequency)
    response = 1 / (1 + s * SOURCE_OHMS * parameters.pin_farad)
    for fit in (parameters.follower_fit, parameters.attenuator.fit):
        response = response * fit.response(frequency)
    response = response * (1 - parameters.kick.fit.response(frequency))
    for block in (parameters.pair, parameters.shifter, parameters.stage, parameters.latch.track):
        response = response * block.fit.response(frequency)
    return response


def noise_top(parameters):
    """Highest frequency at which the measured chain keeps NOISE_FLOOR of its DC gain."""
    gain = np.abs(parameters.chain_response)
    below = np.nonzero(gain < NOISE_FLOOR * gain[0])[0]
    return parameters.noise_frequency[below[0]] if len(below) else parameters.noise_frequency[-1]


def model_density(parameters):
    """The .noise input density, re-referred through the model's own chain so that the master's output sees
    the measured output density: the fits are good to a few percent of their peak, but far above the chain's
    bandwidth the input-referred density grows faster than their error falls."""
    frequency = parameters.noise_frequency
    return parameters.noise_density * np.abs(parameters.chain_response) / np.abs(linear_response(parameters,
                                                                                                  frequency))


def noise_waveforms(parameters, count, length, step, generator):
    """Rows of pin noise with the .noise density, one independent record per edge.

    Frequencies below the record's first bin go into one random level per record.
    """
    frequency = np.fft.rfftfreq(length, step)
    bin_width = frequency[1]
    measured_f, density = parameters.noise_frequency, model_density(parameters)
    inside = (frequency >= measured_f[0]) & (frequency <= measured_f[-1]) & (frequency <= noise_top(parameters))
    psd = np.zeros(len(frequency))
    psd[inside] = np.exp(np.interp(np.log(frequency[inside]), np.log(measured_f), np.log(density**2)))
    scale = length / 2 * np.sqrt(psd * bin_width)
    spectrum = scale * (generator.standard_normal((count, len(frequency)))
                        + 1j * generator.standard_normal((count, len(frequency))))
    spectrum[:, 0] = 0
    records = np.fft.irfft(spectrum, length, axis=1)
    low = measured_f < bin_width
    if np.count_nonzero(low) > 1:
        power = density[low] ** 2
        low_power = float(np.sum(np.diff(measured_f[low]) * (power[1:] + power[:-1]) / 2))
        records += math.sqrt(low_power) * generator.standard_normal((count, 1))
    return records


def jitter(parameters, swing, trip, count=JITTER_EDGES, step=JITTER_STEP, seed=JITTER_SEED):
    """RMS delay about each direction's mean over count noisy edges of 1 ns at one swing."""
    generator = np.random.default_rng(seed)
    start = 0.6e-9
    edges = [Edge("r", JITTER_RATE, swing), Edge("f", JITTER_RATE, swing)]
    placed = [(edge.pwl(start), dispersion.pwl_crossing(edge.pwl(start), trip)) for edge in edges]
    stop = max(cross for _, cross in placed) + JITTER_WINDOW + abs(parameters.latch.aperture) + step
    times = np.arange(0.0, stop, step)
    clean = np.array([np.interp(times, *zip(*points)) for points, _ in placed])
    delays = [[], []]
    for first in range(0, count, JITTER_CHUNK):
        rows = min(JITTER_CHUNK, count - first)
        direction = np.arange(first, first + rows) % 2
        sources = clean[direction] + noise_waveforms(parameters, rows, len(times), step, generator)
        output = run_edges(parameters, sources, times, step)
        cross = np.array([placed[d][1] for d in direction])
        flips = flip_times(times, output, direction == 0, cross, parameters.latch.aperture,
                           lambda row: f"jitter edge {first + row} at {swing:g} V", (0.0, JITTER_WINDOW))
        for d in (0, 1):
            delays[d].extend((flips - cross)[direction == d])
    spread = [np.var(values) for values in delays]
    return math.sqrt(sum(spread) / 2)


# parameters from the block runs

FOLLOWER_FLOOR = 1e-6
ORDERS = {"follower": (1, 1), "attenuator": (1, 1), "kick": (2, 2), "pair": (1, 2), "shifter": (1, 1), "stage": (1, 1),
          "latch": (1, 1)}
FIT_TOP = 10e9
PIN_TOP = 100e6


@dataclass
class Setup:
    sources: tuple
    vdd: float
    vddh: float
    workdir: Path
    ngspice: str = "ngspice"
    extracted: bool = True


def run_block(setup, stem, text, where):
    try:
        return spice.run(setup.workdir, stem, text, where, setup.ngspice)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None


def follower_table(data, where):
    keep = data["follower"] > FOLLOWER_FLOOR
    vsg, current, source = data["vsg"][keep], data["follower"][keep], data["source"][keep]
    order = np.argsort(vsg)
    vsg, current, source = vsg[order], current[order], source[order]
    if len(vsg) < 4 or np.any(np.diff(current) <= 0) or np.any(np.diff(vsg) <= 0):
        raise ModelError(f"{where}: the follower's current does not rise with Vsg")
    return vsg, current, source


def parse_runs(workdir, outputs):
    """Parameters from the block runs' output and files, in workdir."""
    workdir = Path(workdir)
    chain = scalars(outputs["chain"], [f"op_{name}" for name in chain_nodes(True)], "comparator run")
    divider = scalars(outputs["divider"], DIVIDER_VALUES, "attenuator run")
    regeneration = scalars(outputs["regeneration"], ["regeneration_low", "regeneration_high", "held", "start"],
                           "latch regeneration run")
    follower_data = table(workdir / "model_follower.txt", ["vsg", "follower", "source"], "follower run")
    ac = table(workdir / "model_chain_ac.txt", [f"{name}_{part}" for name in AC_RATIOS for part in ("re", "im")],
               "comparator run", minimum=20)
    noise = table(workdir / "model_chain_noise.txt", ["inoise_spectrum"], "comparator run", minimum=20)
    sweeps = [table(workdir / f"model_chain_{name}.txt", list(DC_COLUMNS), "comparator run", minimum=10)
              for name in DC_SWEEPS]
    dc = {column: np.concatenate([sweep[column] for sweep in sweeps]) for column in DC_COLUMNS}
    frequency = ac["frequency"]
    response = complex_columns(ac, AC_RATIOS)
    fits, errors = {}, {}
    for name, (zeros, poles) in ORDERS.items():
        fits[name] = rational_fit(frequency, response[name], zeros, poles, FIT_TOP, f"{name} fit",
                                  blocking=name == "kick")
        errors[name] = fit_error(fits[name], frequency, response[name], FIT_TOP)

    # the measured chain at the .noise frequencies, from the source to the master's output
    measured = 1 / (1 + SOURCE_OHMS * response["admittance"]) * (1 - response["kick"])
    for name in ("follower", "attenuator", "pair", "shifter", "stage", "latch"):
        measured = measured * response[name]
    if noise["frequency"][0] < frequency[0] * 0.99 or noise["frequency"][-1] > frequency[-1] * 1.01:
        raise ModelError("comparator run: the .noise sweep reaches beyond the .ac sweep")
    where = np.log(noise["frequency"])
    chain_response = (np.interp(where, np.log(frequency), measured.real)
                      + 1j * np.interp(where, np.log(frequency), measured.imag))

    # pin
    low = frequency <= PIN_TOP
    pin_farad = float(np.median(response["admittance"][low].imag / (2 * np.pi * frequency[low])))

    # follower
    divider_ohm = divider["sin"] / divider["divider_current"]
    vsg, current, source = follower_table(follower_data, "follower run")
    sin_levels = VREF + vsg
    slope, intercept = np.polyfit(sin_levels, source, 1)
    op_sin = chain["op_sin"]
    source_amps = slope * op_sin + intercept
    gm = float(np.interp(op_sin - VREF, vsg[1:], np.diff(current) / np.diff(vsg)))
    # sin/vin = (gm + s Cgs)/(G + s (Csin + Cgs)), with G = gm/H(0)
    fit = fits["follower"]
    conductance = gm / fit.gain
    gate_farad = fit.numerator[1] / fit.numerator[0] * FIT_UNIT * gm
    sin_farad = fit.denominator[1] * FIT_UNIT * conductance - gate_farad
    if sin_farad <= 0 or gate_farad < 0:
        raise ModelError("follower fit: the .ac response gives no positive capacitance at sin")
    follower = Follower(vsg, current, float(source_amps), float(op_sin), float(-1 / slope), float(divider_ohm),
                        float(sin_farad), float(gate_farad))

    attenuator = Attenuator(fits["attenuator"], float(divider_ohm))
    balance = chain["op_ain"] - chain["op_aref"]
    reference = float(attenuator.ratio * follower.settled(np.array([VREF]))[0] - balance)

    # preamp and latch in track
    def limited(name, x, y):
        offset, limit = limit_fit(dc[x], dc[y], fits[name].gain, f"{name} DC sweep")
        return Stage(Limiter(fits[name].gain, offset, limit), fits[name])

    pair = limited("pair", "ain_aref", "pa_pb")
    shifter_offset = zero_crossing(dc["pa_pb"], dc["sa_sb"], "shifter DC sweep")
    shifter = Stage(Limiter(fits["shifter"].gain, shifter_offset), fits["shifter"])
    stage = limited("stage", "sa_sb", "lp_ln")
    track = limited("latch", "lp_ln", "mp_mn")

    # latch aperture and regeneration
    output = dispersion.parse_output(outputs["aperture"])
    first, quantum = aperture_grid()
    stop = first + quantum * 2**LATCH_STEPS + dispersion.READ_DELAY
    tolerance = max(dispersion.END_TOLERANCE, 1e-5 * stop)
    result = dispersion.replay(output, LATCH_STEPS, "latch aperture run", tolerance=tolerance)
    if result.first != -1:
        raise ModelError("latch aperture run: the strobe before the step does not hold the old level")
    delta = first + (result.low + result.high) / 2 * quantum - LATCH_STEP_TIME
    regeneration_time, held = regeneration_figures(regeneration)
    aperture = track_zero(track, STEP) - delta
    latch = Latch(track, float(aperture), regeneration_time, held)

    mismatch = scalars(outputs["mismatch"], [f"{block}_{copy}" for block in MISMATCH_BLOCKS
                                             for copy in range(MISMATCH_COPIES)], "mismatch run")
    offsets = offset_shares(mismatch, fits["follower"].gain, attenuator.ratio, (pair, shifter, stage, track))

    kick = Kick(fits["kick"], pair.limiter.limit)
    return Parameters(pin_farad, follower, attenuator, reference, kick, pair, shifter, stage, latch,
                      noise["frequency"], noise["inoise_spectrum"], chain_response, fits["follower"], errors,
                      float(delta), offsets)


def offset_shares(values, follower_gain, ratio, stages):
    """Each block's mismatch offset at the pin, sigma over the copies of the mismatch run.

    A block's input offset is its copy's output offset taken back through its own limiter, less the offset
    that its input already carried; the gains in front of it then refer it to the pin. The latch is taken in
    track, so the cross-coupled pair's offset, which acts only at the strobe, is not in it.
    """
    pair, shifter, stage, track = stages
    shares = {block: [] for block in MISMATCH_BLOCKS}
    for copy in range(MISMATCH_COPIES):
        def value(block):
            return values[f"{block}_{copy}"]

        where = f"mismatch run, copy {copy}"
        front = follower_gain * ratio
        shares["follower"].append(value("follower") / follower_gain)
        shares["divider"].append(value("divider") / front)
        shares["pair"].append((pair.limiter.inverse(value("pair"), where) - value("divider")) / front)
        front *= pair.limiter.gain
        shares["shifter"].append((shifter.limiter.inverse(value("shifter"), where) - value("pair")) / front)
        front *= shifter.limiter.gain
        shares["stage"].append((stage.limiter.inverse(value("stage"), where) - value("shifter")) / front)
        front *= stage.limiter.gain
        shares["latch"].append(track.limiter.inverse(value("latch"), where) / front)
    return {block: float(np.std(share, ddof=1)) for block, share in shares.items()}


def regeneration_figures(values):
    """Regeneration time constant from the two crossing times of the latch output, and the held swing."""
    low, high = REGENERATION_LEVELS
    time = (values["regeneration_high"] - values["regeneration_low"]) / math.log(high / low)
    if time <= 0 or values["held"] <= high or values["regeneration_low"] <= REGENERATION_STROBE:
        raise ModelError("latch regeneration run: the latch does not regenerate a small input after the strobe")
    return float(time), float(values["held"])


def track_zero(track, step):
    """Zero crossing of the model's tracking latch after the aperture run's step, from the step's middle."""
    half = LATCH_RAMP / 2
    times = np.arange(-0.5e-9, 1e-9, step)
    inputs = np.interp(times, [-half, half], [-LATCH_STEP, LATCH_STEP])
    section = Section(normalised(track.fit), step, track.limiter(inputs[:1]))
    output = np.array([section(track.limiter(np.array([value])))[0] for value in inputs])
    index = int(np.argmax(output >= 0))
    if index == 0:
        raise ModelError("latch model: the tracking output never crosses zero after the step")
    t0, t1, v0, v1 = times[index - 1], times[index], output[index - 1], output[index]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def block_runs(setup):
    """Run the block decks, two at a time, and read the parameters from them."""
    spice.prepare(setup.workdir)
    nodes = chain_nodes(setup.extracted)
    outputs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chain = pool.submit(run_block, setup, "model_chain", chain_deck(setup, nodes), "comparator run")
        outputs["follower"] = run_block(setup, "model_follower", follower_deck(setup), "follower run")
        outputs["chain"] = chain.result()
        operating = scalars(outputs["chain"], [f"op_{name}" for name in nodes], "comparator run")
        vcm = (operating["op_lp"] + operating["op_ln"]) / 2
        outputs["divider"] = run_block(setup, "model_divider", divider_deck(setup, operating["op_sin"]),
                                       "attenuator run")
        divider = scalars(outputs["divider"], DIVIDER_VALUES, "attenuator run")
        aperture = pool.submit(run_block, setup, "model_aperture", aperture_deck(setup, vcm), "latch aperture run")
        loads = [divider["sin"] / divider[name] for name in ("divider_current", "reference_current")]
        outputs["mismatch"] = run_block(setup, "model_mismatch",
                                        mismatch_deck(setup, nodes, operating["op_sin"], vcm, *loads),
                                        "mismatch run")
        outputs["regeneration"] = run_block(setup, "model_regeneration", regeneration_deck(setup, vcm),
                                            "latch regeneration run")
        outputs["aperture"] = aperture.result()
    try:
        return parse_runs(setup.workdir, outputs)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None


# report

def fixed(value, digits):
    return dispersion.fixed(value, digits)


def parameter_lines(parameters, trip):
    follower, attenuator, latch = parameters.follower, parameters.attenuator, parameters.latch
    sin = float(follower.settled(np.array([trip]))[0])
    current, gm = follower.device(np.array([sin - trip]))
    lines = [
        ("trip_v", trip, 6),
        ("pin_c_ff", parameters.pin_farad * 1e15, 1),
        ("pin_rc_ps", SOURCE_OHMS * parameters.pin_farad * 1e12, 2),
        ("follower_vsg_v", sin - trip, 4),
        ("follower_current_ma", float(current[0]) * 1e3, 4),
        ("follower_rout_ohm", 1 / float(gm[0]), 2),
        ("follower_source_ma", follower.source(sin) * 1e3, 4),
        ("follower_source_rout_kohm", follower.source_ohm / 1e3, 2),
        ("follower_cutoff_vsg_v", float(follower.vsg[0]), 4),
        ("sin_c_ff", follower.sin_farad * 1e15, 1),
        ("follower_cgs_ff", follower.gate_farad * 1e15, 1),
        ("follower_slew_v_per_ns", follower.slew(sin) * 1e-9, 3),
        ("divider_ohm", attenuator.divider_ohm, 1),
        ("attenuator_ratio", attenuator.ratio, 5),
        ("attenuator_thevenin_ohm", attenuator.thevenin_ohm, 1),
        ("attenuator_hf_ratio", attenuator.high_ratio, 4),
        ("attenuator_doublet_ps", attenuator.doublet * 1e12, 2),
        ("aref_v", parameters.reference, 5),
        ("kick_peak", parameters.kick.peak(), 4),
        ("kick_hf", parameters.kick.fit.modes()[2], 4),
    ]
    lines += [(f"kick_pole{index}_ps", tau.real * 1e12, 2)
              for index, tau in enumerate(parameters.kick.fit.time_constants(), start=1)]
    for name, block in (("pair", parameters.pair), ("shifter", parameters.shifter), ("stage", parameters.stage),
                        ("latch_track", latch.track)):
        lines += [(f"{name}_gain", block.limiter.gain, 4), (f"{name}_dc_offset_mv", block.limiter.offset * 1e3, 3)]
        if not math.isinf(block.limiter.limit):
            lines.append((f"{name}_limit_mv", block.limiter.limit * 1e3, 2))
        poles, _, _ = block.fit.modes()
        for number_, pole in enumerate(sorted(poles, key=lambda p: (abs(p), p.imag)), start=1):
            lines.append((f"{name}_pole{number_}_ps", -1e12 / pole.real, 2))
            if pole.imag:
                lines.append((f"{name}_pole{number_}_ghz_imag", pole.imag / (2 * np.pi) * 1e-9, 3))
        zero = block.fit.numerator[1] / block.fit.numerator[0] * FIT_UNIT if len(block.fit.numerator) > 1 else 0
        lines.append((f"{name}_zero_ps", zero * 1e12, 2))
    lines += [
        ("latch_aperture_ps", latch.aperture * 1e12, 2),
        ("latch_step_flip_ps", parameters.aperture_delta * 1e12, 2),
        ("latch_regeneration_ps", latch.regeneration * 1e12, 2),
        ("latch_held_mv", latch.held * 1e3, 1),
        ("latch_resolve_1mv_ps", latch.resolve_time(1e-3) * 1e12, 1),
        ("latch_memory", math.exp(-dispersion.STROBE_PERIOD / 2 / latch_track_tau(latch)), 9),
    ]
    lines += [(f"fit_error_{name}_pct", error * 100, 2) for name, error in parameters.fit_errors.items()]
    if parameters.offsets:
        lines += [(f"offset_{block}_sigma_mv", sigma * 1e3, 3) for block, sigma in parameters.offsets.items()]
        total = math.sqrt(sum(sigma**2 for sigma in parameters.offsets.values()))
        lines += [("offset_sigma_mv", total * 1e3, 3), ("offset_systematic_mv", (trip - VREF) * 1e3, 3)]
    return [f"{name} = {fixed(value, digits)}" for name, value, digits in lines]


def latch_track_tau(latch):
    return max(abs(tau) for tau in latch.track.fit.time_constants())


def noise_lines(parameters):
    frequency, density = parameters.noise_frequency, parameters.noise_density
    band = frequency <= 2e9
    power = density[band] ** 2
    total = math.sqrt(float(np.sum(np.diff(frequency[band]) * (power[1:] + power[:-1]) / 2)))
    lines = [f"noise_to_2ghz_mv = {fixed(total * 1e3, 4)}"]
    for label, point in (("100mhz", 1e8), ("1ghz", 1e9)):
        value = float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))
        lines.append(f"noise_density_{label}_nv = {fixed(value * 1e9, 3)}")
    return lines


def swing_label(swing):
    return dispersion._number_text(swing)


def report(parameters, edges, jitter_count=JITTER_EDGES):
    trip = trip_level(parameters)
    delays = {name: value * 1e12 for name, value in edge_delays(parameters, edges, trip).items()}
    spread, fastest, slowest = dispersion.spread(delays)
    lines = parameter_lines(parameters, trip) + noise_lines(parameters)
    lines += [f"delay_{edge.name}_ps = {fixed(delays[edge.name], 2)}" for edge in sorted(edges, key=Edge.order)]
    lines += [
        f"delay_min_ps = {fixed(delays[fastest], 2)}",
        f"delay_max_ps = {fixed(delays[slowest], 2)}",
        f"dispersion_ps = {fixed(spread, 2)}",
        f"worst edges: fastest {fastest}, slowest {slowest}",
    ]
    if jitter_count:
        figures = {swing: jitter(parameters, swing, trip, jitter_count) * 1e12 for swing in dispersion.SWINGS}
        lines += [f"jitter_{swing_label(swing)}v_ps = {fixed(value, 3)}" for swing, value in figures.items()]
        lines.append(f"jitter_ps = {fixed(max(figures.values()), 3)}")
    return lines


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m strobe.model", description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--top", default="cells/strobe_comparator.spice")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vddh", default=os.environ.get("SIGNOFF_VDDH"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--edges", help="comma list such as r_0p5ns_3p0v,f_3p0ns_0p2v (default: all 18)")
    parser.add_argument("--jitter-edges", type=int, default=JITTER_EDGES)
    parser.add_argument("--ngspice", default="ngspice")
    return parser.parse_args(argv)


def setup_from(options):
    try:
        sources = (
            dispersion._file("header", options.header, "SIGNOFF_HEADER"),
            dispersion._file("netlist", options.netlist, "SIGNOFF_NETLIST"),
            dispersion._file("top", options.top, "--top"),
        )
        vdd = dispersion._volts("vdd", options.vdd, "SIGNOFF_VDD")
        vddh = dispersion._volts("vddh", options.vddh, "SIGNOFF_VDDH")
    except dispersion.DispersionError as error:
        raise ModelError(str(error)) from None
    if not options.workdir:
        raise ModelError("no work folder: give --workdir or set SIGNOFF_DIR")
    return Setup(sources, vdd, vddh, Path(options.workdir).resolve(), options.ngspice, extracted_core(sources[1]))


def main(argv=None):
    options = arguments(argv)
    try:
        setup = setup_from(options)
        names = dispersion._listed(options.edges)
        edges = [dispersion.parse_edge(name) for name in names] if names else dispersion.all_edges()
        parameters = block_runs(setup)
        lines = report(parameters, edges, options.jitter_edges)
    except (ModelError, spice.SpiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
