import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

STEP = 10e-9


def write(path, **columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def ramp(time, start, stop, high):
    return np.clip((time - start) / (stop - start), 0, 1) * high


def load_step_wave(release=45e-6, droop=0.040, overshoot=0.030, tau=0.3e-6, end=60e-6):
    """1.2 V output with a dip of DROOP at the end of the rising edge, decaying with TAU to 1.198 V,
    and an overshoot at the end of the falling edge, decaying back to 1.2 V."""
    time = np.arange(0, end, STEP)
    step = ramp(time, 30e-6, 31e-6, 9e-3) - ramp(time, release, release + 1e-6, 9e-3)
    vout = np.full_like(time, 1.2)
    loaded = (time >= 31e-6) & (time < release)
    vout[loaded] = 1.198 - (droop - 0.002) * np.exp(-(time[loaded] - 31e-6) / tau)
    edge = (time >= 30e-6) & (time < 31e-6)
    vout[edge] = 1.2 - droop * (time[edge] - 30e-6) / 1e-6
    falling = (time >= release) & (time < release + 1e-6)
    vout[falling] = 1.198 + (overshoot + 0.002) * (time[falling] - release) / 1e-6
    released = time >= release + 1e-6
    vout[released] = 1.2 + overshoot * np.exp(-(time[released] - release - 1e-6) / tau)
    return time, vout, step


def test_settle_time_of_an_exponential():
    time = np.arange(0, 10e-6, STEP)
    signal = 1.2 + 0.05 * np.exp(-time / 0.3e-6)
    settle = measure.settle_time(time, signal, 0, 10e-6, 0.01, final=1.2)
    assert settle == pytest.approx(0.3e-6 * np.log(5), rel=0.01)


def test_settle_time_of_a_signal_already_inside():
    time = np.arange(0, 5e-6, STEP)
    assert measure.settle_time(time, np.full_like(time, 1.2), 0, 5e-6, 0.01) == 0.0


def test_settle_time_of_a_signal_that_never_settles():
    time = np.arange(0, 5e-6, STEP)
    signal = 1.2 + 0.05 * np.sign(np.sin(2e6 * np.pi * time))
    assert measure.settle_time(time, signal, 0, 5e-6, 0.01, final=1.2) == pytest.approx(5e-6, rel=1e-3)


def test_load_step_figures():
    time, vout, step = load_step_wave()
    figures = measure.step_figures(time, vout, step)
    assert figures["droop_mv"] == pytest.approx(40, abs=0.2)
    assert figures["release_mv"] == pytest.approx(30, abs=0.2)
    # from the start of the edge: 1 us of edge, then 38 mV decaying to 10 mV
    expected = 1e6 * (1e-6 + 0.3e-6 * np.log(0.038 / 0.010))
    assert figures["settle_us"] == pytest.approx(expected, rel=0.02)


def test_recovery_window_closes_before_the_release():
    short = measure.step_figures(*load_step_wave(release=45e-6))
    long = measure.step_figures(*load_step_wave(release=55e-6, end=70e-6))
    assert short["settle_us"] == pytest.approx(long["settle_us"], rel=1e-3)
    # a large release overshoot must not enter the recovery figure
    huge = measure.step_figures(*load_step_wave(overshoot=0.2))
    assert huge["settle_us"] == pytest.approx(short["settle_us"], rel=1e-3)


def test_a_step_of_a_tenth_gives_the_same_figures():
    time, vout, step = load_step_wave()
    full = measure.step_figures(time, vout, step)
    small = measure.step_figures(time, vout, step / 10)
    for name in full:
        assert small[name] == pytest.approx(full[name], rel=1e-6)


def test_droop_and_release_are_told_apart():
    deep_droop = measure.step_figures(*load_step_wave(droop=0.060, overshoot=0.020))
    deep_release = measure.step_figures(*load_step_wave(droop=0.020, overshoot=0.060))
    assert deep_droop["droop_mv"] == pytest.approx(60, abs=0.3)
    assert deep_droop["release_mv"] == pytest.approx(20, abs=0.3)
    assert deep_release["droop_mv"] == pytest.approx(20, abs=0.3)
    assert deep_release["release_mv"] == pytest.approx(60, abs=0.3)


@pytest.mark.parametrize("level", [0.0, 1.32])
def test_a_step_from_an_output_that_does_not_regulate_is_refused(level):
    time, vout, step = load_step_wave()
    with pytest.raises(measure.MeasureError):
        measure.step_figures(time, vout - 1.2 + level, step)


def test_a_step_that_falls_first_is_refused():
    time, vout, step = load_step_wave()
    with pytest.raises(measure.MeasureError):
        measure.step_figures(time, vout, -step)


@pytest.mark.parametrize("first, second", [(0.030, -0.050), (-0.050, 0.030)])
def test_excursion_takes_the_larger_side_in_either_order(first, second):
    time = np.arange(0, 20e-6, STEP)
    vout = np.full_like(time, 1.2)
    vout[(time > 5e-6) & (time < 6e-6)] += first
    vout[(time > 12e-6) & (time < 13e-6)] += second
    assert measure.excursion(time, vout, 0) == pytest.approx(0.050)
    assert measure.excursion(time, vout, 10e-6) == pytest.approx(abs(second))


@pytest.mark.parametrize("first, second", [(-0.03, -0.08), (-0.08, -0.03)])
def test_lowest_in_ramp_takes_the_lower_dip_in_either_order(first, second):
    time = np.arange(0, 20e-6, STEP)
    supply = ramp(time, 0, 10e-6, 1.8)
    vout = np.zeros_like(time)
    vout[(time > 2e-6) & (time < 3e-6)] = first
    vout[(time > 6e-6) & (time < 7e-6)] = second
    vout[time > 15e-6] = -0.5
    assert measure.lowest_in_ramp(time, vout, supply) == pytest.approx(-0.08)


def test_ramp_end():
    time = np.arange(0, 20e-6, STEP)
    assert measure.ramp_end(time, ramp(time, 0, 10e-6, 1.8)) == pytest.approx(10e-6, abs=2 * STEP)


def test_startup_from_a_file(tmp_path):
    time = np.arange(0, 40e-6, STEP)
    supply = ramp(time, 0, 10e-6, 1.8)
    vout = np.where(time < 10e-6, 0.0, 1.2 + 0.2 * np.exp(-(time - 10e-6) / 1e-6))
    figures = measure.startup(write(tmp_path / "startup.txt", time=time, vout=vout, supply=supply))
    assert figures["peak_v"] == pytest.approx(1.4)
    assert figures["settle_us"] == pytest.approx(np.log(0.2 / 0.024), rel=0.02)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "load_step"]) == 1


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "load_step.txt"
    path.write_text("time vout step\n0 1.2 0\n1e-9 1.2 nan-ish\n2e-9 1.2 0\n")
    with pytest.raises(measure.MeasureError):
        measure.load_step(path)


def test_missing_column_fails(tmp_path):
    time = np.arange(0, 1e-6, STEP)
    path = write(tmp_path / "load_step.txt", time=time, vout=np.full_like(time, 1.2))
    with pytest.raises(measure.MeasureError):
        measure.load_step(path)


def test_unknown_bench_fails():
    assert measure.main(["measure.py", "nobench"]) == 2


def code_change_wave(dip=-0.004, level=1.1985, end=12e-6):
    """Code 3 until 2 us, one step down a microsecond to 0, back up from 5 us, with the output
    at LEVEL before the change and a dip of DIP at the step into code 0."""
    time = np.arange(0, end, STEP)
    code = 3 - sum((time >= start) & (time < stop) for start, stop in ((2e-6, 7e-6), (3e-6, 6e-6), (4e-6, 5e-6)))
    vout = np.full_like(time, level)
    vout[(time >= 4e-6) & (time < 4.5e-6)] += dip
    return time, vout, code.astype(float)


@pytest.mark.parametrize("dip", [-0.004, 0.006])
def test_code_change_excursion_from_the_level_before(tmp_path, dip):
    time, vout, code = code_change_wave(dip=dip)
    figures = measure.code_change(write(tmp_path / "code_change.txt", time=time, vout=vout, code=code))
    assert figures["excursion_mv"] == pytest.approx(1e3 * abs(dip))


def test_code_change_from_a_dead_output_fails(tmp_path):
    time, vout, code = code_change_wave(level=0.0)
    path = write(tmp_path / "code_change.txt", time=time, vout=vout, code=code)
    with pytest.raises(measure.MeasureError):
        measure.code_change(path)


def test_code_change_without_a_change_fails(tmp_path):
    time, vout, _ = code_change_wave()
    path = write(tmp_path / "code_change.txt", time=time, vout=vout, code=np.full_like(time, 3.0))
    with pytest.raises(measure.MeasureError):
        measure.code_change(path)


def test_code_change_that_stops_short_of_code_0_fails(tmp_path):
    time, vout, code = code_change_wave()
    path = write(tmp_path / "code_change.txt", time=time, vout=vout, code=np.maximum(code, 1.0))
    with pytest.raises(measure.MeasureError):
        measure.code_change(path)


# Power-down benches

WAKE = 30e-6


def wake_wave(bias_ok_at=32.0e-6, end=60e-6, pd=1.2):
    """pd falling at 30 us, the bias source settling from 30.5 us with a 0.2 us time constant,
    bias_ok rising at BIAS_OK_AT and the output rising from 31 us with a 1 us time constant."""
    time = np.arange(0, end, STEP)
    pd_wave = np.where(time < WAKE, pd, 0.0)
    late = np.clip(time - 30.5e-6, 0, None)
    source = np.where(time < 30.5e-6, 0.0, 0.05 * (1 - np.exp(-late / 0.2e-6)))
    bias_ok = np.where(time < bias_ok_at, 0.0, pd)
    rise = np.clip(time - 31e-6, 0, None)
    vout = np.where(time < 31e-6, 0.0, 1.2 * (1 - np.exp(-rise / 1e-6)))
    return time, pd_wave, source, bias_ok, vout


def test_crossing_interpolates_in_either_direction():
    time = np.arange(0, 10e-6, STEP)
    signal = ramp(time, 2e-6, 4e-6, 1.0) - ramp(time, 6e-6, 8e-6, 1.0)
    assert measure.crossing(time, signal, 0.5, 0) == pytest.approx(3e-6, abs=STEP / 10)
    assert measure.crossing(time, signal, 0.5, 0, rising=False) == pytest.approx(7e-6, abs=STEP / 10)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, signal, 0.5, 5e-6)


def test_wakeup_from_a_file(tmp_path):
    time, pd, source, bias_ok, vout = wake_wave()
    figures = measure.wakeup(write(tmp_path / "wakeup.txt", time=time, vout=vout, pd=pd,
                                   bias_ok=bias_ok, source=source))
    settle = 1e-6 + 1e-6 * np.log(1 / 0.02)
    running = 0.5e-6 + 0.2e-6 * np.log(10)
    assert figures["settle_us"] == pytest.approx(1e6 * settle, rel=0.01)
    assert figures["bias_us"] == pytest.approx(1e6 * running, rel=0.01)
    assert figures["ok_us"] == pytest.approx(2.0, rel=0.01)
    assert figures["bias_ok_delay_us"] == pytest.approx(1e6 * min(2e-6 - running, settle - 2e-6), rel=0.01)
    assert figures["peak_v"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("bias_ok_at", [30.6e-6, 36e-6])
def test_bias_ok_delay_is_negative_before_the_bias_or_after_the_output(tmp_path, bias_ok_at):
    time, pd, source, bias_ok, vout = wake_wave(bias_ok_at=bias_ok_at)
    figures = measure.wakeup(write(tmp_path / "wakeup.txt", time=time, vout=vout, pd=pd,
                                   bias_ok=bias_ok, source=source))
    assert figures["bias_ok_delay_us"] < 0


def test_wakeup_refuses_an_output_that_was_never_off(tmp_path):
    time, pd, source, bias_ok, vout = wake_wave()
    path = write(tmp_path / "wakeup.txt", time=time, vout=np.full_like(time, 1.2), pd=pd,
                 bias_ok=bias_ok, source=source)
    with pytest.raises(measure.MeasureError):
        measure.wakeup(path)


def test_wakeup_refuses_bias_ok_low_at_the_end(tmp_path):
    time, pd, source, bias_ok, vout = wake_wave()
    bias_ok[time > 50e-6] = 0
    path = write(tmp_path / "wakeup.txt", time=time, vout=vout, pd=pd, bias_ok=bias_ok, source=source)
    with pytest.raises(measure.MeasureError):
        measure.wakeup(path)


def test_rewake_from_a_file(tmp_path):
    """Running until 29.5 us, off until 30 us with the output falling to 1 V, then the same wake-up."""
    time, pd, source, bias_ok, vout = wake_wave()
    asleep = (time >= 29.5e-6) & (time < WAKE)
    running = time < 29.5e-6
    pd = np.where(asleep, 1.2, 0.0)
    source[running] = 0.05
    source[asleep] = 0.05 * np.exp(-(time[asleep] - 29.5e-6) / 20e-9)
    bias_ok[running] = 1.2
    vout[running] = 1.2
    vout[asleep] = 1.2 - 0.4e6 * (time[asleep] - 29.5e-6)
    vout[(time >= WAKE) & (time < 31e-6)] = 1.0
    rise = np.clip(time - 31e-6, 0, None)
    vout[time >= 31e-6] = 1.2 - 0.2 * np.exp(-rise[time >= 31e-6] / 1e-6)
    figures = measure.rewake(write(tmp_path / "rewake.txt", time=time, vout=vout, pd=pd,
                                   bias_ok=bias_ok, source=source))
    assert figures["wake_v"] == pytest.approx(1.0, abs=5e-3)
    assert figures["bias_off_us"] == pytest.approx(0.020 * np.log(100), abs=2e6 * STEP)
    assert figures["settle_us"] == pytest.approx(1 + np.log(0.2 / 0.024), rel=0.01)
    assert figures["peak_v"] == pytest.approx(1.2, rel=1e-3)


def test_dvdd_loss_from_a_file(tmp_path):
    time = np.arange(0, 60e-6, STEP)
    dvdd = 1.2 - ramp(time, WAKE, WAKE + 1e-6, 1.2)
    rise = np.clip(time - 32e-6, 0, None)
    vout = np.where(time < 32e-6, 0.0, 1.2 * (1 - np.exp(-rise / 1e-6)))
    source = np.where(time < 31e-6, 0.0, 0.05)
    figures = measure.dvdd_loss(write(tmp_path / "dvdd_loss.txt", time=time, vout=vout, dvdd=dvdd,
                                      source=source))
    # from the start of the fall, not from its 99% crossing 10 ns later
    start = WAKE
    assert figures["restart_us"] == pytest.approx(1e6 * (32e-6 + 1e-6 * np.log(50) - start), rel=0.01)
    assert figures["bias_us"] == pytest.approx(1e6 * (31e-6 - start), abs=0.003)

    running = write(tmp_path / "dvdd_loss.txt", time=time, vout=np.full_like(time, 1.2), dvdd=dvdd,
                    source=source)
    with pytest.raises(measure.MeasureError):
        measure.dvdd_loss(running)


# The whole circuit with its logic

def edge(time, at, rising=True):
    """A logic edge one sample long whose half-way crossing is exactly AT."""
    level = np.clip((time - at) / STEP + 0.5, 0, 1)
    return level if rising else 1 - level


def pulse(time, start, stop, height):
    """HEIGHT from START to STOP, with edges one sample long."""
    return height * (edge(time, start) - edge(time, stop))


def modes_wave(ready_at=(16e-6, 50.5e-6, 72e-6), wake_at=45e-6, reset_at=58e-6, release_at=67e-6):
    """The sequence of the deck: reset until 1 us, the output up from 13 to 14 us, ready high at
    READY_AT[0] until en_req falls at 40 us, the output off, en_req rising at WAKE_AT and the output
    up from 47 to 48 us, ready at READY_AT[1]; rst_n low at RESET_AT, dvdd falling at 59 us and back
    at 65 us, rst_n released at RELEASE_AT and ready at READY_AT[2]. Code 0 from 17 to 24 us, the
    9 mA step from 29 to 36 us, pd high from 40.1 to 45.1 us."""
    time = np.arange(0, 76e-6, STEP)
    wave = {"time": time}
    wave["dvdd"] = 1.2 - ramp(time, 59e-6, 60e-6, 1.2) + ramp(time, 64e-6, 65e-6, 1.2)
    wave["rst_n"] = pulse(time, 1e-6, reset_at, 1.0) + edge(time, release_at)
    wave["en_req"] = 1 - pulse(time, 40e-6, wake_at, 1.0)
    wave["ready"] = (pulse(time, ready_at[0], 40e-6, 1.0) + pulse(time, ready_at[1], reset_at, 1.0)
                     + edge(time, ready_at[2]))
    for name in ("shed0", "shed1", "shed2"):
        wave[name] = pulse(time, 17e-6, 24e-6, 1.0)
    wave["vout"] = (ramp(time, 13e-6, 14e-6, 1.2) - ramp(time, 40.1e-6, 40.3e-6, 1.2)
                    + ramp(time, 47e-6, 48e-6, 1.2))
    wave["pd"] = pulse(time, 40.1e-6, 45.1e-6, 1.0)
    wave["step"] = ramp(time, 29e-6, 30e-6, 9e-3) - ramp(time, 35e-6, 36e-6, 9e-3)
    return wave


def modes_figures(tmp_path, wave):
    return measure.modes_function(write(tmp_path / "modes_function.txt", **wave))


def test_modes_function_figures(tmp_path):
    wave = modes_wave()
    wave["vout"] += pulse(wave["time"], 30e-6, 31e-6, -0.040) + pulse(wave["time"], 68e-6, 69e-6, -0.080)
    figures = modes_figures(tmp_path, wave)
    # the output stays off while ready is low, which must not count
    assert figures["excursion_mv"] == pytest.approx(40, abs=0.1)
    # the output enters the 24 mV band at 13.98 us, 47.98 us and 69.0 us
    assert figures["ready_margin_us"] == pytest.approx(16 - 13.98, abs=0.01)
    assert figures["ready_us"] == pytest.approx(5.5, abs=0.01)
    assert figures["reset_excursion_mv"] == pytest.approx(80, abs=0.1)


def test_modes_function_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "modes_function.txt", **modes_wave())
    assert measure.main(["measure.py", "modes_function"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["excursion_mv", "ready_margin_us", "ready_us", "reset_excursion_mv"]


@pytest.mark.parametrize("first, second", [(0.030, -0.050), (-0.050, 0.030)])
def test_modes_excursion_takes_the_larger_side_in_either_order(tmp_path, first, second):
    wave = modes_wave()
    wave["vout"] += pulse(wave["time"], 30e-6, 31e-6, first) + pulse(wave["time"], 52e-6, 53e-6, second)
    assert modes_figures(tmp_path, wave)["excursion_mv"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("ready_at, margin", [((16e-6, 49.5e-6, 72e-6), 1.52),
                                              ((15e-6, 50.5e-6, 72e-6), 1.02)])
def test_ready_margin_takes_the_least_edge_in_either_order(tmp_path, ready_at, margin):
    assert modes_figures(tmp_path, modes_wave(ready_at=ready_at))["ready_margin_us"] == pytest.approx(
        margin, abs=0.01)


def test_ready_before_the_output_gives_a_negative_margin(tmp_path):
    figures = modes_figures(tmp_path, modes_wave(ready_at=(16e-6, 47.5e-6, 72e-6)))
    assert figures["ready_margin_us"] == pytest.approx(47.5 - 47.98, abs=0.01)
    assert figures["ready_us"] == pytest.approx(2.5, abs=0.01)


def test_ready_margin_of_an_output_that_never_left_the_band():
    """The margin of a rising edge runs from where ready last fell, not from the start."""
    time = np.arange(0, 10e-6, STEP)
    ready = pulse(time, 4e-6, 5e-6, 1.0) + edge(time, 6e-6)
    assert measure.ready_margin(time, np.full_like(time, 1.2), ready) == pytest.approx(1e-6, abs=STEP)


@pytest.mark.parametrize("first, second", [(0.060, -0.090), (-0.090, 0.060)])
def test_reset_excursion_keeps_to_its_window(tmp_path, first, second):
    """Both dips lie between dvdd's fall and ready; larger ones before the fall and after ready
    do not count."""
    wave = modes_wave()
    time = wave["time"]
    wave["vout"] += (pulse(time, 56e-6, 57e-6, 0.095) + pulse(time, 61e-6, 62e-6, first)
                     + pulse(time, 69e-6, 70e-6, second) + pulse(time, 74e-6, 75e-6, -0.099))
    figures = modes_figures(tmp_path, wave)
    assert figures["reset_excursion_mv"] == pytest.approx(90, abs=0.1)
    assert figures["excursion_mv"] == pytest.approx(99, abs=0.1)


def test_modes_without_a_ready_edge_fails(tmp_path):
    wave = modes_wave()
    wave["ready"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        modes_figures(tmp_path, wave)


def test_modes_without_ready_after_the_reset_fails(tmp_path):
    wave = modes_wave()
    wave["ready"][wave["time"] > 60e-6] = 0
    with pytest.raises(measure.MeasureError):
        modes_figures(tmp_path, wave)


def test_modes_release_before_dvdd_is_back_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        modes_figures(tmp_path, modes_wave(release_at=64.5e-6))


def test_modes_reset_after_the_loss_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        modes_figures(tmp_path, modes_wave(reset_at=59.5e-6))


def test_modes_without_the_loss_of_dvdd_fails(tmp_path):
    wave = modes_wave()
    wave["dvdd"] = np.full_like(wave["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        modes_figures(tmp_path, wave)


def test_modes_with_dvdd_falling_short_of_0_v_fails(tmp_path):
    wave = modes_wave()
    wave["dvdd"] = np.maximum(wave["dvdd"], 0.6)
    with pytest.raises(measure.MeasureError):
        modes_figures(tmp_path, wave)


def test_modes_without_en_req_at_the_start_fails(tmp_path):
    wave = modes_wave()
    wave["en_req"] = edge(wave["time"], 45e-6)
    with pytest.raises(measure.MeasureError):
        modes_figures(tmp_path, wave)


def test_modes_wake_up_below_code_3_fails(tmp_path):
    wave = modes_wave()
    wave["shed0"] = np.maximum(wave["shed0"], pulse(wave["time"], 46e-6, 47e-6, 1.0))
    with pytest.raises(measure.MeasureError):
        modes_figures(tmp_path, wave)


def test_modes_with_two_wake_ups_fails(tmp_path):
    wave = modes_wave()
    wave["en_req"] = wave["en_req"] - pulse(wave["time"], 10e-6, 11e-6, 1.0)
    with pytest.raises(measure.MeasureError):
        modes_figures(tmp_path, wave)


def test_modes_missing_or_garbled_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "modes_function"]) == 1
    wave = modes_wave()
    del wave["rst_n"]
    write(tmp_path / "modes_function.txt", **wave)
    assert measure.main(["measure.py", "modes_function"]) == 1
    path = tmp_path / "modes_function.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["measure.py", "modes_function"]) == 1


# the sequence the figures stand for

def test_modes_without_code_0_fails(tmp_path):
    wave = modes_wave()
    for name in ("shed0", "shed1", "shed2"):
        wave[name] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="never reached 0"):
        modes_figures(tmp_path, wave)


def test_modes_without_the_return_to_code_3_fails(tmp_path):
    wave = modes_wave()
    for name in ("shed0", "shed1", "shed2"):
        wave[name] = pulse(wave["time"], 17e-6, 40e-6, 1.0)
    with pytest.raises(measure.MeasureError, match="came back to 3"):
        modes_figures(tmp_path, wave)


def test_modes_with_the_step_at_code_0_fails(tmp_path):
    wave = modes_wave()
    for name in ("shed0", "shed1", "shed2"):
        wave[name] = pulse(wave["time"], 17e-6, 24e-6, 1.0) + pulse(wave["time"], 33e-6, 34e-6, 1.0)
    with pytest.raises(measure.MeasureError, match="code 3"):
        modes_figures(tmp_path, wave)


@pytest.mark.parametrize("height", [0.0, 4.5e-3])
def test_modes_without_a_full_step_fails(tmp_path, height):
    wave = modes_wave()
    wave["step"] = ramp(wave["time"], 29e-6, 30e-6, height) - ramp(wave["time"], 35e-6, 36e-6, height)
    with pytest.raises(measure.MeasureError, match="load step"):
        modes_figures(tmp_path, wave)


def test_modes_with_the_step_outside_ready_fails(tmp_path):
    wave = modes_wave()
    time = wave["time"]
    wave["step"] = ramp(time, 37e-6, 38e-6, 9e-3) - ramp(time, 41e-6, 42e-6, 9e-3)
    with pytest.raises(measure.MeasureError, match="ready is low"):
        modes_figures(tmp_path, wave)


def test_modes_without_a_power_down_fails(tmp_path):
    wave = modes_wave()
    wave["pd"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="pd never rises"):
        modes_figures(tmp_path, wave)


def test_modes_without_the_step_column_fails(tmp_path):
    wave = modes_wave()
    del wave["step"]
    with pytest.raises(measure.MeasureError, match="no column step"):
        modes_figures(tmp_path, wave)



def test_reset_window_starts_where_dvdd_starts_to_fall(tmp_path):
    """dvdd falls from 59 us; a dip on the sample at 59 us, before the 99% crossing at 59.01 us,
    still counts."""
    wave = modes_wave()
    time = wave["time"]
    assert measure.fall_start(time, wave["dvdd"]) == pytest.approx(59e-6, abs=STEP / 2)
    wave["vout"] += pulse(time, 59e-6 - STEP / 2, 59e-6 + STEP / 2, -0.070)
    assert modes_figures(tmp_path, wave)["reset_excursion_mv"] == pytest.approx(70, abs=0.1)
