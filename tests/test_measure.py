from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.linearity import inl_pct
from measure.loop import phase_margin, worst
from measure.post import main
from measure.pulse import biphasic, function_error_pct, net_charge_pct
from measure.settling import edge_time, time_to_level
from measure.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


def load(name):
    return np.loadtxt(CASES / name, delimiter=",", comments="#")


def as_wrdata(table, path):
    """Write a table whose first column is the scale as ngspice's wrdata does: a scale and value pair per vector."""
    with open(path, "w") as out:
        for row in table:
            out.write(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) + "\n")


def pulse_folder(name, tmp_path):
    table = load(name)
    ela_elb = np.zeros((len(table), 2))
    as_wrdata(np.column_stack([table[:, :2], ela_elb, table[:, 2:]]), tmp_path / "pulse.dat")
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


def test_anodic_first_is_refused():
    table = load("pulse_anodic_first.csv")
    with pytest.raises(MeasurementError, match="does not follow"):
        biphasic(table[:, 0], table[:, 1], 50e-6)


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
    assert time_to_level(table[:, 0], table[:, 1], edge, 90e-6) == pytest.approx(1.7996e-6, rel=1e-6)


def test_rise_post(tmp_path, capsys):
    as_wrdata(load("rise_ramp.csv"), tmp_path / "rise.dat")
    assert main(["rise", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "t90_us = 1.7996"


def test_current_that_never_arrives_fails():
    table = load("rise_ramp.csv")
    with pytest.raises(MeasurementError, match="never reaches"):
        time_to_level(table[:, 0], table[:, 1] / 2, 10e-6, 90e-6)


def test_control_without_edge_fails():
    table = load("rise_ramp.csv")
    with pytest.raises(MeasurementError, match="never rises"):
        edge_time(table[:, 0], table[:, 2], 0.9, after=20e-6)


# linearity

@pytest.mark.parametrize("name", ["linearity_bow_up.csv", "linearity_bow_down.csv"])
def test_inl_of_a_bow(name):
    table = load(name)
    assert inl_pct(table[:, 0], table[:, 1], 100e-6) == pytest.approx(1.0, rel=1e-6)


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
