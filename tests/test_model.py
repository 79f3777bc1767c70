import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from strobe import dispersion, model
from test_dispersion import rc_delay

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

SUBSET = ["r_0p5ns_0p2v", "f_0p5ns_3p0v", "r_1p0ns_1p0v", "f_3p0ns_0p2v", "r_3p0ns_3p0v"]


# a chain built by hand

def unity():
    return model.Rational(np.array([1.0]), np.array([1.0]))


def pole(tau):
    return model.Rational(np.array([1.0]), np.array([1.0, tau / model.FIT_UNIT]))


def ideal_follower():
    """A follower of 10 S at 5 A with 1 fF and no load, so that sin is the pin plus a fixed Vsg."""
    return model.Follower(vsg=np.array([0.0, 2.0]), current=np.array([0.0, 20.0]), source_amps=5.0,
                          source_level=2.5, source_ohm=1e12, divider_ohm=1e12, sin_farad=1e-15, gate_farad=0.0)


def hand_chain(front_tau, limit=math.inf, track=None, aperture=0.0):
    follower = ideal_follower()
    blocking = model.Rational(np.array([0.0]), np.array([1.0]))
    linear = model.Stage(model.Limiter(1.0, 0.0), unity())
    limited = model.Stage(model.Limiter(1.0, 0.0, limit), unity())
    latch = model.Latch(model.Stage(model.Limiter(1.0, 0.0), track or unity()), aperture, 80e-12, 0.4)
    frequency = np.geomspace(1e6, 2e10, 60)
    return model.Parameters(
        pin_farad=1e-21,
        follower=follower,
        attenuator=model.Attenuator(pole(front_tau), 1e12),
        reference=float(follower.settled(np.array([dispersion.VREF]))[0]),
        kick=model.Kick(blocking, 1.0),
        pair=limited,
        shifter=linear,
        stage=linear,
        latch=latch,
        noise_frequency=frequency,
        noise_density=np.full(len(frequency), 1e-9),
        chain_response=np.ones(len(frequency), dtype=complex),
        follower_fit=unity(),
    )


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


# the chain

def test_rc_front_end_lags_a_ramp_by_rc():
    tau = 200e-12
    parameters = hand_chain(tau)
    trip = model.trip_level(parameters)
    assert trip == pytest.approx(dispersion.VREF, abs=1e-6)
    edges = dispersion.all_edges()
    delays = model.edge_delays(parameters, edges, trip)
    for edge in edges:
        assert delays[edge.name] == pytest.approx(rc_delay(edge, trip, tau), abs=0.3e-12), edge.name

    # the 3 ns ramps have run for 9 RC at the crossing, so they lag by RC itself
    assert delays["f_3p0ns_3p0v"] == pytest.approx(tau, abs=0.3e-12)
    assert delays["r_0p5ns_0p2v"] < 0.95 * tau


def test_aperture_moves_every_delay():
    edges = [dispersion.parse_edge(name) for name in SUBSET]
    plain = model.edge_delays(hand_chain(100e-12), edges, dispersion.VREF)
    early = model.edge_delays(hand_chain(100e-12, aperture=30e-12), edges, dispersion.VREF)
    for name in plain:
        assert early[name] == pytest.approx(plain[name] - 30e-12, abs=0.3e-12)


def test_edge_order_does_not_matter():
    parameters = hand_chain(150e-12, limit=0.05, track=pole(60e-12))
    edges = [dispersion.parse_edge(name) for name in SUBSET]
    forward = model.report(parameters, edges, jitter_count=0)
    backward = model.report(parameters, edges[::-1], jitter_count=0)
    assert forward == backward
    values = figures(forward)
    delays = {name: values[f"delay_{name}_ps"] for name in SUBSET}
    assert values["dispersion_ps"] == pytest.approx(max(delays.values()) - min(delays.values()), abs=0.011)
    # the limiter makes the large, fast edges early, so the edges do not all lag alike
    assert values["dispersion_ps"] > 10


def test_no_flip_in_the_bracket_fails():
    parameters = hand_chain(2e-9)
    edge = dispersion.parse_edge("r_0p5ns_0p2v")
    with pytest.raises(model.ModelError, match="edge r_0p5ns_0p2v: the model does not flip within the bracket"):
        model.edge_delays(parameters, [edge], dispersion.VREF)


# the latch

def test_regeneration_time_from_its_run():
    values = model.scalars((CASES / "model_regeneration.log").read_text(),
                           ["regeneration_low", "regeneration_high", "held"], "latch regeneration run")
    time, held = model.regeneration_figures(values)
    assert time == pytest.approx(80e-12, rel=1e-4)
    assert held == 0.43

    latch = model.Latch(model.Stage(model.Limiter(1.0, 0.0), unity()), 0.0, time, held)
    # an overdrive of held/e^3 resolves in three time constants
    assert latch.resolve_time(held * math.exp(-3)) == pytest.approx(3 * 80e-12, rel=1e-4)

    stuck = dict(values, regeneration_high=values["regeneration_low"])
    with pytest.raises(model.ModelError, match="does not regenerate"):
        model.regeneration_figures(stuck)


def test_track_pole_zero_after_a_step():
    # a pole of tau behind a ramp from -S to S over 2h crosses zero at h + tau ln(tau (1 - exp(-2h/tau)) / h)
    tau = 70e-12
    half = model.LATCH_RAMP / 2
    track = model.Stage(model.Limiter(1.0, 0.0), pole(tau))
    expected = half + tau * math.log(tau * (1 - math.exp(-2 * half / tau)) / half)
    assert model.track_zero(track, model.STEP) == pytest.approx(expected, abs=0.1e-12)
    assert expected == pytest.approx(tau * math.log(2), abs=1e-12)


# fits

def test_rational_fit_finds_a_doublet():
    frequency = np.geomspace(1e6, 20e9, 80)
    exact = model.Rational(np.array([0.6, 0.36]), np.array([1.0, 0.5]))
    fit = model.rational_fit(frequency, exact.response(frequency), 1, 1, 10e9, "attenuator fit")
    attenuator = model.Attenuator(fit, 3750.0)
    assert attenuator.ratio == pytest.approx(0.6, rel=1e-6)
    assert attenuator.high_ratio == pytest.approx(0.72, rel=1e-6)
    assert attenuator.doublet == pytest.approx(50e-12, rel=1e-6)
    assert attenuator.thevenin_ohm == pytest.approx(900.0, rel=1e-6)


def test_limit_fit():
    x = np.linspace(-0.5, 0.5, 41)
    y = -3.0 * 0.2 * np.tanh((x - 0.01) / 0.2)
    offset, limit = model.limit_fit(x, y, -3.0, "pair DC sweep")
    assert offset == pytest.approx(0.01, abs=1e-4)
    assert limit == pytest.approx(0.2, rel=0.01)


# block-run output

def test_follower_table():
    data = model.table(CASES / "model_follower.txt", ["vsg", "follower", "source"], "follower run")
    vsg, current, source = model.follower_table(data, "follower run")
    assert list(vsg) == [1.05, 1.2, 1.3, 1.4]
    follower = model.Follower(vsg, current, 2.3e-3, 2.75, 1e12, 3750.0, 200e-15, 100e-15)
    assert follower.device(np.array([1.0]))[0][0] == 0.0
    assert follower.slew(2.75) == pytest.approx((2.3e-3 - 2.75 / 3750.0) / 200e-15)


@pytest.mark.parametrize("name, message", [
    ("model_follower_garbled.txt", "line 3 is garbled"),
    ("no_such_file.txt", "no_such_file.txt is missing"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.table(CASES / name, ["vsg", "follower", "source"], "follower run")


def test_table_with_other_columns_fails():
    with pytest.raises(model.ModelError, match="has the columns vsg follower source, not vsg current"):
        model.table(CASES / "model_follower.txt", ["vsg", "current"], "follower run")


@pytest.mark.parametrize("text, message", [
    ("MODEL held 0.43\nMODEL done", "no value for regeneration_low"),
    ("MODEL held abc\nMODEL done", "garbled output line 'MODEL held abc'"),
    ("MODEL held 0.43 0.5\nMODEL done", "garbled output line"),
    ("MODEL held nan\nMODEL done", "garbled output line"),
    ("MODEL held 0.43\nMODEL held 0.43\nMODEL done", "held printed twice"),
])
def test_bad_scalars_fail(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.scalars(text, ["held", "regeneration_low"], "latch regeneration run")


def test_unfinished_run_fails():
    with pytest.raises(model.ModelError, match="the run did not finish"):
        model.scalars("MODEL held 0.43", ["held"], "latch regeneration run")


def test_missing_block_files_fail(tmp_path):
    outputs = {name: "MODEL done" for name in ("chain", "divider", "regeneration", "aperture", "follower")}
    outputs["chain"] = "\n".join([f"MODEL op_{name} 1.5" for name in model.chain_nodes(True)] + ["MODEL done"])
    outputs["divider"] = "\n".join(["MODEL divider_current 1e-3", "MODEL reference_current 8e-4", "MODEL sin 2.7",
                                    "MODEL ain 1.6", "MODEL aref 1.6", "MODEL done"])
    outputs["regeneration"] = (CASES / "model_regeneration.log").read_text()
    with pytest.raises(model.ModelError, match="follower run: model_follower.txt is missing"):
        model.parse_runs(tmp_path, outputs)


# the command

def fake_ngspice(folder, text):
    script = folder / "fake_ngspice"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "\nEOF\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


@pytest.mark.parametrize("output, message", [
    ("MODEL op_vin 1.5\nMODEL done", "model: comparator run: no value for op_sin"),
    ("Error: unknown subckt: xdut strobe_comparator", "ngspice failed (Error: unknown subckt"),
])
def test_command_fails_clearly(tmp_path, capsys, output, message):
    ngspice = fake_ngspice(tmp_path, output)
    code = model.main(["--header", str(CASES / "dispersion_header.spice"), "--netlist",
                       str(CASES / "rc_netlist.spice"), "--top", str(CASES / "rc_latch.spice"), "--vdd", "1.8",
                       "--vddh", "5.0", "--workdir", str(tmp_path / "run"), "--ngspice", str(ngspice)])
    captured = capsys.readouterr()
    assert code == 1
    assert message in captured.err
    assert captured.out == ""
    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"


def test_offset_shares_refer_each_block_to_the_pin():
    pair = model.Stage(model.Limiter(-3.0, 0.0, 0.3), unity())
    shifter = model.Stage(model.Limiter(0.9, 0.0), unity())
    stage = model.Stage(model.Limiter(-3.0, 0.0, 0.13), unity())
    track = model.Stage(model.Limiter(2.5, 0.0, 0.17), unity())
    follower_gain, ratio = 0.9, 0.6
    values = {}
    for copy in range(model.MISMATCH_COPIES):
        # only the pair has mismatch, +-1 mV at its input
        divider = 0.0
        pair_out = float(pair.limiter(np.array(divider + (1e-3 if copy % 2 else -1e-3))))
        shifter_out = float(shifter.limiter(np.array(pair_out)))
        stage_out = float(stage.limiter(np.array(shifter_out)))
        values.update({f"follower_{copy}": 0.0, f"divider_{copy}": divider, f"pair_{copy}": pair_out,
                       f"shifter_{copy}": shifter_out, f"stage_{copy}": stage_out, f"latch_{copy}": 0.0})
    shares = model.offset_shares(values, follower_gain, ratio, (pair, shifter, stage, track))
    spread = np.std([1e-3, -1e-3] * (model.MISMATCH_COPIES // 2), ddof=1)
    assert shares["pair"] == pytest.approx(spread / (follower_gain * ratio), rel=1e-6)
    for block in ("follower", "divider", "shifter", "stage", "latch"):
        assert shares[block] == pytest.approx(0.0, abs=1e-9)
