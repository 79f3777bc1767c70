from pathlib import Path

import pytest

from strobe import branch_currents

LOG = Path(__file__).resolve().parent / "cases" / "branch_log.txt"


def run(capsys, *argv):
    code = branch_currents.main(list(argv))
    return code, capsys.readouterr().out


def figures(out):
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_known_log(capsys):
    code, out = run(capsys, "--log", str(LOG), "--branches", "shifter_a,stage_tail")
    values = figures(out)
    assert code == 0
    assert values["err_shifter_a_pct"] == pytest.approx(-5.0, abs=1e-3)
    assert values["err_stage_tail_pct"] == pytest.approx(10.0, abs=1e-3)
    assert values["branch_error_max_pct"] == pytest.approx(10.0, abs=1e-3)
    assert "worst branch: stage_tail at +10.00 %" in out


def test_half_current_and_sign():
    assert branch_currents.error_pct(125.0, 250.0) == pytest.approx(-50.0)
    assert branch_currents.error_pct(-250.0, 250.0) == pytest.approx(-200.0)


@pytest.mark.parametrize("order", [["low", "high"], ["high", "low"]])
def test_worst_in_both_orders(order):
    values = {"low": -7.5, "high": 3.0}
    errors = {name: values[name] for name in order}
    assert branch_currents.worst(errors) == ("low", -7.5)


def test_missing_branch_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        branch_currents.main(["--log", str(LOG), "--branches", "shifter_a,stage_tail,master_tail"])
    assert "master_tail" in str(stop.value.code)


def test_unexpected_branch_fails():
    with pytest.raises(SystemExit):
        branch_currents.main(["--log", str(LOG), "--branches", "shifter_a"])


@pytest.mark.parametrize("line", [
    "branch shifter_a 237.5",
    "branch shifter_a abc 250",
    "branch shifter_a 237.5 0",
    "branch shifter_a nan 250",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        branch_currents.read_branches(line + "\n")


def test_repeated_branch_fails():
    with pytest.raises(ValueError):
        branch_currents.read_branches("branch tail 800 800\nbranch tail 790 800\n")


def test_empty_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_mw = 28.9\n")
    with pytest.raises(SystemExit):
        branch_currents.main(["--log", str(log), "--branches", "tail"])
    with pytest.raises(ValueError):
        branch_currents.worst({})


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        branch_currents.main(["--log", str(tmp_path / "none.log"), "--branches", "tail"])
