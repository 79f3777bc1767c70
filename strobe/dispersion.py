"""Dispersion of the strobe comparator over DUT edge rate and overdrive.

We first find the trip point at the pin by bisecting a DC input level, then bisect, edge by edge, the strobe
time at which the decision flips. The delay of an edge is that strobe time less the time at which the ideal
source waveform crosses the trip point, and the dispersion is the spread of these delays. The strobe time is
the instant at which STBP crosses STBN, and the decision is the sign of QP - QN 1 ns later.

In use the master has decided 2.5 ns earlier, so each edge deck runs STBP and STBN at 400 MHz (50 % duty)
with one strobe exactly one period before the bisected one, and this earlier strobe moves with it. The
source crosses the trip point at the same instant in every edge deck, so that the earlier strobe of the
earliest bracket point falls a short settle after time zero. The trip search strobes once after a long
track phase, at a DC level, as the offset bench does.

Each edge is searched twice. A coarse bisection checks both ends of the bracket and narrows the flip to
16 quanta. A fine bisection with the same 5 ps step limit then covers twice that width around
the coarse cell, on the same time grid, and must not end against either side of its own bracket.

An edge is named DIR_RATEns_SWINGv, for example r_0p5ns_3p0v: rising, 0.5 ns from 10 to 90 %, 3.0 V swing
centred on 1.5 V. The figures printed on stdout are these.

| Name | Unit | Value |
|---|---|---|
| vdd, vddh | V | supplies of the run |
| trip_v | V | DC input level at which the decision flips |
| delay_EDGE_ps | ps | strobe time of the flip less the source's crossing of trip_v |
| delay_min_ps, delay_max_ps | ps | smallest and largest delay |
| dispersion_ps | ps | delay_max_ps less delay_min_ps |
| rise_fall_max_ps | ps | largest rise-to-fall difference at equal rate and swing, when a pair was run |
| follower_EDGE_ma | mA | lowest sum of the follower probes over the runs of one edge |
| follower_min_ma | mA | lowest over all edges |
| NET_excursion_mv | mV | peak-to-peak of a bias line over all edge runs, with dots in NET as underscores |

A line "worst edges: fastest EDGE, slowest EDGE" comes after dispersion_ps, and dispersion_edges.csv holds
the table of edges.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from strobe import spice
from strobe.spice import deck_text
from strobe.spice import number as _spice_number
from strobe.spice import trouble as ngspice_trouble

VREF = 1.5
CENTRE = 1.5
RATES = (0.5e-9, 1e-9, 3e-9)
SWINGS = (0.2, 1.0, 3.0)
RAMP_PER_1090 = 1.25

# strobe levels, added to vdd
STROBE_HIGH = -0.38
STROBE_LOW = -0.98
STROBE_EDGE = 100e-12
STROBE_PERIOD = 2.5e-9
EARLIER_STROBES = 1
READ_DELAY = 1e-9
DECISION_MIN = 0.1

SOURCE_OHMS = 50.0
VREF_OHMS = 1e3
LOAD_FARADS = 20e-15
IBIAS_AMPS = 100e-6

TRIP_SETTLE = 2e-9
# The operating point already holds the edge's start level, so the first strobe needs no long settle.
SETTLE = 0.25e-9
TRIP_SPAN = 0.1
TRIP_RESOLUTION = 0.05e-3
TIME_RESOLUTION = 0.25e-12
# With 2**12 quanta this bracket keeps the 0.244 ps grid of the earlier -500 to 1500 ps bracket.
BRACKET = (0.0, 1000e-12)
TRAN_STEP = 1e-12
# Step limit, with Gear integration. On the drawn core at tt a 5 ps limit moved a flip by about 0.2 ps
# against the 1 ps limit used before, at a third of the CPU time. A 10 ps limit in the coarse search kept
# the drawn core within its cell but put the ideal track-and-hold of the tests' stand-in 2 ps off.
MAX_STEP = 5e-12
COARSE_STEP = MAX_STEP
COARSE_CELL = 16

# ngspice substitutes $&vector with six significant digits, so tran may stop a few fs short of the exact
# read-out time. A run may end this much early, or 10 ppm of its length if that is more.
END_TOLERANCE = 0.1e-12

# Bisection indices go through $& as well and stay exact only up to six digits.
MAX_STEPS = 16

CSV_NAME = "dispersion_edges.csv"


class DispersionError(spice.SpiceError):
    pass


# edges

def _number_text(value):
    text = f"{value:.1f}" if abs(value * 10 - round(value * 10)) < 1e-9 else f"{value:g}"
    return text.replace(".", "p")


@dataclass(frozen=True)
class Edge:
    direction: str
    rate: float
    swing: float

    @property
    def name(self):
        return f"{self.direction}_{_number_text(self.rate * 1e9)}ns_{_number_text(self.swing)}v"

    @property
    def rising(self):
        return self.direction == "r"

    @property
    def start_v(self):
        return CENTRE - self.swing / 2 if self.rising else CENTRE + self.swing / 2

    @property
    def end_v(self):
        return CENTRE + self.swing / 2 if self.rising else CENTRE - self.swing / 2

    @property
    def ramp(self):
        return RAMP_PER_1090 * self.rate

    def pwl(self, start):
        return [(0.0, self.start_v), (start, self.start_v), (start + self.ramp, self.end_v)]

    def order(self):
        return (self.rate, self.swing, 0 if self.rising else 1)


EDGE_NAME = re.compile(r"^([rf])_(\d+(?:p\d+)?)ns_(\d+(?:p\d+)?)v$")


def parse_edge(name):
    match = EDGE_NAME.match(name.strip())
    if not match:
        raise DispersionError(f"edge name '{name}' is not of the form r_0p5ns_3p0v")
    direction, rate, swing = match.groups()
    edge = Edge(direction, float(rate.replace("p", ".")) / 1e9, float(swing.replace("p", ".")))
    if edge.rate <= 0 or edge.swing <= 0:
        raise DispersionError(f"edge '{name}' has no rate or no swing")
    return edge


def all_edges():
    return [Edge(d, rate, swing) for rate in RATES for swing in SWINGS for d in ("r", "f")]


def edge_start(lead, bracket=BRACKET, earlier=EARLIER_STROBES):
    """Start of a source edge that takes lead to reach the trip point.

    The earliest strobe of the earliest bracket point falls SETTLE after time zero, unless the edge would
    then start before SETTLE.
    """
    return max(SETTLE, SETTLE + earlier * STROBE_PERIOD - bracket[0] - lead)


# arithmetic

def pwl_crossing(points, level):
    """First time at which a piecewise-linear waveform passes through level."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 == v1:
            continue
        if min(v0, v1) <= level <= max(v0, v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise DispersionError(f"the source waveform never crosses {level:.6f} V")


def steps_needed(width, resolution):
    if width <= 0 or resolution <= 0:
        raise DispersionError("a bisection needs a positive width and resolution")
    return max(0, math.ceil(math.log2(width / resolution) - 1e-9))


def bisect_step(low, high, first, middle, decided):
    """Narrow [low, high] to the half that still holds the flip, given the decision at its low end."""
    return (middle, high) if decided == first else (low, middle)


def decision(difference, where="", strict=True):
    """Sign of QP - QN, which must be at least DECISION_MIN away from zero.

    Inside a bracket (strict=False) the bisection closes in on the latch's metastable point, where a
    strobe may leave QP - QN small at the read-out; its sign still tells which side of the flip the
    strobe fell, so only a zero or a non-finite difference fails there.
    """
    if not strict and math.isfinite(difference) and difference != 0:
        return 1 if difference > 0 else -1
    if not math.isfinite(difference) or abs(difference) < DECISION_MIN:
        place = f"{where}: " if where else ""
        raise DispersionError(
            f"{place}QP - QN = {difference * 1e3:.1f} mV is under {DECISION_MIN * 1e3:.0f} mV, no decision"
        )
    return 1 if difference > 0 else -1


def spread(delays):
    """Dispersion with the fastest and slowest edge; ties go to the first name in sorted order."""
    if not delays:
        raise DispersionError("no edge delays to compare")
    names = sorted(delays)
    fastest = min(names, key=lambda name: delays[name])
    slowest = max(names, key=lambda name: delays[name])
    return delays[slowest] - delays[fastest], fastest, slowest


def rise_fall_max(delays):
    """Largest |rise - fall| over pairs of equal rate and swing, with the rising edge's name, or None."""
    by_name = {name: parse_edge(name) for name in delays}
    worst = None
    for name in sorted(delays):
        edge = by_name[name]
        if not edge.rising:
            continue
        partner = Edge("f", edge.rate, edge.swing).name
        if partner not in delays:
            continue
        difference = abs(delays[name] - delays[partner])
        if worst is None or difference > worst[0]:
            worst = (difference, name)
    return worst


# ngspice output

@dataclass
class Run:
    index: int
    k: int
    difference: float
    short: float


@dataclass
class Output:
    runs: list = field(default_factory=list)
    follower: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    done: bool = False


def _integer(text):
    value = float(text)
    if not value.is_integer():
        raise ValueError(text)
    return int(value)


def parse_output(text):
    """Collect the DISP lines that the control loop echoes; any other DISP line is an error."""
    output = Output()
    for line in text.splitlines():
        match = re.search(r"\bDISP\b(.*)$", line)
        if not match:
            continue
        fields = match.group(1).split()
        try:
            kind = fields[0] if fields else ""
            if kind == "run" and len(fields) == 5:
                output.runs.append(
                    Run(_integer(fields[1]), _integer(fields[2]), float(fields[3]), float(fields[4]) * 1e-15)
                )
            elif kind == "follower" and len(fields) == 3:
                output.follower[_integer(fields[1])] = float(fields[2])
            elif kind == "bias" and len(fields) == 5:
                output.bias[(_integer(fields[1]), _integer(fields[2]))] = (float(fields[3]), float(fields[4]))
            elif kind == "done" and len(fields) == 1:
                output.done = True
            else:
                raise ValueError(kind)
        except ValueError:
            raise DispersionError(f"unparsed ngspice output line: {line.strip()}") from None
    return output


@dataclass
class Bisection:
    low: int
    high: int
    first: int
    runs: int
    least: float
    weak: int = 0


def replay(output, steps, where, span="of the search", tolerance=END_TOLERANCE, first=None):
    """Check the runs of one control loop against the bisection it should have made.

    Given first, the decision at the low end, the loop runs no bracket ends.
    """
    low, high = 0, 2**steps
    least = math.inf
    weak = 0
    expected = list(range(-2 if first is None else 0, steps))
    for position, run in enumerate(output.runs):
        if position >= len(expected) or run.index != expected[position]:
            raise DispersionError(f"{where}: ngspice reported run {run.index} out of order")
        if run.index == -2:
            k = low
        elif run.index == -1:
            k = high
        else:
            k = (low + high) // 2
        if run.k != k:
            raise DispersionError(f"{where}: ngspice ran point {run.k} where the bisection is at {k}")
        if run.short > tolerance:
            raise DispersionError(
                f"{where}: the waveform ends {run.short * 1e12:.2f} ps before the read-out time (run {run.index})"
            )
        bracket_end = run.index < 0
        decided = decision(run.difference, f"{where}, run {run.index}", strict=bracket_end)
        if bracket_end:
            least = min(least, abs(run.difference))
        elif abs(run.difference) < DECISION_MIN:
            weak += 1
        if run.index == -2:
            first = decided
        elif run.index == -1:
            if decided == first:
                raise DispersionError(
                    f"{where}: the bracket {span} does not flip, the decision is {decided:+d} at both ends"
                )
        else:
            low, high = bisect_step(low, high, first, k, decided)
    if len(output.runs) != len(expected) or not output.done:
        raise DispersionError(
            f"{where}: ngspice output ends after {len(output.runs)} of {len(expected)} runs"
        )
    return Bisection(low, high, first, len(output.runs), least, weak)


# decks

def _shifted(strobe, offset):
    sign = "-" if offset < 0 else "+"
    return f"{{{strobe} {sign} {_spice_number(abs(offset))}}}"


def strobe_times(earlier):
    """Corners of the STBP waveform, relative to the bisected strobe, with True where STBP is high after them.

    Each earlier strobe rises n periods before the bisected one and falls half a period after its rise.
    """
    half = STROBE_EDGE / 2
    corners = []
    for number in range(earlier, 0, -1):
        rise = -number * STROBE_PERIOD
        fall = rise + STROBE_PERIOD / 2
        corners += [(rise - half, False), (rise + half, True), (fall - half, True), (fall + half, False)]
    corners += [(-half, False), (half, True)]
    return corners


def strobe_pwl(strobe, earlier, first, second):
    """pwl() text that starts at first, takes second while STBP is high, and ends after the bisected strobe."""
    points = [f"0 {first}"]
    points += [f"{_shifted(strobe, offset)} {second if high else first}" for offset, high in strobe_times(earlier)]
    return "pwl(" + " ".join(points) + ")"


def bench_lines(vdd, vddh, vin_source, strobe, earlier=0):
    high = _spice_number(vdd + STROBE_HIGH)
    low = _spice_number(vdd + STROBE_LOW)
    source_ohms = _spice_number(SOURCE_OHMS)
    load = _spice_number(LOAD_FARADS)
    return [
        "xdut vin vref stbp stbn qp qn pd ibias vddh vdd vss strobe_comparator",
        "",
        "Vvss vss 0 0",
        f"Vvdd vdd 0 {_spice_number(vdd)}",
        f"Vvddh vddh 0 {_spice_number(vddh)}",
        f"Vin vin_source 0 {vin_source}",
        f"Rin vin_source vin {source_ohms}",
        f"Vref vref_source 0 {_spice_number(VREF)}",
        f"Rref vref_source vref {_spice_number(VREF_OHMS)}",
        f"Vstbp stbp_source 0 {strobe_pwl(strobe, earlier, low, high)}",
        f"Rstbp stbp_source stbp {source_ohms}",
        f"Vstbn stbn_source 0 {strobe_pwl(strobe, earlier, high, low)}",
        f"Rstbn stbn_source stbn {source_ohms}",
        f"Cqp qp 0 {load}",
        f"Cqn qn 0 {load}",
        f"Ibias vddh ibias {_spice_number(IBIAS_AMPS)}",
        "Vpd pd 0 0",
    ]


def control_lines(steps, stop, stop_step, probes=(), bias_lines=(), max_step=MAX_STEP, first=None):
    """A .control loop that runs both ends of the bracket, then bisects on the integer dispersion_k.

    Given first, the decision at the low end, it skips the bracket ends.
    """
    saves = ["v(qp)", "v(qn)", *probes, *(f"v({net})" for net in bias_lines)]
    scalars = ["low", "high", "k", "first", "up", "index", "last", "difference", "short", "stop", "follower",
               "bias_low", "bias_high"]
    lines = [".control", "set num_threads=1"]
    lines += [f"let disp_{name} = 0" for name in scalars]
    if first is not None:
        lines.append(f"let disp_first = {1 if first > 0 else 0}")
    lines += [
        f"let disp_high = {2**steps}",
        f"let disp_index = {-2 if first is None else 0}",
        f"while disp_index lt {steps}",
        "  if disp_index eq -2",
        "    let disp_k = disp_low",
        "  else",
        "    if disp_index eq -1",
        "      let disp_k = disp_high",
        "    else",
        "      let disp_k = (disp_low + disp_high)/2",
        "    end",
        "  end",
        "  alterparam dispersion_k = $&disp_k",
        "  reset",
        "  delete all",
        "  save " + " ".join(saves),
        f"  let disp_stop = {_spice_number(stop)} + disp_k*{_spice_number(stop_step)}",
        f"  tran {_spice_number(TRAN_STEP)} $&disp_stop 0 {_spice_number(max_step)}",
        "  let disp_last = length(time) - 1",
        "  let disp_difference = v(qp)[disp_last] - v(qn)[disp_last]",
        "  let disp_short = (disp_stop - time[disp_last])*1e15",
        "  echo DISP run $&disp_index $&disp_k $&disp_difference $&disp_short",
    ]
    if probes:
        lines += [
            f"  let disp_follower = vecmin({' + '.join(probes)})*1e3",
            "  echo DISP follower $&disp_index $&disp_follower",
        ]
    for number, net in enumerate(bias_lines):
        lines += [
            f"  let disp_bias_low = vecmin(v({net}))",
            f"  let disp_bias_high = vecmax(v({net}))",
            f"  echo DISP bias $&disp_index {number} $&disp_bias_low $&disp_bias_high",
        ]
    lines += [
        "  let disp_up = disp_difference gt 0",
        f"  if abs(disp_difference) lt {_spice_number(DECISION_MIN)}",
        "    if disp_index lt 0",
        "      break",
        "    end",
        "  end",
        "  if disp_index eq -2",
        "    let disp_first = disp_up",
        "  else",
        "    if disp_index eq -1",
        "      if disp_up eq disp_first",
        "        break",
        "      end",
        "    else",
        "      if disp_up eq disp_first",
        "        let disp_low = disp_k",
        "      else",
        "        let disp_high = disp_k",
        "      end",
        "    end",
        "  end",
        "  destroy all",
        "  let disp_index = disp_index + 1",
        "end",
        "echo DISP done",
        ".endc",
    ]
    return lines


# runs

@dataclass
class Setup:
    sources: tuple
    vdd: float
    vddh: float
    workdir: Path
    ngspice: str = "ngspice"
    bracket: tuple = BRACKET
    trip_span: float = TRIP_SPAN
    probes: tuple = ()
    bias_lines: tuple = ()
    earlier: int = EARLIER_STROBES
    coarse_cell: int = COARSE_CELL


@dataclass
class Trip:
    level: float
    low_decision: int
    runs: int


@dataclass
class EdgeResult:
    edge: Edge
    cross: float
    flip: float
    runs: int
    least: float
    weak: int = 0
    follower: float = None
    bias: dict = field(default_factory=dict)

    @property
    def delay(self):
        return self.flip - self.cross


def run_ngspice(setup, stem, text, where):
    try:
        stdout = spice.run(setup.workdir, stem, text, where, setup.ngspice)
    except spice.SpiceError as error:
        raise DispersionError(str(error)) from None
    try:
        return parse_output(stdout)
    except DispersionError as error:
        raise DispersionError(f"{where}: {error}, see {setup.workdir / (stem + '.log')}") from None


def find_trip(setup):
    low = VREF - setup.trip_span
    width = 2 * setup.trip_span
    steps = steps_needed(width, TRIP_RESOLUTION)
    if steps > MAX_STEPS:
        raise DispersionError("the trip search span is too wide for its resolution")
    quantum = width / 2**steps
    level = f"{{{_spice_number(low)} + dispersion_k*{_spice_number(quantum)}}}"
    bench = bench_lines(setup.vdd, setup.vddh, f"dc {level}", _spice_number(TRIP_SETTLE))
    control = control_lines(steps, TRIP_SETTLE + READ_DELAY, 0.0)
    text = deck_text("nelda-strobe dispersion, trip point", setup.sources, [("dispersion_k", "0")], bench, control)
    output = run_ngspice(setup, "dispersion_trip", text, "trip search")
    span = f"{low:g} V to {low + width:g} V"
    result = replay(output, steps, "trip search", span)
    return Trip(low + (result.low + result.high) / 2 * quantum, result.first, result.runs)


def fine_window(low, cell):
    """Fine bracket in quanta of the full grid, twice the coarse cell that starts at quantum low."""
    return low - cell // 2, low + cell + cell // 2


def search(setup, edge, stem, source, first, quantum, steps, max_step, span, decided=None):
    """One bisection of the strobe time in its own ngspice process, from first in steps of quantum."""
    strobe = f"({_spice_number(first)} + dispersion_k*{_spice_number(quantum)})"
    bench = bench_lines(setup.vdd, setup.vddh, source, strobe, setup.earlier)
    control = control_lines(steps, first + READ_DELAY, quantum, setup.probes, setup.bias_lines, max_step, decided)
    title = f"nelda-strobe dispersion, edge {edge.name}"
    text = deck_text(title, setup.sources, [("dispersion_k", "0")], bench, control)
    output = run_ngspice(setup, stem, text, f"edge {edge.name}")
    width = quantum * 2**steps
    tolerance = max(END_TOLERANCE, 1e-5 * (first + width + READ_DELAY))
    result = replay(output, steps, f"edge {edge.name}", span, tolerance, decided)
    if setup.probes and len(output.follower) != result.runs:
        raise DispersionError(f"edge {edge.name}: follower probes missing from some runs")
    for number, net in enumerate(setup.bias_lines):
        if sum(key[1] == number for key in output.bias) != result.runs:
            raise DispersionError(f"edge {edge.name}: bias line {net} missing from some runs")
    return output, result


def measure_edge(setup, edge, trip):
    try:
        lead = pwl_crossing(edge.pwl(0.0), trip.level)
        points = edge.pwl(edge_start(lead, setup.bracket, setup.earlier))
        cross = pwl_crossing(points, trip.level)
    except DispersionError as error:
        raise DispersionError(f"edge {edge.name}: {error}") from None
    width = setup.bracket[1] - setup.bracket[0]
    steps = steps_needed(width, TIME_RESOLUTION)
    if steps > MAX_STEPS:
        raise DispersionError("the strobe bracket is too wide for its resolution")
    quantum = width / 2**steps
    first = cross + setup.bracket[0]
    source = "pwl(" + " ".join(f"{_spice_number(t)} {_spice_number(v)}" for t, v in points) + ")"
    span = f"{setup.bracket[0] * 1e12:g} ps to {setup.bracket[1] * 1e12:g} ps from the source crossing"
    stem = f"dispersion_{edge.name}"

    cell = setup.coarse_cell
    coarse_steps = steps - int(math.log2(cell)) if cell > 1 else 0
    if coarse_steps > 0:
        output, result = search(setup, edge, stem, source, first, quantum * cell, coarse_steps, COARSE_STEP, span)
    else:
        output, result = search(setup, edge, stem, source, first, quantum, steps, MAX_STEP, span)

    # The early end sees the settled start level, so it must decide as the trip search did there.
    expected = trip.low_decision if edge.rising else -trip.low_decision
    if result.first != expected:
        raise DispersionError(
            f"edge {edge.name}: the early end of the bracket decides {result.first:+d}, "
            f"but a DC level of {edge.start_v:g} V decides {expected:+d}"
        )

    outputs = [output]
    runs, weak = result.runs, result.weak
    if coarse_steps > 0:
        low, high = fine_window(result.low * cell, cell)
        fine_steps = int(math.log2(high - low))
        fine_first = first + low * quantum
        fine_span = f"{(fine_first - cross) * 1e12:.3f} ps to {(first + high * quantum - cross) * 1e12:.3f} ps"
        output, result = search(setup, edge, f"{stem}_fine", source, fine_first, quantum, fine_steps, MAX_STEP,
                                fine_span, decided=result.first)
        if result.low == 0 or result.high == 2**fine_steps:
            raise DispersionError(
                f"edge {edge.name}: the fine search ends at the side of its bracket ({fine_span} from the source "
                f"crossing), so the coarse search with {COARSE_STEP * 1e12:g} ps steps was off by more than "
                f"{cell // 2 * quantum * 1e12:.2f} ps"
            )
        outputs.append(output)
        runs += result.runs
        weak += result.weak
        flip = fine_first + (result.low + result.high) / 2 * quantum
    else:
        flip = first + (result.low + result.high) / 2 * quantum

    least = min(abs(run.difference) for run in outputs[0].runs if run.index < 0)
    measured = EdgeResult(edge, cross, flip, runs, least, weak)
    if setup.probes:
        measured.follower = min(value for output in outputs for value in output.follower.values())
    for number, net in enumerate(setup.bias_lines):
        levels = [output.bias[key] for output in outputs for key in output.bias if key[1] == number]
        measured.bias[net] = (min(low for low, _ in levels), max(high for _, high in levels))
    return measured


def measure(setup, edges, jobs):
    spice.prepare(setup.workdir)

    trip = find_trip(setup)
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(measure_edge, setup, edge, trip): edge for edge in edges}
        for future in concurrent.futures.as_completed(futures):
            edge = futures[future]
            try:
                results[edge.name] = future.result()
            except DispersionError as error:
                errors.append((edge.order(), str(error)))
    if errors:
        raise DispersionError("; ".join(message for _, message in sorted(errors)))
    return trip, [results[edge.name] for edge in sorted(edges, key=Edge.order)]


# report

def fixed(value, digits):
    text = f"{value:.{digits}f}"
    return f"{0.0:.{digits}f}" if float(text) == 0 else text


def net_label(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def report_lines(setup, trip, results):
    delays = {result.edge.name: result.delay * 1e12 for result in results}
    dispersion, fastest, slowest = spread(delays)
    lines = [f"vdd = {setup.vdd:g}", f"vddh = {setup.vddh:g}", f"trip_v = {fixed(trip.level, 6)}"]
    lines += [f"delay_{name}_ps = {fixed(delays[name], 2)}" for name in delays]
    lines += [
        f"delay_min_ps = {fixed(delays[fastest], 2)}",
        f"delay_max_ps = {fixed(delays[slowest], 2)}",
        f"dispersion_ps = {fixed(dispersion, 2)}",
        f"worst edges: fastest {fastest}, slowest {slowest}",
    ]
    pair = rise_fall_max(delays)
    if pair:
        lines.append(f"rise_fall_max_ps = {fixed(pair[0], 2)}")
    lines.append(f"metastable_steps = {sum(result.weak for result in results)}")
    if setup.probes:
        lines += [f"follower_{result.edge.name}_ma = {fixed(result.follower, 4)}" for result in results]
        lines.append(f"follower_min_ma = {fixed(min(result.follower for result in results), 4)}")
    for net in setup.bias_lines:
        low = min(result.bias[net][0] for result in results)
        high = max(result.bias[net][1] for result in results)
        lines.append(f"{net_label(net)}_excursion_mv = {fixed((high - low) * 1e3, 3)}")
    return lines


def write_table(path, setup, results):
    header = ["edge", "direction", "rate_ns", "swing_v", "start_v", "end_v", "cross_ns", "flip_ns",
              "delay_ps", "runs", "least_decision_mv", "metastable_steps"]
    if setup.probes:
        header.append("follower_ma")
    header += [f"{net_label(net)}_excursion_mv" for net in setup.bias_lines]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for result in results:
            edge = result.edge
            row = [edge.name, "rise" if edge.rising else "fall", f"{edge.rate * 1e9:g}", f"{edge.swing:g}",
                   f"{edge.start_v:g}", f"{edge.end_v:g}", fixed(result.cross * 1e9, 6),
                   fixed(result.flip * 1e9, 6), fixed(result.delay * 1e12, 3), result.runs,
                   fixed(result.least * 1e3, 1), result.weak]
            if setup.probes:
                row.append(fixed(result.follower, 4))
            row += [fixed((result.bias[net][1] - result.bias[net][0]) * 1e3, 3) for net in setup.bias_lines]
            writer.writerow(row)


# command line

def _listed(text):
    return tuple(item.strip() for item in (text or "").split(",") if item.strip())


def _file(option, value, variable):
    if not value:
        raise DispersionError(f"no {option}: give --{option} or set {variable}")
    path = Path(value).resolve()
    if not path.is_file():
        raise DispersionError(f"{option} file {value} does not exist")
    return path


def _volts(option, value, variable):
    if value is None or value == "":
        raise DispersionError(f"no {option}: give --{option} or set {variable}")
    try:
        return float(value)
    except ValueError:
        raise DispersionError(f"{option} '{value}' is not a number") from None


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m strobe.dispersion", description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--top", default="cells/strobe_comparator.spice")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vddh", default=os.environ.get("SIGNOFF_VDDH"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--out", help="folder of the edge table (default: the work folder)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("DISPERSION_JOBS", "2")),
                        help="ngspice runs at a time (default: DISPERSION_JOBS, else 2)")
    parser.add_argument("--edges", help="comma list such as r_0p5ns_3p0v,f_3p0ns_0p2v (default: all 18)")
    parser.add_argument("--follower-probes", default="", help="comma list of device current vectors, summed")
    parser.add_argument("--bias-lines", default="", help="comma list of nets such as xdut.vbpi")
    parser.add_argument("--bracket-ps", default=f"{BRACKET[0] * 1e12:g},{BRACKET[1] * 1e12:g}",
                        help="strobe bracket about the source crossing")
    parser.add_argument("--trip-span-mv", type=float, default=TRIP_SPAN * 1e3)
    parser.add_argument("--earlier-strobes", default=str(EARLIER_STROBES),
                        help="400 MHz strobes ahead of the bisected one (0 for a lone strobe)")
    parser.add_argument("--coarse-cell", default=str(COARSE_CELL),
                        help="quanta left by the coarse search, a power of two (0 for one search at the fine step)")
    parser.add_argument("--ngspice", default="ngspice")
    return parser.parse_args(argv)


def setup_from(options):
    sources = (
        _file("header", options.header, "SIGNOFF_HEADER"),
        _file("netlist", options.netlist, "SIGNOFF_NETLIST"),
        _file("top", options.top, "--top"),
    )
    if not options.workdir:
        raise DispersionError("no work folder: give --workdir or set SIGNOFF_DIR")
    if options.jobs < 1:
        raise DispersionError("--jobs must be at least 1")
    try:
        bracket = tuple(float(item) * 1e-12 for item in options.bracket_ps.split(","))
    except ValueError:
        bracket = ()
    if len(bracket) != 2 or bracket[0] >= bracket[1]:
        raise DispersionError(f"--bracket-ps '{options.bracket_ps}' is not two rising times in ps")
    if options.trip_span_mv <= 0:
        raise DispersionError("--trip-span-mv must be positive")
    if not re.fullmatch(r"\d+", options.earlier_strobes.strip()):
        raise DispersionError(f"--earlier-strobes '{options.earlier_strobes}' is not a whole number")
    cell = options.coarse_cell.strip()
    if not re.fullmatch(r"\d+", cell) or int(cell) & (int(cell) - 1):
        raise DispersionError(f"--coarse-cell '{options.coarse_cell}' is not 0 or a power of two")
    return Setup(
        sources=sources,
        vdd=_volts("vdd", options.vdd, "SIGNOFF_VDD"),
        vddh=_volts("vddh", options.vddh, "SIGNOFF_VDDH"),
        workdir=Path(options.workdir).resolve(),
        ngspice=options.ngspice,
        bracket=bracket,
        trip_span=options.trip_span_mv * 1e-3,
        probes=_listed(options.follower_probes),
        bias_lines=_listed(options.bias_lines),
        earlier=int(options.earlier_strobes),
        coarse_cell=int(cell),
    )


def main(argv=None):
    options = arguments(argv)
    try:
        setup = setup_from(options)
        edges = [parse_edge(name) for name in _listed(options.edges)] if options.edges else all_edges()
        if not edges:
            raise DispersionError("no edges to run")
        if len({edge.name for edge in edges}) != len(edges):
            raise DispersionError("an edge is listed twice")
        trip, results = measure(setup, edges, options.jobs)
        lines = report_lines(setup, trip, results)
        out = Path(options.out).resolve() if options.out else setup.workdir
        out.mkdir(parents=True, exist_ok=True)
        write_table(out / CSV_NAME, setup, results)
    except DispersionError as error:
        print(f"dispersion: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
