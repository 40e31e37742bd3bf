"""Block simulations that give the loop model its parameters, run through ngspice."""
import re
import subprocess
from pathlib import Path

import numpy as np

from ldo_model import Amplifier, PassStage, fit_transadmittance

ROOT = Path(__file__).resolve().parent.parent
# load points of each load-range code, from the lightest load of its range to the heaviest
CODE_LOADS = {3: [1e-3, 2e-3, 5e-3, 10e-3], 2: [0.5e-3, 1e-3, 2e-3, 5e-3],
              1: [0.2e-3, 0.5e-3, 1e-3, 2e-3], 0: [0.1e-3, 0.2e-3, 0.5e-3, 1e-3]}
LOADS = CODE_LOADS[3]
TAIL_UNITS = {3: 5, 2: 3, 1: 2, 0: 1}
BOLTZMANN_OVER_Q = 8.617333e-5
FIXED_BIAS = 5e-6
# a tail unit at the 1 uA floor of the bias branch, far above the zero-current state
LEAST_UNIT = 1e-6
# Newton from nodesets only: a fallback would hide a failed operating point and cost minutes.
# optran's first three words override noopiter, gminsteps and srcsteps, and its zero step
# deselects the transient op.
NEWTON = ".options itl1=1000 gminsteps=0 srcsteps=0\n"
NEWTON_CONTROL = "optran 1 0 0 0 1u 0"
FAILED_OP = """  if $sim_status <> 0
    echo "error: no Newton operating point"
    quit 1
  end
"""
FALLBACKS = ("gmin stepping", "source stepping", "Transient op")
# largest rppd string of the bias (44.4 squares at the wcs sheet, hot), the value that
# benches/running_state.spice takes, so 13.1 mV on its top means at least 1 uA in the branch
BIAS_RESISTOR = 13.1e3
# transadmittance fitted up to here, past the unity-gain frequency and the mirror pole
FIT_LIMIT = 30e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    pass


def run(deck, folder, name):
    """Run DECK in FOLDER/NAME with ngspice and return its output."""
    here = Path(folder) / name
    here.mkdir(parents=True, exist_ok=True)
    (here / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=here, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (here / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {here / (name + '.log')}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BlockError(f"{name}: {line.strip()}")
        if any(fallback in line for fallback in FALLBACKS):
            raise BlockError(f"{name}: Newton iteration failed and ngspice fell back ({line.strip()})")
    return output


def records(output, tag, fields):
    """Lines 'TAG key value key value ...' as dictionaries, every field present and finite."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) % 2 == 0:
            raise BlockError(f"garbled line: {line.strip()}")
        pairs = dict(zip(words[1::2], words[2::2]))
        missing = [field for field in fields if field not in pairs]
        if missing:
            raise BlockError(f"line '{line.strip()}' lacks {' '.join(missing)}")
        try:
            values = {field: float(pairs[field]) for field in fields}
        except ValueError:
            raise BlockError(f"unreadable number in: {line.strip()}") from None
        if not all(abs(value) < float("inf") for value in values.values()):
            raise BlockError(f"non-finite number in: {line.strip()}")
        found.append(values)
    return found


def head(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def port_run(driven, quiet, conductances=(), capacitances=()):
    """Control lines of one small ac run with DRIVEN at 1 V and QUIET at 0: each conductance is
    the real part of a source's current at 1 kHz, each capacitance its imaginary part at 1 MHz."""
    lines = [f"alter @{quiet}[acmag] = 0", f"alter @{driven}[acmag] = 1", "ac dec 1 1k 1meg"]
    lines += [f"let {name} = abs(real(i({source})[0]))" for name, source in conductances]
    lines += [f"let {name} = abs(imag(i({source})[3])) / (2 * pi * 1meg)" for name, source in capacitances]
    return "\n".join("  " + line for line in lines)


def tail_switches(code, vdd):
    """Gate levels of the tail groups on0..on2 (2, 1 and 1 units) at a load-range code."""
    if code not in TAIL_UNITS:
        raise BlockError(f"no load-range code {code}")
    # shed0 cuts the group of 2 below code 3, shed1 a unit below code 2, shed2 one below code 1
    return " ".join(f"{vdd if code > 2 - group else 0}" for group in range(3))


def amplifier_circuit(header, netlist, vdd, vref, gate, bias, code=3):
    if bias == "ptat":
        source = ("xbias vdd 0 nbias pbias 0 vdd ptat_bias\n"
                  "xstart vdd 0 nbias hold 0 vdd ok bias_startup\n"
                  "* start-up hold output, loaded like the pass gate\n"
                  "chold hold 0 6p\n"
                  "* the running state, from the values of benches/newton.spice\n"
                  f".nodeset v(nbias)=0.6 v(pbias)={vdd - 0.86:.3f} v(xbias.source)=0.05 "
                  f"v(xstart.sense)=0 v(xstart.hold)={vdd:.3f} v(hold)={vdd:.3f}\n"
                  f".nodeset v(xstart.c1)={vdd - 0.1:.3f} v(xstart.c2)={vdd - 0.22:.3f} "
                  f"v(xstart.c3)={vdd - 0.4:.3f}\n")
    elif bias == "fixed":
        source = ("* fixed bias for comparison: the diode M1 of ptat_bias fed from an ideal source\n"
                  f"ibias vdd nbias dc {FIXED_BIAS:g}\n"
                  "xdiode nbias nbias 0 0 sg13_hv_nmos w=240u l=2u ng=24\n"
                  ".nodeset v(nbias)=0.6\n")
    else:
        raise BlockError(f"unknown bias {bias}")
    switches = tail_switches(code, vdd).split()
    return f"""{head(header, netlist)}{NEWTON}
vsupply vdd 0 dc {vdd}
* the reference through the regulator benches' 1 kOhm
vreference reference 0 dc {vref}
rreference reference vref 1k
{source}vtailmeter amp_vss 0 0
xamp vdd amp_vss inp vref out nbias switch0 switch1 switch2 error_amp
von0 switch0 0 dc {switches[0]}
von1 switch1 0 dc {switches[1]}
von2 switch2 0 dc {switches[2]}
vinput inp 0 dc {vref} ac 0
vhold out 0 dc {gate:.6f} ac 0
bthermal thermal 0 v = {BOLTZMANN_OVER_Q} * (temper + 273.15)
.nodeset v(xamp.tail)={vref - 0.74:.3f} v(xamp.mirror)={vdd - 0.7:.3f}
"""


def amplifier_deck(header, netlist, vdd, vref, gates, bias="ptat", code=3):
    """Small-signal runs at each gate voltage, each from a Newton operating point."""
    check = "  let source_mv = 0\n  let sense_mv = 0\n"
    if bias == "ptat":
        check = f"""  let source_mv = 1e3 * v(xbias.source)
  let sense_mv = 1e3 * v(xstart.sense)
  if source_mv < {1e3 * BIAS_RESISTOR * 1e-6:g}
    echo "error: bias branch under 1 uA at gate $gate"
    quit 1
  end
  if sense_mv > 200
    echo "error: start-up sense still high at gate $gate"
    quit 1
  end
"""
    points = " ".join(f"{gate:.6f}" for gate in gates)
    return f"""* error_amp alone at its bias, output held at the pass gate's voltage
{amplifier_circuit(header, netlist, vdd, vref, gates[0], bias, code)}
.control
set num_threads=1
{NEWTON_CONTROL}
save all
foreach gate {points}
  alter @vhold[dc] = $gate
  op
{FAILED_OP}{check}  let tail = i(vtailmeter)
  let ut = v(thermal)
  set held = $curplot

  * transadmittance, ac on the positive input
  alter @vinput[acmag] = 1
  alter @vhold[acmag] = 0
  ac dec 5 1k {FIT_LIMIT:g}
  let gm_ea = abs(i(vhold)[0])
  let index = 0
  while index < length(frequency)
    let point_f = real(frequency[index])
    let point_re = real(i(vhold)[index])
    let point_im = imag(i(vhold)[index])
    echo "transadmittance gate $gate frequency $&point_f real $&point_re imaginary $&point_im"
    let index = index + 1
  end
  set driven = $curplot

  * output conductance and capacitance, ac on the held output
{port_run("vhold", "vinput", [("g_out", "vhold")], [("c_out", "vhold")])}
  let tail = {{$held}}.tail
  let ut = {{$held}}.ut
  let source_mv = {{$held}}.source_mv
  let sense_mv = {{$held}}.sense_mv
  let gm_ea = {{$driven}}.gm_ea
  echo "amplifier gate $gate gm_ea $&gm_ea tail $&tail g_out $&g_out c_out $&c_out ut $&ut source_mv $&source_mv sense_mv $&sense_mv"
end
.endc
.end
"""


def pass_deck(header, netlist, vdd, vref, loads=LOADS):
    currents = " ".join(f"{load:g}" for load in loads)
    return f"""* pass_stage alone, gate swept, output held at the reference
{head(header, netlist)}{NEWTON}
vsupply vdd 0 dc {vdd}
vgate gate 0 dc 0 ac 0
vhold out 0 dc {vref} ac 0
xpass vdd 0 gate out pass_stage

.control
set num_threads=1
{NEWTON_CONTROL}
dc vgate 0 {vdd} 1m
let current = i(vhold)
set swept = $curplot

foreach load {currents}
  setplot $swept
  meas dc gate_v when current=$load fall=1
  set gate_value = $&gate_v
  alter @vgate[dc] = $gate_value
  op
{FAILED_OP}  let current = i(vhold)
  set held = $curplot

  * gate drive: gm_p at 1 kHz, whole gate capacitance at 1 MHz
{port_run("vgate", "vhold", [("gm_p", "vhold")], [("c_gate", "vgate")])}
  set driven = $curplot

  * output drive: gds_p at 1 kHz, gate-to-output and whole output capacitance at 1 MHz
{port_run("vhold", "vgate", [("gds_p", "vhold")], [("c_miller", "vgate"), ("c_output", "vhold")])}
  let gm_p = {{$driven}}.gm_p
  let c_gate = {{$driven}}.c_gate
  let current = {{$held}}.current
  echo "pass load $load current $&current gate $gate_value gm_p $&gm_p gds_p $&gds_p c_gate $&c_gate c_miller $&c_miller c_output $&c_output"
end
.endc
.end
"""


AMPLIFIER_FIELDS = ["gate", "gm_ea", "tail", "g_out", "c_out", "ut", "source_mv", "sense_mv"]
TRANSADMITTANCE_FIELDS = ["gate", "frequency", "real", "imaginary"]
PASS_FIELDS = ["load", "current", "gate", "gm_p", "gds_p", "c_gate", "c_miller", "c_output"]


def pass_stages(output, loads=LOADS):
    found = records(output, "pass", PASS_FIELDS)
    if len(found) != len(loads):
        raise BlockError(f"pass_stage gave {len(found)} of {len(loads)} load points")
    stages = []
    for load, point in zip(loads, found):
        if abs(point["current"] - load) > 0.01 * load:
            raise BlockError(f"pass_stage carries {point['current']:g} A, not {load:g} A")
        stages.append(PassStage(current=point["current"], gate=point["gate"], gm_p=point["gm_p"],
                                gds_p=point["gds_p"], c_gs=point["c_gate"] - point["c_miller"],
                                c_miller=point["c_miller"],
                                c_drain=point["c_output"] - point["c_miller"]))
    return stages


def amplifiers(output, gates, code=3):
    found = records(output, "amplifier", AMPLIFIER_FIELDS)
    if len(found) != len(gates):
        raise BlockError(f"error_amp gave {len(found)} of {len(gates)} points")
    spectra = records(output, "transadmittance", TRANSADMITTANCE_FIELDS)
    result = []
    for point in found:
        if point["gm_ea"] <= 0 or point["g_out"] <= 0:
            raise BlockError(f"error_amp point without gain: {point}")
        if point["tail"] < LEAST_UNIT * TAIL_UNITS[code]:
            raise BlockError(f"error_amp tail of {point['tail']:g} A: the bias has not started")
        spectrum = [row for row in spectra if row["gate"] == point["gate"]]
        if len(spectrum) < 8:
            raise BlockError(f"error_amp at gate {point['gate']:g} V gave {len(spectrum)} transadmittance points")
        frequency = np.array([row["frequency"] for row in spectrum])
        admittance = np.array([complex(row["real"], row["imaginary"]) for row in spectrum])
        try:
            gm_ea, pole, zero = fit_transadmittance(frequency, admittance)
        except ValueError as error:
            raise BlockError(f"error_amp at gate {point['gate']:g} V: {error}") from None
        result.append(Amplifier(gm_ea=gm_ea, tail=point["tail"], r1=1 / point["g_out"],
                                c_out=point["c_out"], mirror_pole=pole, zero=zero,
                                thermal_voltage=point["ut"]))
    return result


def loop_gain_deck(header, netlist, code=3):
    """The transistor loop-gain bench, on the run's own blocks, at a load-range code."""
    text = (ROOT / "benches" / "loop_gain.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    if code not in TAIL_UNITS:
        raise BlockError(f"no load-range code {code}")
    body, end = body.rsplit(".end", 1)
    # the last .param wins, over the code=3 default of benches/controls.spice
    return (f"{title}\n{head(header, netlist)}.control\nset num_threads=1\n.endc\n{body}"
            f".param code={code}\n.end{end}")


def transistor_margins(output):
    values = {}
    for name in ("ugf_hz", "pm_deg"):
        match = re.search(rf"^\s*{name}\s*=\s*({NUMBER})", output, re.MULTILINE)
        if not match:
            raise BlockError(f"loop_gain printed no {name}")
        values[name] = float(match.group(1))
    return values["ugf_hz"], values["pm_deg"]
