"""Voltage stress on transistors, and the substrate charge of forward-biased well junctions."""

from itertools import combinations

import numpy as np
from scipy.integrate import trapezoid

from . import MeasurementError
from .netlist import evaluate

# pfet_g5v0d10v5 source and drain junctions to the n-well, from the kit's model card (tnom 30 C)
JUNCTION_AREA_CURRENT = 2.1483e-5      # jss, A/m2
JUNCTION_SIDEWALL_CURRENT = 4.02e-12   # jsws, A/m
JUNCTION_IDEALITY = 1.3632             # njs
JUNCTION_TEMPERATURE_EXPONENT = 10     # xtis
MODEL_TNOM = 30.0

# vertical PNP of a p+ junction in an n-well over the substrate, current gain of the kit's pnp_05v5 card
SUBSTRATE_PNP_GAIN = 16.6

BOLTZMANN_OVER_CHARGE = 8.617333e-5
SCALE = 1e-6


def node_voltages(waves):
    """{net: voltage} from the vectors of a raw file, ground included."""
    nets = {name[2:-1]: wave for name, wave in waves.items() if name.startswith("v(") and name.endswith(")")}
    if not nets:
        raise MeasurementError("the record holds no node voltage")
    nets["0"] = np.zeros_like(next(iter(nets.values())))
    return nets


def voltage(nets, net, device):
    if net not in nets:
        raise MeasurementError(f"node {net} of {device} is not in the record")
    return nets[net]


def peak_stress(devices, nets):
    """Per rating, the largest voltage across any two terminals of any device: {rating: (volts, device, pair)}."""
    worst = {}
    for device in devices:
        terminals = {key: voltage(nets, net, device.name) for key, net in device.terminals.items()}
        for first, second in combinations("dgsb", 2):
            peak = float(np.max(np.abs(terminals[first] - terminals[second])))
            if device.rating not in worst or peak > worst[device.rating][0]:
                worst[device.rating] = (peak, device.name, first + second)
    return worst


def saturation_current(device, terminal, kelvin):
    """Reverse saturation current of a source or drain junction, scaled to the temperature as BSIM4 does."""
    width = evaluate(device.parameters.get("w", "0"), device.parameters)
    values = dict(device.parameters, w=width, l=evaluate(device.parameters.get("l", "0"), device.parameters),
                  nf=evaluate(device.parameters.get("nf", "1"), device.parameters))
    area = evaluate(device.parameters.get("a" + terminal, "0"), values) * SCALE ** 2
    perimeter = evaluate(device.parameters.get("p" + terminal, "0"), values) * SCALE
    if area <= 0 and perimeter <= 0:
        raise MeasurementError(f"{device.name} has no junction area on its {terminal} side")
    nominal = MODEL_TNOM + 273.15
    gap = lambda temperature: 1.16 - 7.02e-4 * temperature ** 2 / (temperature + 1108)
    exponent = (gap(nominal) / (BOLTZMANN_OVER_CHARGE * nominal) - gap(kelvin) / (BOLTZMANN_OVER_CHARGE * kelvin)
                + JUNCTION_TEMPERATURE_EXPONENT * np.log(kelvin / nominal)) / JUNCTION_IDEALITY
    return (JUNCTION_AREA_CURRENT * area + JUNCTION_SIDEWALL_CURRENT * perimeter) * np.exp(exponent)


def junction_charge(devices, time, nets, well, celsius):
    """Charge through the forward-biased source and drain junctions of the PMOS devices whose bulk is well."""
    kelvin = celsius + 273.15
    thermal = BOLTZMANN_OVER_CHARGE * kelvin * JUNCTION_IDEALITY
    total, found = 0.0, 0
    for device in devices:
        if device.polarity != "p" or device.bulk != well:
            continue
        found += 1
        body = voltage(nets, device.bulk, device.name)
        for terminal, net in (("d", device.drain), ("s", device.source)):
            forward = np.clip(voltage(nets, net, device.name) - body, 0.0, None)
            current = saturation_current(device, terminal, kelvin) * np.expm1(forward / thermal)
            total += trapezoid(current, time)
    if not found:
        raise MeasurementError(f"no PMOS device has its bulk on {well}")
    return total
