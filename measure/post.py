"""Post-processing of the bench records: python3 -m measure.post BENCH [options], run in the bench's run folder."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, dac
from .linearity import inl_pct
from .loop import phase_margin, read_points, worst
from .netlist import read_deck, transistors
from .pulse import biphasic, crossings, function_error_pct, integral, net_charge_pct, phase_window, recovery_window
from .settling import edge_charge, edge_time, rise_figures
from .stress import SUBSTRATE_PNP_GAIN, junction_charge, node_voltages, peak_stress, voltage
from .waveform import read_point, read_raw, read_wrdata

R1_NOMINAL = 25e3
MIRROR_GAIN = 5


def record(folder, name, columns):
    return read_wrdata(Path(folder) / name, columns)


PULSE_COLUMNS = ["current", "ela", "elb", "phc", "pha", "vin", "clock", "short"]


def logic_clock_edges(log):
    """Times in seconds of the rising clock edges that the co-simulated sequencer printed into the deck's log."""
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file; the deck's log is needed for the sequencer's clock edges")
    return np.array([float(time) * 1e-9 for time in
                     re.findall(r"(?m)^sequencer_clock_edge (\S+)\s*$", log.read_text(errors="replace"))])


def clock_edges_missed(time, clock, logic, start):
    """Rising edges of the analog clock after start, less the rising edges that the logic took after start.

    An unknown that the bridge passes on shows up as an extra edge of the logic, a lost edge as a missing one.
    Counting starts once the rail is up.
    """
    analog = crossings(time, clock, clock.max() / 2, 1)
    if not np.any(analog > start):
        raise MeasurementError(f"the clock record has no rising edge after {start * 1e6:.1f} us")
    return int(np.sum(analog > start) - np.sum(logic > start))


def pulse(arguments):
    time, wave = record(arguments.folder, "pulse.dat", PULSE_COLUMNS)
    current = wave["current"]
    nominal = arguments.named or MIRROR_GAIN * float(np.median(wave["vin"])) / R1_NOMINAL
    expected = arguments.expected or nominal
    cathodic, anodic = biphasic(time, current, expected, arguments.anodic_first)
    window = phase_window(time, wave["phc"], wave["pha"], arguments.margin, arguments.settled)
    figures = {"net_charge_pct": net_charge_pct(time, current, cathodic, *window)}
    if not arguments.expected:
        figures["function_error_pct"] = function_error_pct(cathodic, anodic, nominal, arguments.widths,
                                                           arguments.anodic_first)
        figures["gain_error_pct"] = 100 * (-cathodic.amplitude / nominal - 1)
    figures["peak_node_v"] = float(max(wave["ela"].max(), wave["elb"].max()))
    figures["cathodic_ua"] = -cathodic.amplitude * 1e6
    figures["anodic_ua"] = anodic.amplitude * 1e6
    for name, phase, control in (("cathodic", cathodic, "phc"), ("anodic", anodic, "pha")):
        charge = edge_charge(time, current, wave[control], phase, arguments.edge_window)
        figures[f"edge_charge_{name}_pc"] = charge * 1e12
    recovery = recovery_window(time, wave["short"], max(wave["phc"].max(), wave["pha"].max()) / 2, window,
                               arguments.margin)
    if recovery:
        charge = integral(time, current, *recovery)
        figures["recovery_charge_pc"] = charge * 1e12
        figures["recovery_pct"] = 100 * abs(charge) / abs(cathodic.charge)
        figures["recovery_delay_us"] = (recovery[0] - window[1] + arguments.margin) * 1e6
    logic = logic_clock_edges(Path(arguments.folder) / "run.log")
    figures["clock_edges_missed"] = clock_edges_missed(time, wave["clock"], logic, arguments.settled)
    if arguments.stress:
        extra = stress(arguments, cathodic.charge)
        figures["net_charge_sim_pct"] = figures["net_charge_pct"]
        figures["net_charge_pct"] += extra["substrate_pct"]
        figures |= extra
    return figures


def stress_figures(devices, nets):
    """The highest voltage across any two terminals of the devices of each rating, the worst device named on stderr."""
    worst = peak_stress(devices, nets)
    figures = {}
    for rating in ("1v8", "5v"):
        if rating in worst:
            figures[f"stress_{rating}_v"] = worst[rating][0]
            print(f"stress_{rating}: {worst[rating][1]} {worst[rating][2]}", file=sys.stderr)
    return figures


def stress(arguments, phase_charge):
    """Terminal voltages of the core's devices, and the substrate charge estimate added to the net charge."""
    if arguments.temperature is None:
        raise MeasurementError("no temperature for the substrate estimate: SIGNOFF_TEMP is unset and --temperature not given")
    folder = Path(arguments.folder)
    devices = transistors(read_deck(folder / "run.sp"), arguments.stress)
    time, waves = read_raw(folder / "stress.raw")
    nets = node_voltages(waves)
    figures = stress_figures(devices, nets)
    junction = junction_charge(devices, time, nets, arguments.well, float(arguments.temperature))
    substrate_pct = 100 * SUBSTRATE_PNP_GAIN * junction / abs(phase_charge)
    figures["junction_pc"] = junction * 1e12
    figures["substrate_pct"] = substrate_pct
    return figures


def terminal_current(waves, device, terminal):
    """Current into one terminal of a kit transistor, from the vectors that savecurrents records."""
    prefix = f"i(@m.{device.name}.m"
    suffix = f"[i{terminal}])"
    found = [wave for name, wave in waves.items() if name.startswith(prefix) and name.endswith(suffix)]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} records of the {terminal} current of {device.name}; "
                               "the deck needs .option savecurrents")
    return found[0]


def recovery(arguments):
    """Current into SINK through the sink-side gates while SHORT is high, and the stress of the core's devices over the record."""
    folder = Path(arguments.folder)
    devices = transistors(read_deck(folder / "run.sp"), arguments.stress)
    time, waves = read_raw(folder / "recovery.raw")
    nets = node_voltages(waves)
    short = voltage(nets, "short", "the SHORT input")
    rises = crossings(time, short, short.max() / 2, 1)
    if not rises.size:
        raise MeasurementError("SHORT never rises in the record")
    falls = crossings(time, short, short.max() / 2, -1)
    falls = falls[falls > rises[0]]
    during = (time >= rises[0]) & (time < (falls[0] if falls.size else np.inf))
    sink = f"{arguments.stress}.sink"
    into_sink = np.zeros_like(time)
    gates = 0
    for device in devices:
        for terminal, other in (("d", device.source), ("s", device.drain)):
            if device.terminals[terminal] == sink and other in arguments.electrode:
                into_sink -= terminal_current(waves, device, terminal)
                gates += 1
    if not gates:
        raise MeasurementError(f"no transistor joins {sink} to {' or '.join(arguments.electrode)}")
    figures = {"sink_current_na": float(np.max(np.abs(into_sink[during]))) * 1e9}
    figures |= stress_figures(devices, nets)
    return figures


def linearity(arguments):
    _, wave = record(arguments.folder, "linearity.dat", ["vin", "current"])
    current = np.abs(wave["current"])
    return {"inl_pct": inl_pct(wave["vin"], current, arguments.full_scale),
            "span_low_ua": current.min() * 1e6, "span_high_ua": current.max() * 1e6}


def dac_linearity(arguments):
    """The counted codes of the transient, and code 0 from its own operating point."""
    _, wave = record(arguments.folder, "dac_linearity.dat", ["code", "current"])
    zero = read_point(Path(arguments.folder) / "dac_zero.dat", ["code", "current"])
    codes = np.append(wave["code"], zero["code"])
    currents = np.append(wave["current"], zero["current"])
    return dac.figures(codes, currents, arguments.bits, arguments.fit, arguments.gain_code, arguments.gain_expected)


def rise(arguments):
    time, wave = record(arguments.folder, "rise.dat", ["current", "phc"])
    edge = edge_time(time, wave["phc"], wave["phc"].max() / 2)
    settled, peak, final = rise_figures(time, wave["current"], edge, arguments.level)
    return {"t90_us": settled * 1e6, "peak_ua": peak * 1e6, "final_ua": final * 1e6}


def loop_count(log):
    """The number of loop points that the deck says it wrote."""
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file; the deck's log is needed for its loop count")
    counts = re.findall(r"(?m)^loop_points = (\d+)\s*$", log.read_text(errors="replace"))
    if len(counts) != 1:
        raise MeasurementError(f"{log}: {len(counts)} lines 'loop_points = N' where one is needed")
    return int(counts[0])


def loop(arguments):
    points = read_points(arguments.folder)
    expected = loop_count(Path(arguments.folder) / "run.log")
    if len(points) != expected:
        raise MeasurementError(f"{len(points)} loop records where the deck reports {expected}")
    margins = {name: phase_margin(*record) for name, record in points.items()}
    figures = {f"{name}_pm_deg": margin for name, (margin, _) in margins.items()}
    figures |= {f"{name}_crossover_mhz": crossover / 1e6 for name, (_, crossover) in margins.items()}
    figures["pm_deg"] = worst(margins)[0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post")
    parser.add_argument("bench", choices=["pulse", "recovery", "linearity", "dac_linearity", "rise", "loop"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--widths", type=float, nargs=3, default=[200e-6, 30e-6, 200e-6],
                        help="cathodic width, gap and anodic width in seconds")
    parser.add_argument("--expected", type=float, default=0.0,
                        help="amplitude set by the bench in amperes; only net charge is then reported")
    parser.add_argument("--named", type=float, default=0.0,
                        help="amplitude that the function and gain errors compare with, in amperes; 5 Vin/25k by default")
    parser.add_argument("--settled", type=float, default=15e-6, help="time after power-up from which phase controls and clock edges count, in seconds")
    parser.add_argument("--anodic-first", action="store_true", help="the anodic phase comes first")
    parser.add_argument("--margin", type=float, default=0.5e-6,
                        help="time kept before the first phase control rises and after the last falls, in seconds")
    parser.add_argument("--edge-window", type=float, default=2e-6,
                        help="window after each phase's control edge for its edge charge, in seconds")
    parser.add_argument("--full-scale", type=float, default=100e-6)
    parser.add_argument("--bits", type=int, default=8, help="resolution of the DAC's transfer")
    parser.add_argument("--fit", type=int, nargs=2, default=[25, 250], help="codes of the DAC's best-fit line")
    parser.add_argument("--gain-code", type=int, default=125, help="DAC code of the gain error")
    parser.add_argument("--gain-expected", type=float, default=50e-6, help="current that the gain code names, in amperes")
    parser.add_argument("--level", type=float, default=90e-6, help="current that ends the rise, in amperes")
    parser.add_argument("--stress", default="", help="instance whose transistors get stress figures, from stress.raw")
    parser.add_argument("--well", default="xchannel.vwell", help="net of the bridge's n-well")
    parser.add_argument("--electrode", nargs=2, default=["ela", "elb"], help="the bench's nets on ELA and ELB")
    parser.add_argument("--temperature", type=float, default=os.environ.get("SIGNOFF_TEMP"),
                        help="junction temperature in C for the substrate estimate; the run's own by default")
    arguments = parser.parse_args(argv)
    try:
        figures = {"pulse": pulse, "recovery": recovery, "linearity": linearity,
                   "dac_linearity": dac_linearity, "rise": rise,
                   "loop": loop}[arguments.bench](arguments)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
