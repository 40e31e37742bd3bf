#!/usr/bin/env python3
"""Model bench: block simulations, the loop model, and the transistor loop gain at the row's load."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

# Run by hand, the bench finds the system python3 first, which lacks the model's packages.
try:
    import control  # noqa: F401
    import scipy  # noqa: F401
except ImportError as missing:
    sys.exit(f"model bench: {missing}. Run make venv and put build/venv/bin first on PATH "
             "(export PATH=$PWD/build/venv/bin:$PATH) before signoff sim")

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import ldo_model  # noqa: E402
from measure import MeasureError, report, step_figures  # noqa: E402

# a row's at sets the code; with none the bench runs the design's code 3 (every control low)
DEFAULT_CODE = 3


def agreement(model_ugf, model_pm, ugf, pm):
    """Distances of the model from the transistors, as magnitudes."""
    return {"ugf_error_pct": 100 * abs(model_ugf - ugf) / ugf, "pm_error_deg": abs(model_pm - pm)}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"{name} is not set; the model bench runs under signoff")
    return value


def load_tag(load):
    """Figure-name tag of a load point: 1ma, 10ma, 0p5ma."""
    return f"{load * 1e3:g}ma".replace(".", "p")


def run_code():
    text = os.environ.get("SIGNOFF_CODE", str(DEFAULT_CODE))
    try:
        code = float(text)
    except ValueError:
        raise blocks.BlockError(f"unreadable load-range code {text!r}") from None
    if code not in blocks.CODE_LOADS:
        raise blocks.BlockError(f"no load-range code {text}")
    return int(code)


def block_parameters(header, netlist, folder, vdd, vref, bias="ptat", code=DEFAULT_CODE):
    loads = blocks.CODE_LOADS[code]
    output = blocks.run(blocks.pass_deck(header, netlist, vdd, vref, loads), folder, "pass_stage")
    stages = blocks.pass_stages(output, loads)
    gates = [stage.gate for stage in stages]
    output = blocks.run(blocks.amplifier_deck(header, netlist, vdd, vref, gates, bias, code), folder,
                        f"error_amp_{bias}")
    return blocks.amplifiers(output, gates, code), stages


def step(amplifiers, stages, vref, low, high):
    """Figures of the model's own load step from LOW to HIGH and back."""
    time, vout, load = ldo_model.load_step(amplifiers[0], stages, low=low, high=high, vref=vref)
    try:
        return step_figures(time, vout, load)
    except MeasureError as error:
        raise blocks.BlockError(f"model load step to {high * 1e3:g} mA: {error}") from None


def model_figures(amplifiers, stages, vref, loads):
    figures = {}
    for amp, stage, load in zip(amplifiers, stages, loads):
        ugf, pm = ldo_model.margins(ldo_model.loop_gain(amp, stage))
        figures[f"model_ugf_{load_tag(load)}_mhz"] = ugf / 1e6
        figures[f"model_pm_{load_tag(load)}_deg"] = pm

    # the droop run holds the amplifier of the lightest point, whose gate it starts from
    step_run = step(amplifiers, stages, vref, loads[0], loads[-1])
    figures.update({f"model_{name}": value for name, value in step_run.items()})
    return figures


def step_droops(amplifiers, stages, vref, loads):
    """Droop of the steps from the lightest load to each heavier load point."""
    return {f"model_droop_{load_tag(high)}_mv": step(amplifiers, stages, vref, loads[0], high)["droop_mv"]
            for high in loads[1:]}


def compared_load(loads):
    """The row's load, which must be one of the code's load points."""
    load = float(environment("SIGNOFF_ILOAD"))
    for point in loads:
        if abs(load - point) <= 0.01 * point:
            return point
    raise blocks.BlockError(f"the transistor loop gain is compared at a load point of the code "
                            f"({', '.join(load_tag(point) for point in loads)}), not at {load:g} A")


def parameter_figures(amplifiers, stages, loads):
    amp = amplifiers[0]
    figures = {"gm_ea_us": 1e6 * amp.gm_ea, "tail_ua": 1e6 * amp.tail, "n_pair": amp.n_pair,
               "r1_mohm": 1e-6 * amp.r1, "c_amp_pf": 1e12 * amp.c_out,
               "mirror_pole_mhz": 1e-6 * amp.mirror_pole, "gm_zero_mhz": 1e-6 * amp.zero}
    for stage, load in zip(stages, loads):
        tag = load_tag(load)
        figures[f"gm_p_{tag}_ms"] = 1e3 * stage.gm_p
        figures[f"gds_p_{tag}_us"] = 1e6 * stage.gds_p
        figures[f"c_gs_{tag}_pf"] = 1e12 * stage.c_gs
        figures[f"c_miller_{tag}_pf"] = 1e12 * stage.c_miller
        figures[f"c_drain_{tag}_pf"] = 1e12 * stage.c_drain
    return figures


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bias", choices=["ptat", "fixed"], default="ptat")
    parser.add_argument("--model-only", action="store_true",
                        help="skip the transistor loop gain and the comparison")
    parser.add_argument("--sweep", action="store_true",
                        help="also give the droop of the steps from 1 mA to every other load")
    args = parser.parse_args(argv[1:])
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        vref = float(environment("SIGNOFF_VREF"))

        code = run_code()
        loads = blocks.CODE_LOADS[code]
        compared = None if args.model_only else compared_load(loads)

        amplifiers, stages = block_parameters(header, netlist, folder, vdd, vref, args.bias, code)
        figures = parameter_figures(amplifiers, stages, loads)
        figures.update(model_figures(amplifiers, stages, vref, loads))
        if args.sweep:
            figures.update(step_droops(amplifiers, stages, vref, loads))

        if compared is not None:
            output = blocks.run(blocks.loop_gain_deck(header, netlist, code), folder, "loop_gain")
            ugf, pm = blocks.transistor_margins(output)
            tag = load_tag(compared)
            figures[f"transistor_ugf_{tag}_mhz"] = ugf / 1e6
            figures[f"transistor_pm_{tag}_deg"] = pm
            figures.update(agreement(figures[f"model_ugf_{tag}_mhz"] * 1e6, figures[f"model_pm_{tag}_deg"],
                                     ugf, pm))
    except (blocks.BlockError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
