"""Model bench: block runs of the channel, the fit, the model against the transistors' 50 uA phase, and the residual
electrode voltage of a thousand pulses of the fitted model.

Run by signoff as a command bench at each corner, in the project's root.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fit

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "prastim.osdi"
R1_NOMINAL = 25e3
MIRROR_GAIN = 5
NAMED = 50e-6
DAC_LINES = " ".join([f"dt{k}" for k in range(15)] + [f"db{j}" for j in range(4)])
DAC_CODES = range(25, 251, 25)
SUPPLIES = (1.62, 1.8, 1.98)
WAKE_AT = 20e-6
WAKE_STOP = 60e-6
SHORT_SPAN = 0.2

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


class SimulationError(Exception):
    """A block or model run that did not finish or left no record."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def channel(netlist):
    """The channel subcircuit without its include of the core, which the netlist holds as signoff simulates it."""
    if ".subckt core " not in netlist.read_text(errors="replace").lower():
        raise SimulationError(f"{netlist} holds no core")
    lines = (ROOT / "spice" / "channel.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def phase_stimulus(vdd):
    return f"""vsupply vdd 0 pwl(0 0 10u {vdd})
vphc phc_src 0 pwl(0 0 20u 0 20.002u {vdd} 220u {vdd} 220.002u 0)
vpha pha_src 0 0

* electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n
"""


def transistor_deck(title, header, netlist, body, control, drive=None):
    drive = drive or f".include {ROOT}/benches/drive.spice"
    return f"""{title}
.include {header}
.include {netlist}
{channel(netlist)}
.include {ROOT}/benches/replica.spice
.include {ROOT}/benches/dac_off.spice
{drive}

{body}
.control
set num_threads=1
{control}
.endc
.end
"""


# the current is compared at the 0.01 % level
TOLERANCE = ".option reltol=1e-4"

# Staircases of held levels in a transient stand in for dc sweeps, which needed gmin stepping at almost every point
# with the kit's models and took minutes at each corner. Each level is read 5 us after its step.
HOLD = 10e-6


def staircase(levels):
    """PWL points of levels held HOLD apart, stepping halfway between reads, and the time of the last read."""
    points = [f"0 {levels[0]:.9g}"]
    for number, level in enumerate(levels[1:], 1):
        step = (number - 0.5) * HOLD
        points += [f"{step:.9g} {levels[number - 1]:.9g}", f"{step + 100e-9:.9g} {level:.9g}"]
    return "pwl " + " ".join(points), (len(levels) - 1) * HOLD


def read_levels(stop):
    """Transient to the last read, then the record at the reads alone."""
    return f"tran {HOLD:g} {stop:.9g} 0 0.5u\nlinearize"


def gain_deck(header, netlist):
    named, stop = staircase([10e-6 + 5e-6 * number for number in range(19)])
    control = []
    for number, supply in enumerate(SUPPLIES, 1):
        control += [f"alter vsupply dc = {supply}", read_levels(stop),
                    f"wrdata gain_{number}.dat v(vin_src) i(vsense) v(vdd)"]
    body = f"""{TOLERANCE}

* named output current in 5 uA steps from 10 to 100 uA, with vin following it through the replica
vnamed named_current 0 {named}
bvlinear vin_src 0 v = v(named_current) / {MIRROR_GAIN} * 0.5 / abs(i(vreplica))

vsupply vdd 0 {SUPPLIES[0]}
bphc phc_src 0 v = v(vdd)
vpha pha_src 0 0

* electrode held at a mid-phase voltage
vsense ela ela_s 0
velectrode elb ela_s {fit.HELD}
"""
    return transistor_deck("gain: vin in held steps at a held electrode voltage and three supplies", header, netlist,
                           body, "save i(vsense) v(vin_src) v(vdd)\n" + "\n".join(control))


def dac_drive(code, bits=None):
    """The channel awake with SEL high, its code held from the node code, or stepped by the given bit sources."""
    source = bits or f"""vcode code 0 {code}
xcode code vdd {DAC_LINES} dac_code"""
    return f"""iref vdd iref 1u
vinput vin 0 0
xbphc phc_src 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_src 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2
xbwake vdd 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
xbshort 0 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xbsel vdd 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
.include {ROOT}/benches/dac_code.spice
{source}
xchannel vdd 0 vin iref phc pha ela elb wake short compl sel {DAC_LINES} channel
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1
"""


def dac_steps(codes):
    """Bit sources that step the code through codes together, so the decoder sees each step as one edge, and the time
    of the last read. A code node that ramped from one code to the next would pass every code between."""
    lines = []
    for bit in range(8):
        levels, stop = staircase([code >> bit & 1 for code in codes])
        lines += [f"vlevel{bit} level{bit} 0 {levels}", f"bbit{bit} b{bit} 0 v = v(vdd) * v(level{bit})"]
    weights = " + ".join(f"{1 << bit} * v(level{bit})" for bit in range(8))
    lines += [f"bcode code 0 v = {weights}", f"xdecoder {' '.join(f'b{bit}' for bit in range(8))} vdd {DAC_LINES} dac_decoder"]
    return "\n".join(lines), stop


def dac_gain_deck(header, netlist):
    bits, stop = dac_steps(list(DAC_CODES))
    control = []
    for number, supply in enumerate(SUPPLIES, 1):
        control += [f"alter vsupply dc = {supply}", read_levels(stop),
                    f"wrdata dac_{number}.dat v(code) i(vsense) v(vdd)"]
    body = f"""{TOLERANCE}
vsupply vdd 0 {SUPPLIES[0]}
bphc phc_src 0 v = v(vdd)
vpha pha_src 0 0

* electrode held at a mid-phase voltage
vsense ela ela_s 0
velectrode elb ela_s {fit.HELD}
"""
    return transistor_deck("dac: the DAC code in held steps at a held electrode voltage and three supplies", header,
                           netlist, body, "save i(vsense) v(code) v(vdd)\n" + "\n".join(control),
                           dac_drive(None, bits))


def compliance_deck(header, netlist, vdd):
    electrode, stop = staircase([0.02 * number for number in range(int(vdd / 0.02) + 1)])
    body = f"""{TOLERANCE}
bvinput vin_src 0 v = 100e-6 / {MIRROR_GAIN} * 0.5 / abs(i(vreplica))

vsupply vdd 0 {vdd}
vphc phc_src 0 {vdd}
vpha pha_src 0 0

* electrode voltage from ELB down to ELA in 20 mV steps, cathodic phase
vsense ela ela_s 0
velectrode elb ela_s {electrode}
"""
    control = f"""save i(vsense) v(vdd) v(ela) v(elb)
{read_levels(stop)}

* records against the electrode voltage
let electrode = v(elb) - v(ela)
setscale electrode
wrdata compliance.dat i(vsense) v(vdd)"""
    return transistor_deck("compliance: electrode voltage in held steps at 100 uA", header, netlist, body, control)


def phase_deck(header, netlist, vdd):
    body = f"""* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear
bvinput vin_src 0 v = {NAMED} / {MIRROR_GAIN} * 0.5 / abs(i(vreplica))

{phase_stimulus(vdd)}"""
    control = """save i(vsense) v(phc) v(vdd) v(vin_src)
tran 50n 225u 0 500n
wrdata phase.dat i(vsense) v(phc) v(vdd) v(vin_src)"""
    return transistor_deck(f"phase: the transistors' {NAMED * 1e6:g} uA phase", header, netlist, body, control)


def dac_phase_deck(header, netlist, vdd):
    body = f"""* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

{phase_stimulus(vdd)}"""
    control = """save i(vsense) v(phc) v(vdd) v(code)
tran 50n 225u 0 500n
wrdata phase_dac.dat i(vsense) v(phc) v(vdd) v(code)"""
    return transistor_deck(f"phase_dac: the transistors' phase at code {fit.DAC_CODE} with SEL high", header, netlist,
                           body, control, dac_drive(fit.DAC_CODE))


def drive(wake, short):
    """The channel driven as in drive.spice, with WAKE and SHORT buffered from the given nodes."""
    return f"""iref vdd iref 1u
rinput vin_src vin 10k
rphc phc_src phc_in 1k
rpha pha_src pha_in 1k
rwake {wake} wake_in 1k
rshort {short} short_in 1k
xbphc phc_in 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_in 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2
xbwake wake_in 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
xbshort short_in 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xdac_off vdd 0 dac_off dac_off
xchannel vdd 0 vin iref phc pha ela elb wake short compl {' '.join(['dac_off'] * 20)} channel
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1
"""


def wake_deck(header, netlist, vdd):
    body = f"""* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear
bvinput vin_src 0 v = {NAMED} / {MIRROR_GAIN} * 0.5 / abs(i(vreplica))

* a cathodic phase held on while the channel sleeps, then woken at {1e6 * WAKE_AT:g} us
vsupply vdd 0 pwl(0 0 10u {vdd})
vwake wake_src 0 pwl(0 0 {WAKE_AT} 0 {WAKE_AT + 2e-9} {vdd})
vphc phc_src 0 {vdd}
vpha pha_src 0 0

* electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n
"""
    control = f"""save i(vsense) v(wake) v(vdd)
tran 20n {WAKE_STOP} 0 100n
wrdata wake.dat i(vsense) v(wake) v(vdd)"""
    return transistor_deck("wake: a held cathodic phase as the channel wakes", header, netlist, body, control,
                           drive("wake_src", "0"))


def short_deck(header, netlist, vdd):
    body = f"""{TOLERANCE}
vinput vin_src 0 0

* asleep, both phases off and SHORT on
vsupply vdd 0 {vdd}
vphc phc_src 0 0
vpha pha_src 0 0

* both electrode terminals forced together, each through a meter of its own
vsense_a ela electrode 0
vsense_b elb electrode 0
velectrode electrode 0 {vdd}
"""
    control = f"""save i(vsense_a) i(vsense_b) v(vdd)
dc velectrode {vdd - SHORT_SPAN:.6g} {vdd:.6g} 0.005
wrdata short.dat i(vsense_a) i(vsense_b) v(vdd)"""
    return transistor_deck("short: SHORT closing both VDD-side gates of a sleeping channel", header, netlist, body,
                           control, drive("0", "vdd"))


def model_card(parameters):
    names = ("g", "vos", "a", "g_dac", "a_dac", "vknee", "vsoft", "tau", "tau_wake", "rshort")
    values = " ".join(f"{name}={parameters[name]:.8g}" for name in names)
    return f".model stimulator prastim {values}"


def dac_pins(code):
    """SEL and the DAC lines of the model tied to the rails for a code; code None leaves SEL low and every line low."""
    if code is None:
        return "0 " + " ".join(["0"] * 19)
    upper, lower = divmod(code, 16)
    lines = ["vdd" if segment < upper else "0" for segment in range(15)]
    lines += ["vdd" if lower >> bit & 1 else "0" for bit in range(4)]
    return "vdd " + " ".join(lines)


def model_deck(parameters, vdd, temp, vin, code=None, name="model"):
    return f"""{name}: the fitted model in the same phase
.temp {temp}
{model_card(parameters)}
.option method=gear

vinput vin_src 0 {vin:.9g}
rinput vin_src vin 10k
{phase_stimulus(vdd)}
nstimulator ela elb vin vdd 0 phc_src pha_src vdd 0 {dac_pins(code)} stimulator

.control
set num_threads=1
pre_osdi {OSDI}
save i(vsense) v(phc_src) v(vdd) v(vin_src)
tran 50n 225u 0 500n
wrdata {name}.dat i(vsense) v(phc_src) v(vdd) v(vin_src)
.endc
.end
"""


def simulate(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    problems = [line for line in log.read_text(errors="replace").splitlines()
                if line.lower().startswith("error") or "aborted" in line.lower() or "too small" in line.lower()]
    if result.returncode != 0 or problems:
        raise SimulationError(f"{name} failed (exit {result.returncode}): {(problems or ['see ' + str(log)])[0]}")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise SimulationError(f"{name} wrote no {output}, see {log}")


def run():
    folder, header, netlist, vdd, temp = environment()
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing: make build compiles the model")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # block runs
    gain_outputs = [f"gain_{number}.dat" for number in range(1, len(SUPPLIES) + 1)]
    simulate(folder, "gain", gain_deck(header, netlist), gain_outputs)
    simulate(folder, "dac", dac_gain_deck(header, netlist), [f"dac_{number}.dat" for number in range(1, len(SUPPLIES) + 1)])
    simulate(folder, "compliance", compliance_deck(header, netlist, vdd), ["compliance.dat"])
    simulate(folder, "phase", phase_deck(header, netlist, vdd), ["phase.dat"])
    simulate(folder, "phase_dac", dac_phase_deck(header, netlist, vdd), ["phase_dac.dat"])
    simulate(folder, "wake", wake_deck(header, netlist, vdd), ["wake.dat"])
    simulate(folder, "short", short_deck(header, netlist, vdd), ["short.dat"])

    # fit
    parameters = fit.fit_folder(folder, fit.HELD, fit.WINDOW)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    (folder / "prastim.model").write_text(model_card(parameters) + "\n")

    # model against transistors
    time, columns = fit.read_table(folder / "phase.dat", fit.PHASE_COLUMNS)
    transistor = fit.window_mean(time, columns["current"], *fit.WINDOW)
    vin = float(np.median(columns["vin"]))
    simulate(folder, "model", model_deck(parameters, vdd, temp, vin), ["model.dat"])
    time, columns = fit.read_table(folder / "model.dat", fit.PHASE_COLUMNS)
    model = fit.window_mean(time, columns["current"], *fit.WINDOW)

    # the same with SEL high at the DAC's code
    time, columns = fit.read_table(folder / "phase_dac.dat", fit.DAC_PHASE_COLUMNS)
    transistor_dac = fit.window_mean(time, columns["current"], *fit.WINDOW)
    simulate(folder, "model_dac", model_deck(parameters, vdd, temp, 0.0, fit.DAC_CODE, "model_dac"), ["model_dac.dat"])
    time, columns = fit.read_table(folder / "model_dac.dat", fit.PHASE_COLUMNS)
    model_dac = fit.window_mean(time, columns["current"], *fit.WINDOW)

    # a thousand pulses of the fitted model, without and with recovery; residual builds its deck from this module,
    # so it is imported here rather than at the top
    from . import residual
    values, _ = residual.record(folder / "residual", parameters, vdd, temp, vin)
    recorded = residual.figures(values)

    return {
        "agreement_pct": 100 * abs(model / transistor - 1),
        "transistor_ua": -1e6 * transistor,
        "model_ua": -1e6 * model,
        "vin_v": vin,
        "g_us": 1e6 * parameters["g"],
        "gain_deviation_pct": 100 * abs(parameters["g"] * R1_NOMINAL / MIRROR_GAIN - 1),
        "vos_mv": 1e3 * parameters["vos"],
        "agreement_dac_pct": 100 * abs(model_dac / transistor_dac - 1),
        "transistor_dac_ua": -1e6 * transistor_dac,
        "model_dac_ua": -1e6 * model_dac,
        "g_dac_na": 1e9 * parameters["g_dac"],
        "a_dac_pct_per_v": 100 * parameters["a_dac"],
        "a_pct_per_v": 100 * parameters["a"],
        "vknee_v": parameters["vknee"],
        "vsoft_mv": 1e3 * parameters["vsoft"],
        "tau_ns": 1e9 * parameters["tau"],
        "tau_wake_us": 1e6 * parameters["tau_wake"],
        "rshort_ohm": parameters["rshort"],
        "residual_mv": recorded["residual_mv"],
        "residual_recovery_mv": recorded["residual_recovery_mv"],
    }


def main():
    try:
        figures = run()
    except (SimulationError, fit.FitError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
