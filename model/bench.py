#!/usr/bin/env python3
"""Model bench: block simulations, the loop model, and the transistor loop gain at 5 mA."""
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

COMPARED_LOAD = 5e-3


def agreement(model_ugf, model_pm, ugf, pm):
    """Distances of the model from the transistors, as magnitudes."""
    return {"ugf_error_pct": 100 * abs(model_ugf - ugf) / ugf, "pm_error_deg": abs(model_pm - pm)}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"{name} is not set; the model bench runs under signoff")
    return value


def block_parameters(header, netlist, folder, vdd, vref, bias="ptat"):
    output = blocks.run(blocks.pass_deck(header, netlist, vdd, vref), folder, "pass_stage")
    stages = blocks.pass_stages(output)
    gates = [stage.gate for stage in stages]
    output = blocks.run(blocks.amplifier_deck(header, netlist, vdd, vref, gates, bias), folder,
                        f"error_amp_{bias}")
    return blocks.amplifiers(output, gates), stages


def step(amplifiers, stages, vref, high):
    """Figures of the model's own load step from 1 mA to HIGH and back."""
    time, vout, load = ldo_model.load_step(amplifiers[0], stages, high=high, vref=vref)
    try:
        return step_figures(time, vout, load)
    except MeasureError as error:
        raise blocks.BlockError(f"model load step to {high * 1e3:g} mA: {error}") from None


def model_figures(amplifiers, stages, vref):
    figures = {}
    for amp, stage in zip(amplifiers, stages):
        ugf, pm = ldo_model.margins(ldo_model.loop_gain(amp, stage))
        tag = f"{round(stage.current * 1e3):d}ma"
        figures[f"model_ugf_{tag}_mhz"] = ugf / 1e6
        figures[f"model_pm_{tag}_deg"] = pm

    # the droop run holds the amplifier of the 1 mA point, whose gate it starts from
    figures.update({f"model_{name}": value for name, value in step(amplifiers, stages, vref, 10e-3).items()})
    return figures


def step_droops(amplifiers, stages, vref):
    """Droop of the steps from 1 mA to each higher load point."""
    return {f"model_droop_{round(high * 1e3):d}ma_mv": step(amplifiers, stages, vref, high)["droop_mv"]
            for high in blocks.LOADS[1:]}


def parameter_figures(amplifiers, stages):
    amp = amplifiers[0]
    figures = {"gm_ea_us": 1e6 * amp.gm_ea, "tail_ua": 1e6 * amp.tail, "n_pair": amp.n_pair,
               "r1_mohm": 1e-6 * amp.r1, "c_amp_pf": 1e12 * amp.c_out,
               "mirror_pole_mhz": 1e-6 * amp.mirror_pole, "gm_zero_mhz": 1e-6 * amp.zero}
    for stage in stages:
        tag = f"{round(stage.current * 1e3):d}ma"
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

        amplifiers, stages = block_parameters(header, netlist, folder, vdd, vref, args.bias)
        figures = parameter_figures(amplifiers, stages)
        figures.update(model_figures(amplifiers, stages, vref))
        if args.sweep:
            figures.update(step_droops(amplifiers, stages, vref))

        if not args.model_only:
            if float(environment("SIGNOFF_ILOAD")) != COMPARED_LOAD:
                raise blocks.BlockError("the transistor loop gain is compared at 5 mA only")
            output = blocks.run(blocks.loop_gain_deck(header, netlist), folder, "loop_gain")
            ugf, pm = blocks.transistor_margins(output)
            figures["transistor_ugf_5ma_mhz"] = ugf / 1e6
            figures["transistor_pm_5ma_deg"] = pm
            figures.update(agreement(figures["model_ugf_5ma_mhz"] * 1e6, figures["model_pm_5ma_deg"], ugf, pm))
    except (blocks.BlockError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
