import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from strobe import dispersion

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "dispersion_header.spice"
NETLIST = CASES / "rc_netlist.spice"
STAND_IN = CASES / "rc_latch.spice"

# stand-in values, as written in rc_latch.spice
TAU = 200e-12
OFFSET = 20e-3
FILTER_OHMS = 200.0

# The S&H lag and the 0.25 ps bisection together stay under 0.25 ps against the RC response.
DELAY_TOLERANCE = 0.5e-12
TRIP_TOLERANCE = 0.05e-3

SUBSET = ["r_0p5ns_0p2v", "f_0p5ns_0p2v", "r_1p0ns_1p0v", "f_3p0ns_3p0v"]


# helpers

def rc_delay(edge, trip, tau=TAU):
    """Delay of an ideal sampler behind an RC, for a settled linear ramp, by bisection on the response."""
    low_v, high_v, ramp = edge.start_v, edge.end_v, edge.ramp
    slope = (high_v - low_v) / ramp

    def ramp_response(u):
        return u - tau * (1 - math.exp(-u / tau)) if u > 0 else 0.0

    def filtered(t):
        return low_v + slope * (ramp_response(t) - ramp_response(t - ramp))

    sign = 1 if slope > 0 else -1
    early, late = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (early + late) / 2
        if (filtered(middle) - trip) * sign > 0:
            late = middle
        else:
            early = middle
    return (early + late) / 2 - (trip - low_v) / slope


def train_delay(edge, trip, track_tau, period=2.5e-9, earlier=1, start=None, tau=TAU, step=1e-12):
    """Delay of a sampler behind an RC whose hold node follows the input with track_tau only while STBP is
    low, under a strobe train of the given period, by bisection on the held value."""
    slope = (edge.end_v - edge.start_v) / edge.ramp
    if start is None:
        start = dispersion.edge_start(dispersion.pwl_crossing(edge.pwl(0.0), trip), earlier=earlier)

    def ramp_response(u):
        return u - tau * (1 - math.exp(-u / tau)) if u > 0 else 0.0

    def error(t):
        return edge.start_v + slope * (ramp_response(t - start) - ramp_response(t - start - edge.ramp)) - trip

    def held(strobe):
        windows = [(0.0, strobe - earlier * period)]
        windows += [(strobe - n * period + period / 2, strobe - (n - 1) * period) for n in range(earlier, 0, -1)]
        value = error(0.0)
        for begin, end in windows:
            # exact for an input that is linear over each step
            t = max(begin, start - step)
            while t < end:
                dt = min(step, end - t)
                x0, x1 = error(t), error(t + dt)
                lag = (x1 - x0) / dt * track_tau
                value = x1 - lag + (value - x0 + lag) * math.exp(-dt / track_tau)
                t += dt
        return value

    cross = dispersion.pwl_crossing(edge.pwl(start), trip)
    early, late = cross - 0.5e-9, cross + 1.5e-9
    first = held(early) > 0
    assert (held(late) > 0) != first
    for _ in range(26):
        middle = (early + late) / 2
        if (held(middle) > 0) == first:
            early = middle
        else:
            late = middle
    return (early + late) / 2 - cross


def stand_in_variant(tmp_path, old, new):
    text = STAND_IN.read_text()
    assert old in text
    path = tmp_path / "rc_variant.spice"
    path.write_text(text.replace(old, new))
    return path


def run_tool(*arguments, environment=None):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run(
        [sys.executable, "-m", "strobe.dispersion", *arguments],
        cwd=ROOT, env={**clean, **(environment or {})}, capture_output=True, text=True, timeout=600,
    )


def plain_args(*extra, workdir, top=STAND_IN):
    return ["--header", str(HEADER), "--netlist", str(NETLIST), "--top", str(top), "--vdd", "1.8", "--vddh", "5.0",
            "--workdir", str(workdir), *extra]


def figures(stdout):
    values, worst = {}, []
    for line in stdout.splitlines():
        if line.startswith("worst edges: "):
            worst.append(line)
            continue
        match = re.fullmatch(r"([a-z0-9_]+) = (-?\d+(?:\.\d+)?)", line)
        assert match, f"stray output line: {line}"
        values[match.group(1)] = float(match.group(2))
    assert len(worst) == 1
    return values, worst[0]


def delays_of(values):
    return {name[len("delay_"):-len("_ps")]: value for name, value in values.items()
            if name.startswith("delay_") and name not in ("delay_min_ps", "delay_max_ps")}


def pwl_corners(line, k=0):
    """Times and levels of a deck's pwl() source line, with its braces evaluated at dispersion_k = k."""
    body = re.search(r"pwl\((.*)\)$", line).group(1)
    tokens = re.findall(r"\{[^}]*\}|\S+", body)
    assert len(tokens) % 2 == 0, line
    values = []
    for token in tokens:
        expression = token.strip("{}")
        assert re.fullmatch(r"[0-9eE.+\-*/() ]*(dispersion_k[0-9eE.+\-*/() ]*)?", expression), token
        values.append(float(eval(expression, {"__builtins__": {}}, {"dispersion_k": k})))
    return list(zip(values[0::2], values[1::2]))


def strobe_crossings(lines, k=0):
    """Instants at which STBP crosses STBN, each with True for a rise of STBP, from a deck's source lines."""
    stbp = pwl_corners(next(line for line in lines if line.startswith("Vstbp ")), k)
    stbn = pwl_corners(next(line for line in lines if line.startswith("Vstbn ")), k)
    assert [time for time, _ in stbp] == [time for time, _ in stbn]
    crossings = []
    for (t0, p0), (t1, p1), (_, n0), (_, n1) in zip(stbp, stbp[1:], stbn, stbn[1:]):
        before, after = p0 - n0, p1 - n1
        if before * after < 0:
            crossings.append((t0 + (t1 - t0) * before / (before - after), after > 0))
    return stbp, stbn, crossings


def fake_ngspice(tmp_path, body):
    path = tmp_path / "fake_ngspice"
    path.write_text(f"#!{sys.executable}\n" + body)
    path.chmod(0o755)
    return path


# edges

def test_edge_names_round_trip():
    edges = dispersion.all_edges()
    names = [edge.name for edge in edges]
    assert len(edges) == 18 and len(set(names)) == 18
    assert all(dispersion.parse_edge(name) == edge for name, edge in zip(names, edges))

    edge = dispersion.parse_edge("r_0p5ns_3p0v")
    assert edge.rate == pytest.approx(0.5e-9)
    assert edge.ramp == pytest.approx(0.625e-9)
    assert (edge.start_v, edge.end_v) == pytest.approx((0.0, 3.0))
    falling = dispersion.parse_edge("f_1p0ns_0p2v")
    assert (falling.start_v, falling.end_v) == pytest.approx((1.6, 1.4))


@pytest.mark.parametrize("name", ["x_0p5ns_3p0v", "r_0p5_3p0v", "r_0p5ns_3p0", "r_0p0ns_1p0v", ""])
def test_bad_edge_names_fail(name):
    with pytest.raises(dispersion.DispersionError):
        dispersion.parse_edge(name)


# arithmetic

def test_pwl_crossing_both_directions():
    rising = [(0.0, 1.4), (2e-9, 1.4), (2.625e-9, 1.6)]
    assert dispersion.pwl_crossing(rising, 1.52) == pytest.approx(2e-9 + 0.6 * 0.625e-9)
    falling = [(0.0, 1.6), (2e-9, 1.6), (2.625e-9, 1.4)]
    assert dispersion.pwl_crossing(falling, 1.52) == pytest.approx(2e-9 + 0.4 * 0.625e-9)
    with pytest.raises(dispersion.DispersionError, match="never crosses"):
        dispersion.pwl_crossing(rising, 1.7)


def test_steps_needed():
    assert dispersion.steps_needed(2000e-12, 0.25e-12) == 13
    assert dispersion.steps_needed(1000e-12, 0.25e-12) == 12
    assert dispersion.steps_needed(0.2, 0.05e-3) == 12
    assert dispersion.steps_needed(1.0, 0.25) == 2
    assert dispersion.steps_needed(0.1, 0.25) == 0


def test_bisect_step_keeps_the_flip():
    assert dispersion.bisect_step(0, 8, -1, 4, -1) == (4, 8)
    assert dispersion.bisect_step(0, 8, -1, 4, +1) == (0, 4)
    assert dispersion.bisect_step(0, 8, +1, 4, +1) == (4, 8)
    assert dispersion.bisect_step(0, 8, +1, 4, -1) == (0, 4)

    flip = 2457.6
    low, high = 0, 4096
    for _ in range(12):
        middle = (low + high) // 2
        low, high = dispersion.bisect_step(low, high, -1, middle, 1 if middle > flip else -1)
    assert (low, high) == (2457, 2458)


def test_decision_needs_100_mv():
    assert dispersion.decision(0.8) == 1
    assert dispersion.decision(-0.8) == -1
    assert dispersion.decision(0.1) == 1
    for difference in (0.099, -0.05, 0.0, float("nan")):
        with pytest.raises(dispersion.DispersionError, match="under 100 mV"):
            dispersion.decision(difference, "edge r_0p5ns_0p2v")


def test_spread_in_both_orders():
    delays = {"r_0p5ns_0p2v": 188.0, "f_0p5ns_0p2v": 176.0, "r_3p0ns_3p0v": 200.0, "f_1p0ns_1p0v": 196.0}
    forward = dispersion.spread(delays)
    backward = dispersion.spread(dict(reversed(list(delays.items()))))
    assert forward == backward
    assert forward[0] == pytest.approx(24.0)
    assert forward[1:] == ("f_0p5ns_0p2v", "r_3p0ns_3p0v")

    # the slowest first, the fastest last
    shuffled = {"r_3p0ns_3p0v": 200.0, "r_0p5ns_0p2v": 188.0, "f_0p5ns_0p2v": 176.0}
    assert dispersion.spread(shuffled)[1:] == ("f_0p5ns_0p2v", "r_3p0ns_3p0v")

    tied = {"r_1p0ns_1p0v": 5.0, "f_1p0ns_1p0v": 5.0}
    assert dispersion.spread(tied) == dispersion.spread(dict(reversed(list(tied.items())))) == (0.0, "f_1p0ns_1p0v",
                                                                                "f_1p0ns_1p0v")


def test_rise_fall_max_in_both_orders():
    rise_slower = {"r_0p5ns_0p2v": 188.0, "f_0p5ns_0p2v": 176.0, "r_1p0ns_0p2v": 198.0, "f_1p0ns_0p2v": 194.0}
    fall_slower = {"r_0p5ns_0p2v": 176.0, "f_0p5ns_0p2v": 188.0, "r_1p0ns_0p2v": 194.0, "f_1p0ns_0p2v": 198.0}
    for delays in (rise_slower, fall_slower):
        for ordered in (delays, dict(reversed(list(delays.items())))):
            difference, name = dispersion.rise_fall_max(ordered)
            assert difference == pytest.approx(12.0)
            assert name == "r_0p5ns_0p2v"

    other = {"r_0p5ns_0p2v": 180.0, "f_0p5ns_0p2v": 181.0, "r_3p0ns_3p0v": 190.0, "f_3p0ns_3p0v": 199.0}
    for ordered in (other, dict(reversed(list(other.items())))):
        assert dispersion.rise_fall_max(ordered) == (pytest.approx(9.0), "r_3p0ns_3p0v")

    assert dispersion.rise_fall_max({"r_0p5ns_0p2v": 1.0, "f_1p0ns_0p2v": 2.0}) is None


# decks

def test_bench_lines():
    lines = dispersion.bench_lines(1.8, 5.0, "dc 1.5", "3e-09")
    assert lines[0] == "xdut vin vref stbp stbn qp qn pd ibias vddh vdd vss strobe_comparator"
    assert "Vvdd vdd 0 1.8" in lines and "Vvddh vddh 0 5" in lines and "Vvss vss 0 0" in lines
    assert "Vin vin_source 0 dc 1.5" in lines and "Rin vin_source vin 50" in lines
    assert "Vref vref_source 0 1.5" in lines and "Rref vref_source vref 1000" in lines
    assert "Vstbp stbp_source 0 pwl(0 0.82 {3e-09 - 5e-11} 0.82 {3e-09 + 5e-11} 1.42)" in lines
    assert "Vstbn stbn_source 0 pwl(0 1.42 {3e-09 - 5e-11} 1.42 {3e-09 + 5e-11} 0.82)" in lines
    assert "Rstbp stbp_source stbp 50" in lines and "Rstbn stbn_source stbn 50" in lines
    assert "Cqp qp 0 2e-14" in lines and "Cqn qn 0 2e-14" in lines
    assert "Ibias vddh ibias 0.0001" in lines and "Vpd pd 0 0" in lines


def test_strobe_train():
    strobe = 10e-9
    lines = dispersion.bench_lines(1.8, 5.0, "dc 1.5", "10e-09", earlier=2)
    stbp, stbn, crossings = strobe_crossings(lines)

    # STBP rises at -5, -2.5 and 0 ns from the bisected strobe and falls half a period after each earlier rise
    rises = [time - strobe for time, rising in crossings if rising]
    falls = [time - strobe for time, rising in crossings if not rising]
    assert rises == pytest.approx([-5e-9, -2.5e-9, 0.0], abs=1e-15)
    assert falls == pytest.approx([-3.75e-9, -1.25e-9], abs=1e-15)
    assert [rising for _, rising in crossings] == [True, False, True, False, True]

    # CML levels, complementary at every corner, 100 ps edges, low before the train and high at the end
    assert {level for _, level in stbp} == {0.82, 1.42}
    assert all(p + n == pytest.approx(2.24) for (_, p), (_, n) in zip(stbp, stbn))
    assert stbp[0] == (0.0, 0.82) and stbp[-1][1] == 1.42
    edges = [t1 - t0 for (t0, v0), (t1, v1) in zip(stbp, stbp[1:]) if v0 != v1]
    assert edges == pytest.approx([100e-12] * 5, abs=1e-15)


def test_one_earlier_strobe_by_default():
    strobe = 3e-9
    lines = dispersion.bench_lines(1.8, 5.0, "dc 1.5", "3e-09", earlier=dispersion.EARLIER_STROBES)
    _, _, crossings = strobe_crossings(lines)
    assert [(time - strobe, rising) for time, rising in crossings] == [
        (pytest.approx(-2.5e-9, abs=1e-15), True), (pytest.approx(-1.25e-9, abs=1e-15), False),
        (pytest.approx(0.0, abs=1e-15), True)]


def test_trip_search_strobes_once():
    lines = dispersion.bench_lines(1.8, 5.0, "dc 1.5", "2e-09")
    _, _, crossings = strobe_crossings(lines)
    assert crossings == [(pytest.approx(2e-9, abs=1e-15), True)]


def test_train_moves_with_the_bisected_strobe():
    lines = dispersion.bench_lines(1.8, 5.0, "dc 1.5", "(7.5e-09 + dispersion_k*2.5e-13)", earlier=2)
    for k in (0, 4096, 8192):
        _, _, crossings = strobe_crossings(lines, k)
        strobe = 7.5e-9 + k * 2.5e-13
        assert [time - strobe for time, _ in crossings] == pytest.approx(
            [-5e-9, -3.75e-9, -2.5e-9, -1.25e-9, 0.0], abs=1e-15)


def test_edge_start_puts_the_earliest_strobe_at_the_settle():
    settle = dispersion.SETTLE
    assert settle == pytest.approx(0.25e-9)
    trip = 1.52
    crossings = set()
    for edge in dispersion.all_edges():
        lead = dispersion.pwl_crossing(edge.pwl(0.0), trip)
        start = dispersion.edge_start(lead)
        cross = dispersion.pwl_crossing(edge.pwl(start), trip)
        crossings.add(round(cross * 1e15))

        # the earlier strobe of the earliest bracket point, one period before it
        assert cross + dispersion.BRACKET[0] - 2.5e-9 == pytest.approx(settle, abs=1e-15), edge.name
        assert start >= settle
    assert crossings == {round((settle + 2.5e-9) * 1e15)}

    # a bracket that starts before the crossing, two earlier strobes, and a lone strobe that would start early
    assert dispersion.edge_start(0.3e-9, (-500e-12, 1500e-12), earlier=2) == pytest.approx(settle + 5.2e-9)
    assert dispersion.edge_start(0.3e-9, (300e-12, 400e-12)) == pytest.approx(settle + 1.9e-9)
    assert dispersion.edge_start(1.875e-9, (0.0, 1e-9), earlier=0) == pytest.approx(settle)


def test_fine_window_keeps_the_grid():
    assert dispersion.fine_window(2048, 16) == (2040, 2072)
    assert dispersion.fine_window(0, 16) == (-8, 24)
    assert dispersion.fine_window(96, 4) == (94, 102)

    # the fine grid is the full grid, so its bisection lands on the cell a single search finds
    flip = 2457.6
    low, high = dispersion.fine_window(2448, 16)
    fine_low, fine_high = 0, high - low
    for _ in range(5):
        middle = (fine_low + fine_high) // 2
        fine_low, fine_high = dispersion.bisect_step(fine_low, fine_high, -1, middle,
                                                     1 if low + middle > flip else -1)
    assert (low + fine_low, low + fine_high) == (2457, 2458)


def test_control_loop_saves_only_what_it_reads():
    lines = dispersion.control_lines(13, 3e-9, 2.44140625e-13, ["@m.xdut.xmf[id]"], ["xdut.vbpi"])
    assert "set num_threads=1" in lines
    assert "  save v(qp) v(qn) @m.xdut.xmf[id] v(xdut.vbpi)" in lines
    assert "let disp_high = 8192" in lines
    assert sum(line.strip().startswith("tran ") for line in lines) == 1
    assert "  tran 1e-12 $&disp_stop 0 5e-12" in lines
    assert "let disp_index = -2" in lines


def test_fine_loop_skips_the_bracket_ends():
    for first, flag in ((1, "1"), (-1, "0")):
        lines = dispersion.control_lines(5, 3e-9, 2.44140625e-13, max_step=2e-12, first=first)
        assert "let disp_index = 0" in lines and "let disp_index = -2" not in lines
        loop = lines.index("while disp_index lt 5")
        assert [line for line in lines[:loop] if line.startswith("let disp_first")][-1] == f"let disp_first = {flag}"
        assert "  tran 1e-12 $&disp_stop 0 2e-12" in lines
        assert "let disp_high = 32" in lines


# ngspice output

def loop_output(steps, flip, first=-1, short=0.0, difference=0.8, done=True, ends=True):
    """Output of a correct control loop whose decision changes between k = flip - 1/2 and flip + 1/2."""
    lines = ["Circuit: * nelda-strobe dispersion", "No. of Data Rows : 2208"]
    low, high = 0, 2**steps
    for index in range(-2 if ends else 0, steps):
        k = low if index == -2 else high if index == -1 else (low + high) // 2
        decided = first if k < flip else -first
        lines.append(f"DISP run {index} {k} {decided * difference:g} {short * 1e15:g}")
        if index >= 0:
            low, high = dispersion.bisect_step(low, high, first, k, decided)
    if done:
        lines.append("DISP done")
    return "\n".join(lines)


def test_parse_and_replay_a_bisection():
    output = dispersion.parse_output(loop_output(12, 2457.6))
    assert len(output.runs) == 14 and output.done
    result = dispersion.replay(output, 12, "trip search")
    assert (result.low, result.high, result.first, result.runs) == (2457, 2458, -1, 14)
    assert result.least == pytest.approx(0.8)

    upward = dispersion.replay(dispersion.parse_output(loop_output(13, 100.5, first=1)), 13, "edge r_0p5ns_0p2v")
    assert (upward.low, upward.high, upward.first) == (100, 101, 1)


def test_replay_a_fine_search_without_ends():
    for first, flip in ((-1, 13.4), (1, 20.5), (-1, 0.5), (1, 31.7)):
        output = dispersion.parse_output(loop_output(5, flip, first=first, ends=False))
        assert len(output.runs) == 5
        result = dispersion.replay(output, 5, "edge r_0p5ns_0p2v", first=first)
        assert (result.low, result.high, result.first, result.runs) == (
            math.floor(flip), math.floor(flip) + 1, first, 5)

    # bracket ends in a search that should have none, or a missing run
    with pytest.raises(dispersion.DispersionError, match="out of order"):
        dispersion.replay(dispersion.parse_output(loop_output(5, 13.4)), 5, "edge r_0p5ns_0p2v", first=-1)
    cut = "\n".join(loop_output(5, 13.4, ends=False).splitlines()[:-2] + ["DISP done"])
    with pytest.raises(dispersion.DispersionError, match="output ends after 4 of 5 runs"):
        dispersion.replay(dispersion.parse_output(cut), 5, "edge r_0p5ns_0p2v", first=-1)


@pytest.mark.parametrize("line", [
    "DISP run 0 abc 0.8 0",
    "DISP run 0 1 0.8",
    "DISP run 0 1.5 0.8 0",
    "DISP follower",
    "DISP bias 0 0 1.4",
    "DISP something 1 2",
    "DISP",
])
def test_garbled_output_line_fails(line):
    with pytest.raises(dispersion.DispersionError, match="unparsed ngspice output line"):
        dispersion.parse_output("No. of Data Rows : 12\n" + line + "\nDISP done")


def test_truncated_waveform_fails():
    output = dispersion.parse_output(loop_output(13, 100.5, short=5e-12))
    with pytest.raises(dispersion.DispersionError, match=r"ends 5\.00 ps before the read-out time"):
        dispersion.replay(output, 13, "edge r_0p5ns_0p2v")


def test_cut_output_fails():
    text = loop_output(13, 100.5)
    lines = text.splitlines()
    for cut in ("\n".join(lines[:-1]), "\n".join(lines[:-4])):
        with pytest.raises(dispersion.DispersionError, match="output ends after"):
            dispersion.replay(dispersion.parse_output(cut), 13, "edge r_0p5ns_0p2v")


def test_bracket_without_flip_fails():
    output = dispersion.parse_output(loop_output(13, 10000.0))
    with pytest.raises(dispersion.DispersionError, match="edge f_3p0ns_0p2v: the bracket .* does not flip"):
        dispersion.replay(output, 13, "edge f_3p0ns_0p2v")


def test_weak_decision_inside_the_bracket_counts():
    # a strobe that lands in the latch's metastable window still gives the side of the flip
    text = loop_output(12, 2457.6)
    weak_line = text.splitlines()[-2]
    index, k = weak_line.split()[2:4]
    sign = -1 if float(weak_line.split()[4]) < 0 else 1
    text = text.replace(weak_line, f"DISP run {index} {k} {sign * 0.004:g} 0")
    result = dispersion.replay(dispersion.parse_output(text), 12, "trip search")
    assert (result.low, result.high, result.weak) == (2457, 2458, 1)
    assert result.least == pytest.approx(0.8)

    zero = text.replace(f"DISP run {index} {k} {sign * 0.004:g} 0", f"DISP run {index} {k} 0 0")
    with pytest.raises(dispersion.DispersionError, match="under 100 mV"):
        dispersion.replay(dispersion.parse_output(zero), 12, "trip search")


def test_weak_decision_and_wrong_point_fail():
    weak = dispersion.parse_output(loop_output(12, 2457.6, difference=0.05))
    with pytest.raises(dispersion.DispersionError, match="under 100 mV"):
        dispersion.replay(weak, 12, "trip search")

    moved = loop_output(12, 2457.6).replace("DISP run 0 2048 ", "DISP run 0 2047 ")
    with pytest.raises(dispersion.DispersionError, match="where the bisection is at 2048"):
        dispersion.replay(dispersion.parse_output(moved), 12, "trip search")


def test_ngspice_trouble_lines():
    text = "\n".join([
        "Circuit: * nelda-strobe dispersion",
        "Error: unknown subckt: xdut vin vref stbp stbn qp qn pd ibias vddh vdd vss strobe_comparator",
        "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09",
        "Warning from checkvalid: vector xdut.vbpi is not available or has zero length.",
        "No. of Data Rows : 2208",
        "DISP run -2 0 -0.8 4.74",
    ])
    assert len(dispersion.ngspice_trouble(text)) == 3


# the stand-in in ngspice

@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("full")
    environment = {"SIGNOFF_HEADER": str(HEADER), "SIGNOFF_NETLIST": str(NETLIST),
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDH": "5.0", "SIGNOFF_DIR": str(workdir)}
    done = run_tool("--top", str(STAND_IN.relative_to(ROOT)), "--follower-probes", "@r.xdut.r1[i]",
                    "--bias-lines", "xdut.filt", environment=environment)
    assert done.returncode == 0, done.stderr
    values, worst = figures(done.stdout)
    return values, worst, workdir


def test_trip_point_is_the_offset(full_run):
    values, _, _ = full_run
    assert values["trip_v"] == pytest.approx(dispersion.VREF + OFFSET, abs=TRIP_TOLERANCE)
    assert (values["vdd"], values["vddh"]) == (1.8, 5.0)


def test_delays_follow_the_rc_response(full_run):
    values, _, _ = full_run
    delays = delays_of(values)
    assert sorted(delays) == sorted(edge.name for edge in dispersion.all_edges())
    trip = dispersion.VREF + OFFSET
    for name, measured in delays.items():
        expected = rc_delay(dispersion.parse_edge(name), trip) * 1e12
        assert measured == pytest.approx(expected, abs=DELAY_TOLERANCE * 1e12), name

    # the tolerance must tell rise from fall at the small swing
    rise = rc_delay(dispersion.parse_edge("r_0p5ns_0p2v"), trip)
    fall = rc_delay(dispersion.parse_edge("f_0p5ns_0p2v"), trip)
    assert abs(rise - fall) > 10 * DELAY_TOLERANCE


def test_summary_figures(full_run):
    values, worst, workdir = full_run
    delays = delays_of(values)
    fastest = min(sorted(delays), key=delays.get)
    slowest = max(sorted(delays), key=delays.get)
    assert values["delay_min_ps"] == delays[fastest]
    assert values["delay_max_ps"] == delays[slowest]
    assert values["dispersion_ps"] == pytest.approx(delays[slowest] - delays[fastest], abs=0.011)
    assert worst == f"worst edges: fastest {fastest}, slowest {slowest}"
    pairs = [abs(delays[name] - delays["f" + name[1:]]) for name in delays if name.startswith("r_")]
    assert values["rise_fall_max_ps"] == pytest.approx(max(pairs), abs=0.011)

    decks = sorted(path.name for path in workdir.glob("*.sp"))
    names = [edge.name for edge in dispersion.all_edges()]
    assert decks == sorted(["dispersion_trip.sp"] + [f"dispersion_{name}.sp" for name in names]
                           + [f"dispersion_{name}_fine.sp" for name in names])

    with open(workdir / dispersion.CSV_NAME) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 18
    for row in rows:
        assert float(row["delay_ps"]) == pytest.approx(delays[row["edge"]], abs=0.006)
        # coarse: both ends and 8 steps to 16 quanta, fine: 5 steps over 32 quanta
        assert int(row["runs"]) == 15


def test_follower_and_bias_line_figures(full_run):
    values, _, _ = full_run
    edge = dispersion.parse_edge("f_0p5ns_3p0v")
    slope = edge.swing / edge.ramp
    peak = slope * TAU * (1 - math.exp(-edge.ramp / TAU)) / FILTER_OHMS
    assert values["follower_min_ma"] == pytest.approx(-peak * 1e3, rel=0.01)
    followers = [value for name, value in values.items() if name.startswith("follower_") and name != "follower_min_ma"]
    assert len(followers) == 18 and min(followers) == values["follower_min_ma"]
    assert values["xdut_filt_excursion_mv"] == pytest.approx(3000.0, abs=1.0)


def test_edge_order_does_not_matter(tmp_path):
    top = stand_in_variant(tmp_path, "offset=20m", "offset=-7m")
    results = []
    for order in (SUBSET, SUBSET[::-1]):
        done = run_tool(*plain_args("--edges", ",".join(order), workdir=tmp_path / f"run{len(results)}", top=top))
        assert done.returncode == 0, done.stderr
        results.append(figures(done.stdout))
    (first, first_worst), (second, second_worst) = results
    assert first == second
    assert first_worst == second_worst

    # a negative offset moves the trip point and the delays with it
    trip = dispersion.VREF - 7e-3
    assert first["trip_v"] == pytest.approx(trip, abs=TRIP_TOLERANCE)
    for name, measured in delays_of(first).items():
        assert measured == pytest.approx(rc_delay(dispersion.parse_edge(name), trip) * 1e12, abs=DELAY_TOLERANCE * 1e12)


def test_slow_hold_sees_the_train(tmp_path):
    # A hold node that tracks with 0.5 ns only while STBP is low keeps part of the previous strobe's value,
    # so on the 3 ns edges, which are already moving when the last earlier strobe holds, the delay depends
    # on the train's period and duty.
    top = stand_in_variant(tmp_path, "i = 10*v(track)", "i = 2m*v(track)")
    edges = ["r_3p0ns_1p0v", "f_3p0ns_0p2v"]
    done = run_tool(*plain_args("--edges", ",".join(edges), workdir=tmp_path / "run", top=top))
    assert done.returncode == 0, done.stderr
    values, _ = figures(done.stdout)
    trip = dispersion.VREF + OFFSET
    assert values["trip_v"] == pytest.approx(trip, abs=TRIP_TOLERANCE)
    measured = delays_of(values)
    for name in edges:
        edge = dispersion.parse_edge(name)
        expected = train_delay(edge, trip, 500e-12)
        assert measured[name] == pytest.approx(expected * 1e12, abs=DELAY_TOLERANCE * 1e12), name

        # the answer must tell the train from a lone strobe or from twice the period
        for other in (train_delay(edge, trip, 500e-12, earlier=0),
                      train_delay(edge, trip, 500e-12, period=5e-9)):
            assert abs(expected - other) > 20 * DELAY_TOLERANCE


def test_lone_strobe_on_request(tmp_path):
    top = stand_in_variant(tmp_path, "i = 10*v(track)", "i = 2m*v(track)")
    done = run_tool(*plain_args("--edges", "f_3p0ns_0p2v", "--earlier-strobes", "0", workdir=tmp_path / "run",
                                top=top))
    assert done.returncode == 0, done.stderr
    values, _ = figures(done.stdout)
    edge = dispersion.parse_edge("f_3p0ns_0p2v")
    expected = train_delay(edge, dispersion.VREF + OFFSET, 500e-12, earlier=0)
    assert values["delay_f_3p0ns_0p2v_ps"] == pytest.approx(expected * 1e12, abs=DELAY_TOLERANCE * 1e12)
    decks = (tmp_path / "run" / "dispersion_f_3p0ns_0p2v.sp").read_text().splitlines()
    assert len(strobe_crossings(decks)[2]) == 1


def test_coarse_and_fine_match_a_single_search(tmp_path):
    # both orders of the edges, so that a search carried from one edge to the next would show
    edges = ["f_1p0ns_1p0v", "r_3p0ns_0p2v"]
    results = []
    for cell, order in (("16", edges), ("0", edges[::-1])):
        done = run_tool(*plain_args("--edges", ",".join(order), "--coarse-cell", cell, workdir=tmp_path / cell))
        assert done.returncode == 0, done.stderr
        results.append(delays_of(figures(done.stdout)[0]))
    coarse, single = results
    trip = dispersion.VREF + OFFSET
    for name in edges:
        assert coarse[name] == pytest.approx(single[name], abs=0.25), name
        assert coarse[name] == pytest.approx(rc_delay(dispersion.parse_edge(name), trip) * 1e12,
                                             abs=DELAY_TOLERANCE * 1e12), name
    assert abs(coarse["f_1p0ns_1p0v"] - coarse["r_3p0ns_0p2v"]) > 5 * DELAY_TOLERANCE * 1e12
    assert not list((tmp_path / "0").glob("*_fine.sp"))
    with open(tmp_path / "16" / dispersion.CSV_NAME) as handle:
        assert [int(row["runs"]) for row in csv.DictReader(handle)] == [15, 15]
    with open(tmp_path / "0" / dispersion.CSV_NAME) as handle:
        assert [int(row["runs"]) for row in csv.DictReader(handle)] == [14, 14]


def test_coarse_search_off_by_more_than_the_margin_fails(tmp_path):
    # ngspice itself, with the fine deck's strobe 5 ps later than the coarse search placed it
    wrapper = fake_ngspice(tmp_path, (
        "import os, pathlib, re, sys\n"
        "deck = pathlib.Path(sys.argv[-1])\n"
        "if deck.name.endswith('_fine.sp'):\n"
        "    deck.write_text(re.sub(r'\\(([0-9.e+-]+) \\+ dispersion_k', r'(\\1 + 5e-12 + dispersion_k', deck.read_text()))\n"
        "os.execvp('ngspice', ['ngspice', *sys.argv[1:]])\n"
    ))
    done = run_tool(*plain_args("--edges", "r_1p0ns_1p0v", "--ngspice", str(wrapper), workdir=tmp_path / "run"))
    assert done.returncode != 0
    assert "edge r_1p0ns_1p0v: the fine search ends at the side of its bracket" in done.stderr
    assert "off by more than 1.95 ps" in done.stderr
    assert done.stdout == ""


def test_bracket_that_does_not_flip_fails(tmp_path):
    done = run_tool(*plain_args("--edges", "r_0p5ns_0p2v", "--bracket-ps", "300,400", workdir=tmp_path))
    assert done.returncode != 0
    assert "edge r_0p5ns_0p2v: the bracket 300 ps to 400 ps" in done.stderr
    assert "does not flip" in done.stderr
    assert done.stdout == ""


def test_waveform_cut_before_read_out_fails(tmp_path):
    # ngspice itself, with the edge runs stopped 200 ps short of the read-out time
    wrapper = fake_ngspice(tmp_path, (
        "import os, pathlib, sys\n"
        "deck = pathlib.Path(sys.argv[-1])\n"
        "if deck.name != 'dispersion_trip.sp':\n"
        "    text = deck.read_text().replace('  tran ', '  let disp_cut = disp_stop - 200e-12\\n  tran ')\n"
        "    deck.write_text(text.replace(' $&disp_stop ', ' $&disp_cut '))\n"
        "os.execvp('ngspice', ['ngspice', *sys.argv[1:]])\n"
    ))
    done = run_tool(*plain_args("--edges", "f_1p0ns_1p0v", "--ngspice", str(wrapper), workdir=tmp_path / "run"))
    assert done.returncode != 0
    assert "edge f_1p0ns_1p0v" in done.stderr
    assert "200.00 ps before the read-out time" in done.stderr


def test_source_in_the_wrong_direction_fails(tmp_path):
    # ngspice itself, with the edge deck's source levels exchanged so that a rising edge falls
    wrapper = fake_ngspice(tmp_path, (
        "import os, pathlib, re, sys\n"
        "deck = pathlib.Path(sys.argv[-1])\n"
        "def exchange(match):\n"
        "    numbers = match.group(1).split()\n"
        "    numbers[1], numbers[3], numbers[5] = numbers[5], numbers[5], numbers[1]\n"
        "    return 'pwl(' + ' '.join(numbers) + ')'\n"
        "if deck.name != 'dispersion_trip.sp':\n"
        "    deck.write_text(re.sub(r'(?<=Vin vin_source 0 )pwl\\(([^)]*)\\)', exchange, deck.read_text()))\n"
        "os.execvp('ngspice', ['ngspice', *sys.argv[1:]])\n"
    ))
    done = run_tool(*plain_args("--edges", "r_0p5ns_0p2v", "--ngspice", str(wrapper), workdir=tmp_path / "run"))
    assert done.returncode != 0
    assert "edge r_0p5ns_0p2v: the early end of the bracket decides" in done.stderr


@pytest.mark.parametrize("body, message", [
    ("print('DISP run -2 0 nonsense 0')\n", "unparsed ngspice output line"),
    ("print('No. of Data Rows : 10')\n", "output ends after 0 of 14 runs"),
    ("import sys\nsys.exit(3)\n", "exit status 3"),
])
def test_bad_ngspice_output_fails(tmp_path, body, message):
    wrapper = fake_ngspice(tmp_path, body)
    done = run_tool(*plain_args("--edges", "r_0p5ns_0p2v", "--ngspice", str(wrapper), workdir=tmp_path / "run"))
    assert done.returncode != 0
    assert "trip search" in done.stderr and message in done.stderr


def test_weak_decision_fails(tmp_path):
    top = stand_in_variant(tmp_path, "swing=0.4", "swing=0.04")
    done = run_tool(*plain_args("--edges", "r_0p5ns_0p2v", workdir=tmp_path / "run", top=top))
    assert done.returncode != 0
    assert "under 100 mV" in done.stderr


def test_ngspice_error_fails(tmp_path):
    done = run_tool(*plain_args("--edges", "r_0p5ns_0p2v", workdir=tmp_path, top=NETLIST))
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr and "unknown subckt" in done.stderr


def test_missing_inputs_fail(tmp_path):
    arguments = plain_args(workdir=tmp_path)
    missing = tmp_path / "no_header.spice"
    done = run_tool(*arguments, "--header", str(missing))
    assert done.returncode != 0 and "does not exist" in done.stderr

    done = run_tool(*arguments[2:])
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr

    done = run_tool(*arguments, "--vddh", "high")
    assert done.returncode != 0 and "not a number" in done.stderr

    done = run_tool(*arguments, "--edges", "r_0p5ns")
    assert done.returncode != 0 and "not of the form" in done.stderr

    for count in ("-1", "two", "1.5", ""):
        done = run_tool(*arguments, "--earlier-strobes", count)
        assert done.returncode != 0 and "--earlier-strobes" in done.stderr
    for cell in ("12", "-16", "x", ""):
        done = run_tool(*arguments, "--coarse-cell", cell)
        assert done.returncode != 0 and "--coarse-cell" in done.stderr
    assert not list(tmp_path.glob("*.sp"))
