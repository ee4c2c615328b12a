from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.dac import dnl_lsb, figures as dac_figures, inl_lsb, transfer
from measure.linearity import inl_pct, line_deviation_pct
from measure.loop import phase_margin, worst
from measure.post import main
from measure.pulse import biphasic, function_error_pct, net_charge_pct, phase_window, recovery_window
from measure.netlist import evaluate, read_deck, transistors
from measure.post import clock_edges_missed, logic_clock_edges
from measure.pulse import crossings
from measure.settling import edge_charge, edge_time, rise_figures
from measure.stress import SUBSTRATE_PNP_GAIN, junction_charge, node_voltages, peak_stress, saturation_current
from measure.waveform import read_raw, read_wrdata

CASES = Path(__file__).parent / "cases"


def load(name):
    return np.loadtxt(CASES / name, delimiter=",", comments="#")


def as_wrdata(table, path):
    """Write a table whose first column is the scale as ngspice's wrdata does: a scale and value pair per vector."""
    with open(path, "w") as out:
        for row in table:
            out.write(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) + "\n")


def pulse_folder(name, tmp_path):
    """A pulse record from a case, with the electrode nodes at 0 V and a clock whose every edge was seen.

    A case without a sixth column has its recovery switch open throughout.
    """
    table = load(name)
    ela_elb = np.zeros((len(table), 2))
    clock = 1.8 * (np.arange(len(table)) % 2)
    short = table[:, 5] if table.shape[1] > 5 else np.zeros(len(table))
    as_wrdata(np.column_stack([table[:, :2], ela_elb, table[:, 2:5], clock, short]), tmp_path / "pulse.dat")
    edges = crossings(table[:, 0], clock, 0.9, 1)
    (tmp_path / "run.log").write_text("".join(f"sequencer_clock_edge {edge * 1e9:.3f}\n" for edge in edges))
    return tmp_path


def pulse_figures(name):
    table = load(name)
    time, current = table[:, 0], table[:, 1]
    cathodic, anodic = biphasic(time, current, 50e-6)
    return (net_charge_pct(time, current, cathodic),
            function_error_pct(cathodic, anodic, 50e-6, (200e-6, 30e-6, 200e-6)), cathodic, anodic)


# pulse

def test_balanced_pulse_has_no_error():
    net, error, cathodic, anodic = pulse_figures("pulse_balanced.csv")
    assert net == pytest.approx(0, abs=1e-9)
    assert error == pytest.approx(0, abs=1e-6)
    assert cathodic.amplitude == pytest.approx(-50e-6, rel=1e-6)
    assert anodic.amplitude == pytest.approx(50e-6, rel=1e-6)
    assert cathodic.width == pytest.approx(200e-6, rel=1e-9)
    assert anodic.start - cathodic.end == pytest.approx(30e-6, rel=1e-9)


# The cathodic charge is taken between the half-amplitude crossings, so each 100 ns edge adds 37.5 ns of amplitude.
CATHODIC_SPAN = 199.975e-6


def test_low_anodic_phase():
    net, error, _, _ = pulse_figures("pulse_anodic_low.csv")
    assert net == pytest.approx(100 * 0.5e-6 * 200e-6 / (50e-6 * CATHODIC_SPAN), rel=1e-6)
    assert error == pytest.approx(1.0, rel=1e-6)


def test_low_cathodic_phase():
    net, error, _, _ = pulse_figures("pulse_cathodic_low.csv")
    assert net == pytest.approx(100 * 1e-6 * 200e-6 / (49e-6 * CATHODIC_SPAN), rel=1e-4)
    assert error == pytest.approx(2.0, rel=1e-6)


def test_short_gap_counts_as_function_error():
    _, error, _, _ = pulse_figures("pulse_short_gap.csv")
    assert error == pytest.approx(50.0, rel=1e-3)


def test_edge_spikes_do_not_count_as_phases():
    _, error, cathodic, anodic = pulse_figures("pulse_edge_spike.csv")
    assert cathodic.amplitude == pytest.approx(-50e-6, rel=1e-6)
    assert anodic.amplitude == pytest.approx(50e-6, rel=1e-6)
    assert error == pytest.approx(0, abs=0.1)


# 100 uA above 50 uA for 100 ns and a 1 ns ramp back at the cathodic start, 50 uA for 50 ns at the anodic start
CATHODIC_EDGE_PC = 10.05
ANODIC_EDGE_PC = 2.525


def edge_case():
    table = load("pulse_edge_charge.csv")
    time, current = table[:, 0], table[:, 1]
    return time, current, table[:, 2], table[:, 3], biphasic(time, current, 50e-6)


def test_edge_charge_of_each_phase_start():
    time, current, phc, pha, (cathodic, anodic) = edge_case()
    assert edge_charge(time, current, phc, cathodic, 2e-6) * 1e12 == pytest.approx(CATHODIC_EDGE_PC, rel=1e-6)
    assert edge_charge(time, current, pha, anodic, 2e-6) * 1e12 == pytest.approx(ANODIC_EDGE_PC, rel=1e-6)


def test_edge_charge_does_not_grow_with_the_window():
    time, current, phc, _, (cathodic, _) = edge_case()
    assert edge_charge(time, current, phc, cathodic, 20e-6) * 1e12 == pytest.approx(CATHODIC_EDGE_PC, rel=1e-6)


def test_edge_charge_with_swapped_controls_fails():
    time, current, phc, pha, (cathodic, _) = edge_case()
    with pytest.raises(MeasurementError, match="away from the phase"):
        edge_charge(time, current, pha, cathodic, 2e-6)


def test_edge_charge_window_past_the_phase_fails():
    time, current, phc, _, (cathodic, _) = edge_case()
    with pytest.raises(MeasurementError, match="past the phase's end"):
        edge_charge(time, current, phc, cathodic, 250e-6)


def test_edge_charge_without_a_control_edge_fails():
    time, current, _, _, (cathodic, _) = edge_case()
    with pytest.raises(MeasurementError, match="never rises"):
        edge_charge(time, current, np.zeros_like(time), cathodic, 2e-6)


def test_pulse_post_prints_edge_charges(tmp_path, capsys):
    assert main(["pulse", "--folder", str(pulse_folder("pulse_edge_charge.csv", tmp_path)), "--settled", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["edge_charge_cathodic_pc"]) == pytest.approx(CATHODIC_EDGE_PC, rel=1e-4)
    assert float(printed["edge_charge_anodic_pc"]) == pytest.approx(ANODIC_EDGE_PC, rel=1e-4)


def test_anodic_first_is_refused():
    table = load("pulse_anodic_first.csv")
    with pytest.raises(MeasurementError, match="does not follow"):
        biphasic(table[:, 0], table[:, 1], 50e-6)


def test_anodic_first_is_taken_when_asked():
    table = load("pulse_anodic_first.csv")
    cathodic, anodic = biphasic(table[:, 0], table[:, 1], 50e-6, anodic_first=True)
    assert anodic.start < cathodic.start
    assert function_error_pct(cathodic, anodic, 50e-6, (200e-6, 30e-6, 200e-6), True) == pytest.approx(0, abs=1e-6)


def test_cathodic_first_is_refused_when_anodic_first_is_asked():
    table = load("pulse_balanced.csv")
    with pytest.raises(MeasurementError, match="cathodic phase does not follow the anodic"):
        biphasic(table[:, 0], table[:, 1], 50e-6, anodic_first=True)


def test_anodic_first_gap_is_measured_between_its_own_phases():
    table = load("pulse_anodic_first.csv")
    cathodic, anodic = biphasic(table[:, 0], table[:, 1], 50e-6, anodic_first=True)
    # read in the wrong order, the gap would be negative and the error far above 100 %
    assert function_error_pct(cathodic, anodic, 50e-6, (200e-6, 30e-6, 200e-6), False) > 100


def test_phase_window_spans_both_controls():
    table = load("pulse_recovery.csv")
    start, end = phase_window(table[:, 0], table[:, 2], table[:, 3], 0.5e-6)
    assert start == pytest.approx(20.05e-6 - 0.5e-6, rel=1e-9)
    assert end == pytest.approx(450.05e-6 + 0.5e-6, rel=1e-9)


def test_phase_window_of_two_pulses_is_refused():
    table = load("pulse_two_pulses.csv")
    with pytest.raises(MeasurementError, match="rises 2 and falls 2 times"):
        phase_window(table[:, 0], table[:, 2], table[:, 3], 0.5e-6)


def test_phase_window_past_the_record_is_refused():
    table = load("pulse_balanced.csv")
    with pytest.raises(MeasurementError, match="outside the record"):
        phase_window(table[:, 0], table[:, 2], table[:, 3], 200e-6)


def test_recovery_charge_is_apart_from_the_net_charge(tmp_path, capsys):
    folder = pulse_folder("pulse_recovery.csv", tmp_path)
    assert main(["pulse", "--folder", str(folder), "--settled", "0"]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["net_charge_pct"] == pytest.approx(0, abs=1e-9)
    # 10 uA for 100 us, from the switch's edge at 451.05 us to its fall at 551.05 us
    assert printed["recovery_charge_pc"] == pytest.approx(-1000, rel=1e-3)
    assert printed["recovery_pct"] == pytest.approx(100 * 1e-9 / (50e-6 * CATHODIC_SPAN), rel=1e-3)
    assert printed["recovery_delay_us"] == pytest.approx(1.0, rel=1e-6)


def test_record_without_recovery_prints_no_recovery_figure(tmp_path, capsys):
    assert main(["pulse", "--folder", str(pulse_folder("pulse_balanced.csv", tmp_path)), "--settled", "0"]) == 0
    assert "recovery" not in capsys.readouterr().out


def test_recovery_within_the_pulse_is_refused(tmp_path, capsys):
    assert main(["pulse", "--folder", str(pulse_folder("pulse_short_in_gap.csv", tmp_path)), "--settled", "0"]) == 2
    assert "closed within the pulse" in capsys.readouterr().err


def test_recovery_closed_from_the_start_is_refused():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasurementError, match="closed at the start"):
        recovery_window(time, np.full_like(time, 1.8), 0.9, (1e-4, 5e-4), 0.5e-6)


def test_flat_record_is_refused():
    time = np.linspace(0, 1e-3, 50)
    with pytest.raises(MeasurementError, match="no phase"):
        biphasic(time, np.zeros_like(time), 50e-6)


def test_pulse_post_prints_figures(tmp_path, capsys):
    assert main(["pulse", "--folder", str(pulse_folder("pulse_anodic_low.csv", tmp_path)), "--settled", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["net_charge_pct"]) == pytest.approx(1.0001, rel=1e-4)
    assert float(printed["function_error_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["cathodic_ua"]) == pytest.approx(50.0, rel=1e-6)


def test_pulse_post_against_a_named_amplitude(tmp_path, capsys):
    folder = pulse_folder("pulse_balanced.csv", tmp_path)
    assert main(["pulse", "--folder", str(folder), "--settled", "0", "--named", "49e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["function_error_pct"]) == pytest.approx(100 * (50 / 49 - 1), rel=1e-3)
    assert float(printed["gain_error_pct"]) == pytest.approx(100 * (50 / 49 - 1), rel=1e-3)


def test_pulse_post_with_expected_reports_charge_only(tmp_path, capsys):
    folder = pulse_folder("pulse_balanced.csv", tmp_path)
    assert main(["pulse", "--folder", str(folder), "--expected", "50e-6", "--settled", "0"]) == 0
    printed = capsys.readouterr().out
    assert "net_charge_pct" in printed and "function_error_pct" not in printed


# records

def test_missing_record_fails(tmp_path, capsys):
    assert main(["pulse", "--folder", str(tmp_path)]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_record_names_its_line():
    with pytest.raises(MeasurementError, match=r"garbled.dat:3: not a row of numbers"):
        read_wrdata(CASES / "garbled.dat", ["current", "phc"])


def test_short_row_fails():
    with pytest.raises(MeasurementError, match="2 columns where current, phc need 4"):
        read_wrdata(CASES / "short_row.dat", ["current", "phc"])


def test_wrong_column_count_fails():
    with pytest.raises(MeasurementError, match="need 6"):
        read_wrdata(CASES / "short_row.dat", ["current", "phc", "pha"])


# rise

def test_rise_time_of_a_ramp():
    table = load("rise_ramp.csv")
    edge = edge_time(table[:, 0], table[:, 2], 0.9)
    assert edge == pytest.approx(10.0005e-6, rel=1e-9)
    settled, peak, final = rise_figures(table[:, 0], table[:, 1], edge, 90e-6)
    assert settled == pytest.approx(1.7996e-6, rel=1e-6)
    assert peak == pytest.approx(100e-6) and final == pytest.approx(100e-6)


def test_spike_before_a_slow_ramp_does_not_end_the_rise():
    # a 112 uA spike crosses 90 uA 0.08 us after the edge, then the current falls to 40 uA and ramps to 100 uA,
    # passing 90 uA for good at 10.301 + 3.7 * 50 / 60 us
    table = load("rise_spike_ramp.csv")
    edge = edge_time(table[:, 0], table[:, 2], 0.9)
    settled, peak, final = rise_figures(table[:, 0], table[:, 1], edge, 90e-6)
    assert settled == pytest.approx(10.301e-6 + 3.7e-6 * 50 / 60 - 10.0005e-6, rel=1e-6)
    assert peak == pytest.approx(112e-6)
    assert final == pytest.approx(100e-6)


def test_rise_post(tmp_path, capsys):
    as_wrdata(load("rise_spike_ramp.csv"), tmp_path / "rise.dat")
    assert main(["rise", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t90_us"]) == pytest.approx(3.38383, rel=1e-5)
    assert float(printed["peak_ua"]) == pytest.approx(112.0)


def test_current_that_never_arrives_fails():
    table = load("rise_ramp.csv")
    with pytest.raises(MeasurementError, match="never reaches"):
        rise_figures(table[:, 0], table[:, 1] / 2, 10e-6, 90e-6)


def test_current_that_falls_back_fails():
    table = load("rise_spike_ramp.csv")
    with pytest.raises(MeasurementError, match="below 105.0 uA at the end"):
        rise_figures(table[:, 0], table[:, 1], 10e-6, 105e-6)


def test_control_without_edge_fails():
    table = load("rise_ramp.csv")
    with pytest.raises(MeasurementError, match="never rises"):
        edge_time(table[:, 0], table[:, 2], 0.9, after=20e-6)


# linearity

@pytest.mark.parametrize("name", ["linearity_bow_up.csv", "linearity_bow_down.csv"])
def test_inl_of_a_bow(name):
    table = load(name)
    assert inl_pct(table[:, 0], table[:, 1], 100e-6) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("name, sign", [("linearity_bow_up.csv", 1), ("linearity_bow_down.csv", -1)])
def test_line_deviation_of_a_bow(name, sign):
    table = load(name)
    deviation = line_deviation_pct(table[:, 0], table[:, 1], 100e-6)
    assert deviation == pytest.approx(sign * np.array([-0.5, 1.0, -0.5]), rel=1e-6)


def test_inl_of_a_line_is_zero():
    vin = np.linspace(0.05, 0.5, 10)
    assert inl_pct(vin, 200e-6 * vin, 100e-6) == pytest.approx(0, abs=1e-9)


def test_inl_needs_points():
    with pytest.raises(MeasurementError, match="at least three"):
        inl_pct([0.1, 0.2], [1e-6, 2e-6], 100e-6)


# loop gain

def two_pole_loop(gain, first_pole, second_pole):
    frequency = np.logspace(0, 9, 1801)
    loop = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def two_pole_margin(gain, first_pole, second_pole):
    from scipy.optimize import brentq

    magnitude = lambda f: abs(gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole))) - 1
    crossover = brentq(magnitude, first_pole, 1e9)
    return 180 - np.degrees(np.arctan(crossover / first_pole) + np.arctan(crossover / second_pole)), crossover


def test_phase_margin_of_a_two_pole_loop():
    margin, crossover = phase_margin(*two_pole_loop(1e4, 100, 1e6))
    expected_margin, expected_crossover = two_pole_margin(1e4, 100, 1e6)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert 45 < margin < 60


def test_positive_feedback_is_refused():
    frequency, gain_db, phase_deg = two_pole_loop(1e4, 100, 1e6)
    with pytest.raises(MeasurementError, match="positive"):
        phase_margin(frequency, gain_db, phase_deg - 180)


def test_loop_below_unity_is_refused():
    with pytest.raises(MeasurementError, match="below unity"):
        phase_margin(*two_pole_loop(0.5, 100, 1e6))


def test_loop_that_never_crosses_is_refused():
    frequency, gain_db, phase_deg = two_pole_loop(1e4, 100, 1e6)
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(frequency[:200], gain_db[:200], phase_deg[:200])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_margin_in_either_order(order):
    margins = dict(zip(order, [(52.0, 1e6), (71.0, 2e6)]))
    assert worst(margins) == (52.0, order[0])


def test_loop_post_takes_the_worst_point(tmp_path, capsys):
    for name, gain in (("loop_1", 1e4), ("loop_2", 1e5)):
        frequency, gain_db, phase_deg = two_pole_loop(gain, 100, 1e6)
        as_wrdata(np.column_stack([frequency, gain_db, phase_deg]), tmp_path / f"{name}.dat")
    (tmp_path / "run.log").write_text("loop_points = 2\n")
    assert main(["loop", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(two_pole_margin(1e5, 100, 1e6)[0], abs=0.2)
    assert float(printed["pm_deg"]) < float(printed["loop_1_pm_deg"])


def test_loop_post_needs_every_record(tmp_path, capsys):
    frequency, gain_db, phase_deg = two_pole_loop(1e4, 100, 1e6)
    as_wrdata(np.column_stack([frequency, gain_db, phase_deg]), tmp_path / "loop_1.dat")
    (tmp_path / "run.log").write_text("loop_points = 2\n")
    assert main(["loop", "--folder", str(tmp_path)]) == 2
    assert "1 loop records where the deck reports 2" in capsys.readouterr().err


# clock edges seen by the co-simulation

def clock_record():
    time = np.arange(0, 40e-6, 0.25e-6)
    clock = np.where((time % 1e-6) >= 0.5e-6, 1.8, 0.0)
    return time, clock, np.arange(0.5e-6, 40e-6, 1e-6) + 1e-9


def test_every_clock_edge_seen():
    assert clock_edges_missed(*clock_record(), 15e-6) == 0


def test_an_unknown_counted_as_an_edge_shows():
    time, clock, logic = clock_record()
    assert clock_edges_missed(time, clock, np.sort(np.append(logic, 30.2e-6)), 15e-6) == -1


def test_a_lost_edge_shows():
    time, clock, logic = clock_record()
    assert clock_edges_missed(time, clock, logic[logic != logic[25]], 15e-6) == 1


def test_clock_record_without_edges_fails():
    time = np.linspace(0, 40e-6, 50)
    with pytest.raises(MeasurementError, match="no rising edge"):
        clock_edges_missed(time, np.zeros_like(time), np.array([]), 15e-6)


def test_edges_of_the_log(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: pulse\nsequencer_clock_edge 20500.002\nother\nsequencer_clock_edge 21500.002\n")
    assert list(logic_clock_edges(tmp_path / "run.log")) == pytest.approx([20.500002e-6, 21.500002e-6])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="sequencer's clock edges"):
        logic_clock_edges(tmp_path / "run.log")


# device stress and substrate charge

def stress_devices():
    return transistors(read_deck(CASES / "stress_deck.sp"), "xchannel.xcore")


def test_devices_of_a_nested_netlist():
    devices = {device.name: device for device in stress_devices()}
    assert sorted(devices) == ["xchannel.xcore.xfirst.xmn", "xchannel.xcore.xfirst.xmp",
                               "xchannel.xcore.xsecond.xmn", "xchannel.xcore.xsecond.xmp"]
    second = devices["xchannel.xcore.xsecond.xmp"]
    assert (second.drain, second.gate, second.source, second.bulk) == (
        "b", "xchannel.xcore.mid", "xchannel.xcore.xsecond.high", "xchannel.vwell")
    assert second.rating == "5v" and devices["xchannel.xcore.xfirst.xmn"].rating == "1v8"


def test_unknown_scope_fails():
    with pytest.raises(MeasurementError, match="no instance xchannel.xother"):
        transistors(read_deck(CASES / "stress_deck.sp"), "xchannel.xother")


def stress_waves(mid_peak, high_peak, a_peak=1.8, b_peak=0.3):
    time = np.linspace(0, 1e-6, 11)
    ramp = np.linspace(0, 1, 11)
    return time, {"v(vdd)": 1.8 + 0 * ramp, "v(a)": a_peak * ramp, "v(b)": b_peak * ramp,
                  "v(xchannel.xcore.mid)": mid_peak * ramp, "v(xchannel.vwell)": 1.8 + 0 * ramp,
                  "v(xchannel.xcore.xfirst.high)": high_peak * ramp, "v(xchannel.xcore.xsecond.high)": 1.8 + 0 * ramp}


@pytest.mark.parametrize("a_peak, b_peak, expected, device, pair", [
    (2.5, 0.3, 2.5, "xchannel.xcore.xfirst.xmn", "gs"),
    (1.8, -1.2, 2.2, "xchannel.xcore.xsecond.xmn", "dg"),
])
def test_worst_thin_device_in_either_order(a_peak, b_peak, expected, device, pair):
    # xfirst.xmn has a on its gate and mid on its drain, xsecond.xmn has mid on its gate and b on its drain
    _, waves = stress_waves(1.0, 1.8, a_peak, b_peak)
    worst = peak_stress(stress_devices(), node_voltages(waves))
    assert worst["1v8"] == (pytest.approx(expected), device, pair)


def test_thick_device_stress():
    # xfirst.xmp: drain mid rising to 1 V, source rising to 4 V
    _, waves = stress_waves(1.0, 4.0)
    worst = peak_stress(stress_devices(), node_voltages(waves))
    assert worst["5v"] == (pytest.approx(3.0), "xchannel.xcore.xfirst.xmp", "ds")


def test_missing_node_fails():
    _, waves = stress_waves(1.0, 1.8)
    del waves["v(xchannel.xcore.mid)"]
    with pytest.raises(MeasurementError, match="node xchannel.xcore.mid of xchannel.xcore.xfirst.xmn"):
        peak_stress(stress_devices(), node_voltages(waves))


def test_symbol_area_expression():
    assert evaluate("'int((nf+1)/2) * W/nf * 0.29'", {"W": 10, "nf": 2}) == pytest.approx(1.45)
    assert evaluate("2.9e+12p", {}) == pytest.approx(2.9)


def test_junction_charge_of_a_known_forward_bias():
    # xfirst.xmp: source 'high' held 0.3 V above the well for 1 us, drain (mid) below it. At 30 C the kit's
    # jss 2.1483e-5 A/m2 and jsws 4.02e-12 A/m give, for as = 2 * 5 * 0.29 um2 and ps = 2 * 2 * 5.29 um,
    # Is = 6.23e-17 + 8.506e-17 A, and exp(0.3 / (1.3632 * 0.026123)) - 1 = 4571
    time = np.linspace(0, 1e-6, 101)
    devices = [device for device in stress_devices() if device.name == "xchannel.xcore.xfirst.xmp"]
    nets = {"xchannel.vwell": np.full_like(time, 1.8), "xchannel.xcore.xfirst.high": np.full_like(time, 2.1),
            "xchannel.xcore.mid": np.zeros_like(time), "a": np.zeros_like(time), "0": np.zeros_like(time)}
    expected = (2.1483e-5 * 2.9e-12 + 4.02e-12 * 21.16e-6) * np.expm1(0.3 / (1.3632 * 8.617333e-5 * 303.15)) * 1e-6
    assert saturation_current(devices[0], "s", 303.15) == pytest.approx(2.1483e-5 * 2.9e-12 + 4.02e-12 * 21.16e-6)
    assert junction_charge(devices, time, nets, "xchannel.vwell", 30.0) == pytest.approx(expected, rel=1e-6)
    assert SUBSTRATE_PNP_GAIN == 16.6


def test_junction_charge_without_a_well_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="no PMOS device has its bulk on xchannel.other"):
        junction_charge(stress_devices(), time, {}, "xchannel.other", 27.0)


def test_raw_record_that_is_not_binary_fails(tmp_path):
    (tmp_path / "stress.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nValues:\n")
    with pytest.raises(MeasurementError, match="not a binary raw file"):
        read_raw(tmp_path / "stress.raw")


def test_raw_record_cut_short_fails(tmp_path):
    header = "Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    (tmp_path / "stress.raw").write_bytes(header.encode() + np.arange(4, dtype="<f8").tobytes())
    with pytest.raises(MeasurementError, match="4 values where 2 variables of 3 points"):
        read_raw(tmp_path / "stress.raw")
    (tmp_path / "stress.raw").write_bytes(header.encode() + np.arange(6, dtype="<f8").tobytes())
    time, waves = read_raw(tmp_path / "stress.raw")
    assert list(waves["v(a)"]) == [1.0, 3.0, 5.0]


def test_substrate_estimate_needs_a_temperature(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    folder = pulse_folder("pulse_balanced.csv", tmp_path)
    assert main(["pulse", "--folder", str(folder), "--expected", "50e-6", "--stress", "xchannel.xcore"]) == 2
    assert "no temperature" in capsys.readouterr().err


def test_unknown_subcircuit_below_the_scope_fails():
    with pytest.raises(MeasurementError, match="instance xcore.xlost names the unknown subcircuit lost_cell"):
        transistors(read_deck(CASES / "stress_deck_unknown.sp"), "xcore")


def write_raw(path, time, waves):
    names = ["time"] + list(waves)
    header = f"Title: x\nFlags: real\nNo. Variables: {len(names)}\nNo. Points: {len(time)}\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tx\n" for index, name in enumerate(names)) + "Binary:\n"
    table = np.column_stack([time] + list(waves.values()))
    path.write_bytes(header.encode() + table.astype("<f8").tobytes())


def recovery_folder(tmp_path, currents=True):
    (tmp_path / "run.sp").write_text((CASES / "recovery_deck.sp").read_text())
    time = np.linspace(0, 10e-6, 11)
    short = np.where(time >= 4e-6, 1.8, 0.0)
    flat = np.full_like(time, 1.8)
    waves = {"v(vdd)": flat, "v(ela)": flat, "v(elb)": flat, "v(short)": short,
             "v(xchannel.xcore.sink)": np.zeros_like(time)}
    if currents:
        device = "i(@m.xchannel.xcore.{}.msky130_fd_pr__{}fet_g5v0d10v5[i{}])"
        # a switch drain current that is large only before SHORT rises
        waves[device.format("xsa", "n", "d")] = np.where(time < 3e-6, 5e-6, 2e-9)
        waves[device.format("xsb", "p", "s")] = np.full_like(time, -1e-9)
        waves[device.format("xmc", "n", "d")] = np.full_like(time, 1e-3)
    write_raw(tmp_path / "recovery.raw", time, waves)
    return tmp_path


def test_recovery_sums_the_sink_side_switches_while_short_is_high(tmp_path, capsys):
    folder = recovery_folder(tmp_path)
    assert main(["recovery", "--folder", str(folder), "--stress", "xchannel.xcore"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sink_current_na"]) == pytest.approx(1.0)
    assert float(figures["stress_5v_v"]) == pytest.approx(1.8)


def test_recovery_needs_the_device_currents(tmp_path, capsys):
    folder = recovery_folder(tmp_path, currents=False)
    assert main(["recovery", "--folder", str(folder), "--stress", "xchannel.xcore"]) == 2
    assert "savecurrents" in capsys.readouterr().err


# current DAC

def dac_case(name):
    table = load(name)
    return table[:, 0], table[:, 1]


def test_dac_bump_has_known_dnl_and_inl():
    codes, currents = dac_case("dac4_bump.csv")
    _, ordered = transfer(codes, currents, 4)
    dnl = dnl_lsb(np.arange(16), ordered, 0, 15)
    assert dnl[3] == pytest.approx(1.0, abs=1e-9)
    assert dnl[11] == pytest.approx(-1.0, abs=1e-9)
    assert np.delete(dnl, [3, 11]) == pytest.approx(0, abs=1e-9)
    assert np.abs(inl_lsb(np.arange(16), ordered, 0, 15)) == pytest.approx(0.5, abs=1e-9)


def test_dac_missing_code_gives_dnl_of_minus_one():
    codes, currents = dac_case("dac4_missing_code.csv")
    result = dac_figures(codes, currents, bits=4, fit=(0, 15), gain_code=8, gain_expected=8e-6)
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert result["dnl_code"] == 9


def test_dac_codes_in_either_order_give_the_same_figures():
    rising = dac_figures(*dac_case("dac4_bump.csv"), bits=4, fit=(0, 15), gain_code=8, gain_expected=8e-6)
    falling = dac_figures(*dac_case("dac4_bump_descending.csv"), bits=4, fit=(0, 15), gain_code=8, gain_expected=8e-6)
    assert rising == pytest.approx(falling)
    assert rising["dnl_lsb"] == pytest.approx(1.0) and rising["inl_lsb"] == pytest.approx(0.5)
    assert rising["gain_error_signed_pct"] == pytest.approx(100 * (9 / 8 - 1))


def test_dac_sink_current_is_taken_by_magnitude():
    codes, currents = dac_case("dac4_bump.csv")
    assert dac_figures(codes, -currents, 4, (0, 15), 8, 8e-6) == pytest.approx(dac_figures(codes, currents, 4, (0, 15), 8, 8e-6))


def test_dac_repeated_code_is_refused():
    with pytest.raises(MeasurementError, match=r"missing \[7\], repeated \[6\]"):
        dac_figures(*dac_case("dac4_repeated_code.csv"), bits=4, fit=(0, 15), gain_code=8, gain_expected=8e-6)


def test_dac_transfer_of_the_wrong_resolution_is_refused():
    with pytest.raises(MeasurementError, match="8-bit transfer"):
        dac_figures(*dac_case("dac4_bump.csv"))


def test_dac_fractional_code_is_refused():
    codes, currents = dac_case("dac4_bump.csv")
    codes[5] += 0.4
    with pytest.raises(MeasurementError, match="not a whole number"):
        transfer(codes, currents, 4)


def test_dac_fit_range_outside_the_codes_is_refused():
    with pytest.raises(MeasurementError, match="fit range"):
        dac_figures(*dac_case("dac4_bump.csv"), bits=4, fit=(2, 16), gain_code=8, gain_expected=8e-6)


def dac_folder(tmp_path, codes, currents):
    """A DAC record as the deck writes it: codes 1 and up in a transient, code 0 from an operating point."""
    as_wrdata(np.column_stack([1e-5 * codes[1:], codes[1:], currents[1:]]), tmp_path / "dac_linearity.dat")
    (tmp_path / "dac_zero.dat").write_text(f"{currents[0]:.10e} {codes[0]:.10e} {currents[0]:.10e} {currents[0]:.10e}\n")
    return tmp_path


def test_dac_post_prints_figures(tmp_path, capsys):
    codes = np.arange(256)
    dac_folder(tmp_path, codes, -0.4e-6 * codes)
    assert main(["dac_linearity", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    assert float(values["dnl_lsb"]) == pytest.approx(0, abs=1e-6)
    assert float(values["inl_lsb"]) == pytest.approx(0, abs=1e-6)
    assert float(values["gain_error_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(values["lsb_na"]) == pytest.approx(400)


def test_dac_post_without_code_zero_fails(tmp_path, capsys):
    codes = np.arange(256)
    dac_folder(tmp_path, codes, -0.4e-6 * codes)
    (tmp_path / "dac_zero.dat").unlink()
    assert main(["dac_linearity", "--folder", str(tmp_path)]) == 2
    assert "dac_zero.dat: no such file" in capsys.readouterr().err


def test_dac_post_of_a_garbled_code_zero_fails(tmp_path, capsys):
    codes = np.arange(256)
    dac_folder(tmp_path, codes, -0.4e-6 * codes)
    (tmp_path / "dac_zero.dat").write_text("0.0 garbage 0.0 0.0\n")
    assert main(["dac_linearity", "--folder", str(tmp_path)]) == 2
    assert "not a row of numbers" in capsys.readouterr().err


def test_dac_post_of_a_garbled_record_fails(tmp_path, capsys):
    codes = np.arange(256)
    dac_folder(tmp_path, codes, -0.4e-6 * codes)
    (tmp_path / "dac_linearity.dat").write_text((CASES / "garbled.dat").read_text())
    assert main(["dac_linearity", "--folder", str(tmp_path)]) == 2
    assert "not a row of numbers" in capsys.readouterr().err


def test_dac_post_without_a_record_fails(tmp_path, capsys):
    assert main(["dac_linearity", "--folder", str(tmp_path)]) == 2
    assert "no such file" in capsys.readouterr().err
