import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import control
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import blocks  # noqa: E402
import ldo_model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def typical():
    """Block parameters of the tt run, from its logs in tests/cases/model."""
    stages = blocks.pass_stages((CASES / "pass_stage.log").read_text())
    amplifiers = blocks.amplifiers((CASES / "error_amp.log").read_text(), [s.gate for s in stages])
    return amplifiers, stages


# margins on loops with a known answer

def test_one_pole_loop():
    gain, pole = 1000.0, 2 * np.pi * 1e3
    s = control.tf("s")
    ugf, pm = ldo_model.margins(gain / (1 + s / pole))
    crossing = pole * math.sqrt(gain**2 - 1)
    assert ugf == pytest.approx(crossing / (2 * np.pi), rel=1e-4)
    assert pm == pytest.approx(180 - math.degrees(math.atan(crossing / pole)), abs=1e-3)


def test_two_pole_loop():
    gain, p1, p2 = 1e4, 2 * np.pi * 300.0, 2 * np.pi * 5e6
    s = control.tf("s")
    ugf, pm = ldo_model.margins(gain / ((1 + s / p1) * (1 + s / p2)))

    # |L| = 1: (1 + w^2/p1^2)(1 + w^2/p2^2) = gain^2, a quadratic in w^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))
    assert ugf == pytest.approx(crossing / (2 * np.pi), rel=1e-4)
    assert pm == pytest.approx(expected, abs=1e-3)


def test_loop_without_crossing_fails():
    s = control.tf("s")
    with pytest.raises(ValueError):
        ldo_model.margins(0.5 / (1 + s))


# the Miller loop on the tt blocks

def test_miller_loop_follows_gm_over_cc():
    amplifiers, stages = typical()
    amp, stage = amplifiers[2], stages[2]
    ugf, pm = ldo_model.margins(ldo_model.loop_gain(amp, stage))
    assert ugf == pytest.approx(amp.gm_ea / (2 * np.pi * stage.c_miller), rel=0.05)
    assert 60 < pm < 90


@pytest.mark.parametrize("change, ratio", [
    (lambda amp, stage: (replace(amp, gm_ea=2 * amp.gm_ea), stage), 2.0),
    (lambda amp, stage: (amp, replace(stage, c_miller=2 * stage.c_miller)), 0.5),
])
def test_factor_two_moves_ugf_and_is_caught(change, ratio):
    amplifiers, stages = typical()
    ugf, pm = ldo_model.margins(ldo_model.loop_gain(amplifiers[2], stages[2]))
    wrong_ugf, wrong_pm = ldo_model.margins(ldo_model.loop_gain(*change(amplifiers[2], stages[2])))
    assert wrong_ugf / ugf == pytest.approx(ratio, rel=0.1)
    assert bench.agreement(wrong_ugf, wrong_pm, ugf, pm)["ugf_error_pct"] > 20
    assert bench.agreement(ugf, pm, ugf, pm) == {"ugf_error_pct": 0, "pm_error_deg": 0}


# the amplifier's transadmittance

def synthetic(gm, pole, zero, frequency=np.geomspace(1e3, 30e6, 23)):
    s = 2j * np.pi * frequency
    return frequency, gm * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))


@pytest.mark.parametrize("zero", [-400e6, 60e6, np.inf])
def test_fit_recovers_pole_and_zero(zero):
    gm, pole, fitted_zero = ldo_model.fit_transadmittance(*synthetic(342e-6, 25e6, zero))
    assert gm == pytest.approx(342e-6, rel=1e-6)
    assert pole == pytest.approx(25e6, rel=1e-4)
    assert 1 / fitted_zero == pytest.approx(1 / zero, abs=1e-12)


def test_fit_sees_the_pole_halved():
    _, pole, _ = ldo_model.fit_transadmittance(*synthetic(342e-6, 12.5e6, np.inf))
    assert pole == pytest.approx(12.5e6, rel=1e-4)


def test_fit_keeps_the_sign_of_the_measured_current():
    frequency, admittance = synthetic(342e-6, 25e6, np.inf)
    gm, pole, _ = ldo_model.fit_transadmittance(frequency, -admittance)
    assert gm > 0 and pole == pytest.approx(25e6, rel=1e-4)


def test_fit_without_a_stable_pole_fails():
    frequency, admittance = synthetic(342e-6, -25e6, np.inf)
    with pytest.raises(ValueError):
        ldo_model.fit_transadmittance(frequency, admittance)


def test_missing_transadmittance_points_fail():
    lines = (CASES / "error_amp.log").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("transadmittance gate 1.021270"))
    with pytest.raises(blocks.BlockError, match="transadmittance points"):
        blocks.amplifiers(text, [1.15, 1.1, 1.02, 0.93])


def test_garbled_transadmittance_fails():
    text = (CASES / "error_amp.log").read_text().replace("real 0.000338184", "real 0.0003x8184")
    with pytest.raises(blocks.BlockError, match="unreadable"):
        blocks.amplifiers(text, [1.15, 1.1, 1.02, 0.93])


def test_slower_amplifier_pole_deepens_the_droop():
    amplifiers, stages = typical()
    droop = bench.model_figures(amplifiers, stages, 1.2, blocks.LOADS)["model_droop_mv"]
    slow = [replace(amp, mirror_pole=amp.mirror_pole / 10) for amp in amplifiers]
    assert bench.model_figures(slow, stages, 1.2, blocks.LOADS)["model_droop_mv"] > droop + 1


def test_load_step_droop():
    amplifiers, stages = typical()
    figures = bench.model_figures(amplifiers, stages, 1.2, blocks.LOADS)
    # the linear bound S (Cc + Cgd + C1)/(gm_ea gm_p) at 1 mA is about 55 mV
    assert 15 < figures["model_droop_mv"] < 55
    assert 0 < figures["model_settle_us"] < 2


# block-simulation output that must fail

def test_missing_load_point_fails():
    lines = (CASES / "pass_stage.log").read_text().splitlines()
    text = "\n".join(line for line in lines if "load 0.005" not in line)
    with pytest.raises(blocks.BlockError, match="3 of 4"):
        blocks.pass_stages(text)


def test_garbled_number_fails():
    text = (CASES / "pass_stage.log").read_text().replace("gm_p 0.0456315", "gm_p 0.04x6315")
    with pytest.raises(blocks.BlockError, match="unreadable"):
        blocks.pass_stages(text)


def test_missing_field_fails():
    text = (CASES / "error_amp.log").read_text().replace("g_out 1.3712E-06 ", "")
    with pytest.raises(blocks.BlockError, match="lacks g_out"):
        blocks.amplifiers(text, [1.15, 1.1, 1.02, 0.93])


def test_empty_field_fails():
    # ngspice prints nothing for a vector that was never made
    text = (CASES / "error_amp.log").read_text().replace("c_out 6.6269E-13 ", "c_out ")
    with pytest.raises(blocks.BlockError):
        blocks.amplifiers(text, [1.15, 1.1, 1.02, 0.93])


def test_wrong_current_fails():
    text = (CASES / "pass_stage.log").read_text().replace("current 0.00499998", "current 0.0042")
    with pytest.raises(blocks.BlockError, match="carries"):
        blocks.pass_stages(text)


def test_unstarted_bias_fails():
    text = (CASES / "error_amp.log").read_text().replace("tail 2.50441E-05", "tail 3.2E-09")
    with pytest.raises(blocks.BlockError, match="not started"):
        blocks.amplifiers(text, [1.15, 1.1, 1.02, 0.93])


def test_transistor_margins_missing_fails():
    with pytest.raises(blocks.BlockError, match="pm_deg"):
        blocks.transistor_margins("ugf_hz              =  3.001e+06\n")


def test_failing_ngspice_run_fails(tmp_path):
    deck = "* broken deck\nv1 a 0 dc 1\nr1 a 0 nosuchmodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError):
        blocks.run(deck, tmp_path, "broken")


def test_newton_fallback_fails(tmp_path):
    deck = "* fallback\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\necho Starting source stepping\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError, match="fell back"):
        blocks.run(deck, tmp_path, "fallback")


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr


# load-range codes

@pytest.mark.parametrize("code, levels", [(3, "1.8 1.8 1.8"), (2, "0 1.8 1.8"), (1, "0 0 1.8"), (0, "0 0 0")])
def test_tail_switches_follow_the_code(code, levels):
    assert blocks.tail_switches(code, 1.8) == levels


def test_unknown_code_fails():
    with pytest.raises(blocks.BlockError, match="no load-range code"):
        blocks.tail_switches(4, 1.8)
    with pytest.raises(blocks.BlockError, match="no load-range code"):
        blocks.loop_gain_deck("header.spice", "netlist.spice", 5)


def test_loop_gain_deck_ends_on_its_code():
    deck = blocks.loop_gain_deck("header.spice", "netlist.spice", 0)
    params = [line for line in deck.splitlines() if line.startswith(".param code")]
    assert params[-1] == ".param code=0"
    assert deck.rstrip().endswith(".end")


def test_one_unit_tail_is_held_to_one_unit():
    # a tail of 3 uA passes at code 0 and fails at code 3, whose floor is five units
    text = (CASES / "error_amp.log").read_text().replace("tail 2.50441E-05", "tail 3E-06")
    gates = [1.15, 1.1, 1.02, 0.93]
    assert len(blocks.amplifiers(text, gates, code=0)) == 4
    with pytest.raises(blocks.BlockError, match="not started"):
        blocks.amplifiers(text, gates, code=3)


@pytest.mark.parametrize("load, tag", [(1e-3, "1ma"), (10e-3, "10ma"), (0.5e-3, "0p5ma"), (0.1e-3, "0p1ma")])
def test_load_tags(load, tag):
    assert bench.load_tag(load) == tag


@pytest.mark.parametrize("text", ["0", "0.0", "3"])
def test_run_code_reads_signoff(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    assert bench.run_code() == int(float(text))


@pytest.mark.parametrize("text", ["4", "1.5", "zero", ""])
def test_bad_code_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(blocks.BlockError):
        bench.run_code()


def test_no_code_is_code_3(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert bench.run_code() == 3


def test_compared_load_must_be_a_load_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_ILOAD", "0.0005")
    assert bench.compared_load(blocks.CODE_LOADS[0]) == 0.5e-3
    with pytest.raises(blocks.BlockError, match="load point"):
        bench.compared_load(blocks.CODE_LOADS[3])
