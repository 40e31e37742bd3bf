#!/usr/bin/env python3
"""Time-domain figures of the LDO benches, read from the waveform each deck writes."""
import os
import sys
from pathlib import Path

import numpy as np

VREF = 1.2


class MeasureError(Exception):
    pass


def read_waveform(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {' '.join(missing)} in {' '.join(header)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, header.index(name)] for name in names}


def window(time, start, stop):
    selected = (time >= start) & (time < stop)
    if np.count_nonzero(selected) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than two samples")
    return selected


def ramp_end(time, supply, share=0.999):
    """First time the input reaches its final value."""
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the input never rises")
    return float(time[np.argmax(supply >= share * final)])


def edges(time, current, share=0.5):
    """Rising and falling crossings of half the step's height."""
    level = current.min() + share * (current.max() - current.min())
    if current.max() - current.min() <= 0:
        raise MeasureError("the load step never moves")
    above = current >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise MeasureError("expected one rising and one falling load edge")
    return rises[0], falls[0]


def settle_time(time, signal, start, stop, band, final=None, tail=0.5e-6):
    """Time from START until SIGNAL stays within BAND of its final value, inside [START, STOP).

    The final value is the mean over the last TAIL seconds of the window unless given.
    A signal that never leaves the band settles at once (0)."""
    inside = window(time, start, stop)
    t, v = time[inside], signal[inside]
    if final is None:
        final = float(np.mean(v[t >= stop - tail]))
    outside = np.abs(v - final) > band
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(t) - 1:
        return float(stop - start)
    # interpolate the last exit from the band
    error0, error1 = abs(v[last] - final) - band, abs(v[last + 1] - final) - band
    crossing = t[last] + (t[last + 1] - t[last]) * error0 / (error0 - error1)
    return float(crossing - start)


RUNNING_BAND = 0.1


def regulating(vout):
    """Mean of VOUT, which must lie within RUNNING_BAND of 1.2 V: a dead or held-off output would
    otherwise show no droop at all. The band is the operating-point state check's."""
    level = float(np.mean(vout))
    if abs(level - VREF) > RUNNING_BAND:
        raise MeasureError(f"the output is at {level:.3f} V before the change, not regulating")
    return level


def step_figures(time, vout, step):
    """Droop, recovery and release overshoot of a load step and its release."""
    rise, _ = edges(time, step)
    height = step.max() - step.min()
    rise_start = float(time[np.argmax(step > step.min() + 1e-3 * height)])
    top = rise + int(np.argmax(step[rise:] >= step.max() - 1e-3 * height))
    fall_start = float(time[top + int(np.argmax(step[top:] < step.max() - 1e-3 * height))])
    before = window(time, rise_start - 1e-6, rise_start)
    baseline = regulating(vout[before])
    loaded = window(time, rise_start, fall_start)
    droop = baseline - float(vout[loaded].min())
    recovery = settle_time(time, vout, rise_start, fall_start, 0.01)
    released = time >= fall_start
    overshoot = float(vout[released].max()) - baseline
    return {"droop_mv": 1e3 * droop, "settle_us": 1e6 * recovery, "release_mv": 1e3 * overshoot}


def excursion(time, vout, start):
    """Largest distance of the output from 1.2 V from START to the end."""
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("nothing after the start-up window")
    return float(np.max(np.abs(vout[after] - VREF)))


def lowest_in_ramp(time, vout, supply):
    return float(vout[time <= ramp_end(time, supply)].min())


# Benches

STARTUP_WINDOW = 20e-6
STARTUP_BAND = 0.02


def function(path):
    time, wave = read_waveform(path, ["vout", "supply", "step"])
    settled = ramp_end(time, wave["supply"]) + STARTUP_WINDOW
    return {"excursion_mv": 1e3 * excursion(time, wave["vout"], settled),
            "ramp_min_v": lowest_in_ramp(time, wave["vout"], wave["supply"])}


def load_step(path):
    time, wave = read_waveform(path, ["vout", "step"])
    return step_figures(time, wave["vout"], wave["step"])


def startup(path):
    time, wave = read_waveform(path, ["vout", "supply"])
    ramp = ramp_end(time, wave["supply"])
    final = float(np.mean(wave["vout"][window(time, time[-1] - 1e-6, time[-1] + 1e-12)]))
    settle = settle_time(time, wave["vout"], ramp, time[-1] + 1e-12, STARTUP_BAND * final, final)
    return {"settle_us": 1e6 * settle, "peak_v": float(wave["vout"].max()),
            "ramp_min_v": lowest_in_ramp(time, wave["vout"], wave["supply"])}


def bias_startup(path):
    time, wave = read_waveform(path, ["i_ptat", "supply"])
    ramp = ramp_end(time, wave["supply"])
    current = wave["i_ptat"]
    final = float(np.mean(current[window(time, time[-1] - 1e-6, time[-1] + 1e-12)]))
    if final <= 0:
        raise MeasureError("no PTAT current at the end")
    settle = settle_time(time, current, ramp, time[-1] + 1e-12, STARTUP_BAND * final, final)
    return {"settle_us": 1e6 * settle}


def code_change(path):
    """Largest distance of the output from its level before the first code step, to the end."""
    time, wave = read_waveform(path, ["vout", "code"])
    code = wave["code"]
    moved = np.flatnonzero(np.abs(code - code[0]) > 0.5)
    if moved.size == 0:
        raise MeasureError("the code never changes")
    if abs(code[-1] - code[0]) > 0.1 or code.min() > 0.1:
        raise MeasureError("the code does not step down to 0 and back")
    first = float(time[moved[0]])
    baseline = regulating(wave["vout"][window(time, first - 1e-6, first)])
    after = time >= first
    return {"excursion_mv": 1e3 * float(np.max(np.abs(wave["vout"][after] - baseline)))}


WAKE_BAND = 0.02
HELD_OFF = 0.1
BIAS_BAND = 0.1
OFF_SHARE = 0.01


def crossing(time, signal, level, after, rising=True):
    """First time from AFTER at which SIGNAL crosses LEVEL, interpolated between samples."""
    above = signal >= level
    steps = ~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:]
    found = np.flatnonzero(steps & (time[1:] > after))
    if not found.size:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    index = int(found[0])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def tail_mean(time, signal, tail=1e-6):
    return float(np.mean(signal[window(time, time[-1] - tail, time[-1] + 1e-12)]))


def value_at(time, signal, moment):
    return float(np.interp(moment, time, signal))


def running_time(time, source, start):
    """Time from START until the bias source net stays within BIAS_BAND of its settled value."""
    final = tail_mean(time, source)
    if final <= 0:
        raise MeasureError("no current in the bias at the end")
    return settle_time(time, source, start, time[-1] + 1e-12, BIAS_BAND * final, final)


def stopping_time(time, source, sleep, wake):
    """Time from SLEEP until the bias source net stays under OFF_SHARE of its running value."""
    running = float(np.mean(source[window(time, sleep - 1e-6, sleep)]))
    inside = window(time, sleep, wake)
    t, v = time[inside], source[inside]
    above = np.flatnonzero(v > OFF_SHARE * running)
    if not above.size:
        return 0.0
    if above[-1] == len(t) - 1:
        raise MeasureError("the bias still runs when pd falls again")
    return float(t[above[-1] + 1] - sleep)


def wake_figures(time, wave, wake):
    """Settling, peak and the bias_ok timing of a wake-up at WAKE (pd falling).

    The bias runs from the moment the voltage across its resistor string (the source net) stays
    within 10% of its settled value. bias_ok rises where it first crosses half the logic supply."""
    vout, bias_ok = wave["vout"], wave["bias_ok"]
    end = time[-1] + 1e-12
    final = tail_mean(time, vout)
    settle = settle_time(time, vout, wake, end, WAKE_BAND * final, final)
    running = wake + running_time(time, wave["source"], wake)
    level = 0.5 * float(wave["pd"].max())
    if bias_ok[-1] < level:
        raise MeasureError("bias_ok is low at the end")
    ok = crossing(time, bias_ok, level, wake)
    settled = wake + settle
    return {"settle_us": 1e6 * settle, "bias_us": 1e6 * (running - wake), "ok_us": 1e6 * (ok - wake),
            "ok_to_settled_us": 1e6 * (settled - ok),
            "bias_ok_delay_us": 1e6 * min(ok - running, settled - ok)}


def wakeup(path):
    time, wave = read_waveform(path, ["vout", "pd", "bias_ok", "source"])
    wake = crossing(time, wave["pd"], 0.5 * float(wave["pd"].max()), 0, rising=False)
    if value_at(time, wave["vout"], wake) > HELD_OFF:
        raise MeasureError("the output was not held off before pd fell")
    figures = wake_figures(time, wave, wake)
    figures["peak_v"] = float(wave["vout"].max())
    return figures


def rewake(path):
    time, wave = read_waveform(path, ["vout", "pd", "bias_ok", "source"])
    level = 0.5 * float(wave["pd"].max())
    sleep = crossing(time, wave["pd"], level, 0)
    wake = crossing(time, wave["pd"], level, sleep, rising=False)
    before = value_at(time, wave["vout"], sleep)
    if abs(before - VREF) > WAKE_BAND * VREF:
        raise MeasureError(f"the output is at {before:.3f} V, not settled, when pd rises")
    figures = wake_figures(time, wave, wake)
    figures["peak_v"] = float(wave["vout"][time >= sleep].max())
    figures["wake_v"] = value_at(time, wave["vout"], wake)
    figures["bias_off_us"] = 1e6 * stopping_time(time, wave["source"], sleep, wake)
    return figures


def fall_start(time, supply):
    """Start of a supply's first fall: the last sample still at its initial level before it
    crosses 99% of that level."""
    falling = crossing(time, supply, 0.99 * float(supply[0]), 0, rising=False)
    level = np.flatnonzero((time < falling) & (supply >= supply[0] - 1e-6))
    return float(time[level[-1]])


def dvdd_loss(path):
    time, wave = read_waveform(path, ["vout", "dvdd", "source"])
    loss = fall_start(time, wave["dvdd"])
    if value_at(time, wave["vout"], loss) > HELD_OFF:
        raise MeasureError("the output was not held off before dvdd fell")
    restart = settle_time(time, wave["vout"], loss, time[-1] + 1e-12, WAKE_BAND * VREF, VREF)
    running = loss + running_time(time, wave["source"], loss)
    return {"restart_us": 1e6 * restart, "bias_us": 1e6 * (running - loss),
            "peak_v": float(wave["vout"].max())}


# The whole circuit with its logic, whose requests and outputs the deck writes at 0 and 1 V

LOGIC_LEVEL = 0.5
READY_BAND = 0.02


def crossings(time, signal, level, rising=True):
    """Every crossing of LEVEL in one direction, interpolated between samples."""
    above = signal >= level
    steps = ~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:]
    index = np.flatnonzero(steps)
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def band_entry(time, vout, start, moment, band):
    """Time from which VOUT stays within BAND of 1.2 V up to MOMENT, searched from START.

    An output outside the band at MOMENT gives its first entry after MOMENT, or the end of the
    waveform if it never enters."""
    error = np.abs(vout - VREF) - band

    def entry(index):
        return float(time[index - 1] + (time[index] - time[index - 1])
                     * error[index - 1] / (error[index - 1] - error[index]))

    if value_at(time, error, moment) <= 0:
        outside = np.flatnonzero((time >= start) & (time < moment) & (error > 0))
        return start if not outside.size else entry(int(outside[-1]) + 1)
    inside = np.flatnonzero((time > moment) & (error <= 0))
    return float(time[-1]) if not inside.size else entry(int(inside[0]))


def ready_margin(time, vout, ready):
    """Least time, over every ready rising edge, from the output entering and staying within
    READY_BAND of 1.2 V up to ready rising. The search for each edge starts where ready last fell."""
    rises = crossings(time, ready, LOGIC_LEVEL)
    if not rises.size:
        raise MeasureError("ready never rises")
    falls = crossings(time, ready, LOGIC_LEVEL, rising=False)
    margins = []
    for rise in rises:
        earlier = falls[falls < rise]
        start = float(earlier[-1]) if earlier.size else float(time[0])
        margins.append(rise - band_entry(time, vout, start, rise, READY_BAND * VREF))
    return float(min(margins))


def ready_excursion(time, vout, ready):
    high = ready >= LOGIC_LEVEL
    if np.count_nonzero(high) < 2:
        raise MeasureError("ready is never high")
    return float(np.max(np.abs(vout[high] - VREF)))


def wake_time(time, en_req, ready, sheds):
    """en_req rising to ready rising at the one wake-up that en_req starts, which must run at
    code 3 (every shed low) until ready."""
    if en_req[0] < LOGIC_LEVEL:
        raise MeasureError("en_req is low at the start")
    wakes = crossings(time, en_req, LOGIC_LEVEL)
    if wakes.size != 1:
        raise MeasureError(f"expected one en_req rising edge, found {wakes.size}")
    wake = float(wakes[0])
    ready_rise = crossing(time, ready, LOGIC_LEVEL, wake)
    waking = window(time, wake, ready_rise)
    if max(float(shed[waking].max()) for shed in sheds) >= LOGIC_LEVEL:
        raise MeasureError("a shed control is high during the wake-up, which must run at code 3")
    return ready_rise - wake


def reset_window(time, dvdd, rst_n, ready):
    """From the start of dvdd's fall to ready rising after rst_n's release, with rst_n low from
    before the fall until dvdd is back."""
    supply = float(dvdd[0])
    if supply <= 0:
        raise MeasureError("dvdd is not present at the start")
    loss = fall_start(time, dvdd)
    if value_at(time, rst_n, loss) >= LOGIC_LEVEL:
        raise MeasureError("rst_n is not low when dvdd falls")
    release = crossing(time, rst_n, LOGIC_LEVEL, loss)
    if float(dvdd[window(time, loss, release)].min()) > 0.05 * supply:
        raise MeasureError("dvdd does not fall to 0 V")
    if value_at(time, dvdd, release) < 0.99 * supply:
        raise MeasureError("rst_n is released before dvdd is back")
    return loss, crossing(time, ready, LOGIC_LEVEL, release)


# the load step the sequence must hold while ready is high: 1 to 10 mA
LEAST_STEP = 8e-3


def check_sequence(time, wave):
    """Fail unless the run went through the sequence its figures stand for: code 0 reached and
    left for code 3 while ready was high, the whole load step at code 3 with ready high, and a
    power-down between en_req's fall and its return."""
    ready = wave["ready"] >= LOGIC_LEVEL
    sheds = np.array([wave[name] >= LOGIC_LEVEL for name in ("shed0", "shed1", "shed2")])
    step = wave["step"]
    if float(step.max()) < LEAST_STEP:
        raise MeasureError(f"the load step reaches only {1e3 * float(step.max()):.3g} mA above the static load")
    loaded = step > 0.01 * float(step.max())
    step_start = float(time[np.flatnonzero(loaded)[0]])

    code0 = np.flatnonzero(ready & sheds.all(axis=0) & (time < step_start))
    if not code0.size:
        raise MeasureError("the code never reached 0 while ready was high before the load step")
    back = (time > time[code0[0]]) & (time < step_start) & ready & ~sheds.any(axis=0)
    if not np.any(back):
        raise MeasureError("the code never came back to 3 between code 0 and the load step")
    if not np.all(ready[loaded]):
        raise MeasureError("ready is low during part of the load step")
    if np.any(sheds[:, loaded]):
        raise MeasureError("the load step does not run at code 3")

    falls = crossings(time, wave["en_req"], LOGIC_LEVEL, rising=False)
    rises = crossings(time, wave["en_req"], LOGIC_LEVEL)
    if falls.size != 1 or rises.size != 1 or rises[0] < falls[0]:
        raise MeasureError("en_req does not fall once and return")
    asleep = (time > falls[0]) & (time < rises[0])
    if not np.any(wave["pd"][asleep] >= LOGIC_LEVEL):
        raise MeasureError("pd never rises while en_req is low")


def modes_function(path):
    names = ["vout", "dvdd", "rst_n", "en_req", "ready", "pd", "shed0", "shed1", "shed2", "step"]
    time, wave = read_waveform(path, names)
    check_sequence(time, wave)
    vout, ready = wave["vout"], wave["ready"]
    sheds = [wave["shed0"], wave["shed1"], wave["shed2"]]
    loss, woken = reset_window(time, wave["dvdd"], wave["rst_n"], ready)
    through_reset = window(time, loss, woken)
    return {"excursion_mv": 1e3 * ready_excursion(time, vout, ready),
            "ready_margin_us": 1e6 * ready_margin(time, vout, ready),
            "ready_us": 1e6 * wake_time(time, wave["en_req"], ready, sheds),
            "reset_excursion_mv": 1e3 * float(np.max(np.abs(vout[through_reset] - VREF)))}


def report(figures):
    """Figures as the sign-off reads them, one 'name = value' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


BENCHES = {"function": function, "load_step": load_step, "startup": startup,
           "bias_startup": bias_startup, "code_change": code_change, "wakeup": wakeup,
           "rewake": rewake, "dvdd_loss": dvdd_loss, "modes_function": modes_function}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder / f"{argv[1]}.txt")
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
