import numpy as np
import pytest

from model import fit

KNOWN = {"g": 2.1e-4, "vos": 3e-3, "a": 0.02, "vknee": 0.16, "vsoft": 0.03, "tau": 40e-9, "tau_wake": 3e-6,
         "rshort": 1.2e3, "g_dac": 4.05e-7, "a_dac": 0.01}
HELD = 0.55
WINDOW = (40e-6, 210e-6)
EDGE = 20e-6
WAKE = 20e-6


def write_wrdata(path, scale, *columns):
    with open(path, "w") as out:
        for row in zip(scale, *columns):
            out.write(" ".join(f"{row[0]:.12e} {value:.12e}" for value in row[1:]) + "\n")


def amplitude(vin, supply, p):
    return p["g"] * (vin - p["vos"]) * (1 + p["a"] * (supply - 1.8))


def dac_amplitude(code, supply, p):
    return p["g_dac"] * code * (1 + p["a_dac"] * (supply - 1.8))


def knee(headroom, p):
    return (headroom - p["vsoft"] * np.logaddexp(0, (headroom - p["vknee"]) / p["vsoft"])) / p["vknee"]


def block_runs(folder, parameters, supplies=(1.62, 1.8, 1.98), corner_supply=1.8, spike=0.0):
    """Block records of a channel that follows the model exactly, as the model bench writes them."""
    p = parameters
    for number, supply in enumerate(supplies, 1):
        vin = np.linspace(0.05, 0.5, 19)
        current = -amplitude(vin, supply, p) * knee(supply - HELD, p)
        write_wrdata(folder / f"gain_{number}.dat", vin, vin, current, np.full(vin.size, supply))
        code = np.arange(25, 251, 25)
        current = -dac_amplitude(code, supply, p) * knee(supply - HELD, p)
        write_wrdata(folder / f"dac_{number}.dat", code, code, current, np.full(code.size, supply))

    electrode = np.arange(0, corner_supply + 1e-9, 0.02)
    current = -100e-6 * knee(corner_supply - electrode, p)
    write_wrdata(folder / "compliance.dat", electrode, current, np.full(electrode.size, corner_supply))

    time = np.unique(np.concatenate([np.linspace(0, 225e-6, 2000), EDGE + np.linspace(0, 2e-6, 400)]))
    control = np.interp(time, [0, EDGE - 1e-9, EDGE + 1e-9, 1], [0, 0, corner_supply, corner_supply])
    settled = 50e-6
    after = np.clip(time - EDGE, 0, None)
    current = -settled * (1 - np.exp(-after / p["tau"])) * (time > EDGE)
    current -= spike * np.exp(-after / 2e-9) * (time > EDGE)
    vin = np.full(time.size, 0.25)
    write_wrdata(folder / "phase.dat", time, current, control, np.full(time.size, corner_supply), vin)

    wake_run(folder / "wake.dat", p["tau_wake"], corner_supply)
    short_run(folder / "short.dat", p["rshort"], p["rshort"], corner_supply)
    return folder


def wake_run(path, tau_wake, supply, settled=50e-6, sign=-1.0, delay=0.0):
    """A cathodic phase held on while the channel wakes at WAKE, its current a first-order rise after delay."""
    time = np.unique(np.concatenate([np.linspace(0, 60e-6, 3000), WAKE + np.linspace(0, 5e-6, 1000)]))
    wake = np.interp(time, [0, WAKE - 1e-9, WAKE + 1e-9, 1], [0, 0, supply, supply])
    after = np.clip(time - WAKE - delay, 0, None)
    current = sign * settled * (1 - np.exp(-after / tau_wake)) * (time > WAKE + delay)
    write_wrdata(path, time, current, wake, np.full(time.size, supply))


def short_run(path, rshort_a, rshort_b, supply, sign=1.0):
    """Both electrode terminals swept together below VDD with the SHORT switches closed."""
    electrode = np.arange(supply - 0.2, supply + 1e-9, 0.01)
    below = supply - electrode
    write_wrdata(path, electrode, sign * below / rshort_a, sign * below / rshort_b, np.full(electrode.size, supply))


def check_known(found, known):
    assert found["g"] == pytest.approx(known["g"], rel=1e-3)
    assert found["vos"] == pytest.approx(known["vos"], abs=1e-4)
    assert found["a"] == pytest.approx(known["a"], abs=1e-3)
    assert found["vknee"] == pytest.approx(known["vknee"], rel=0.02)
    assert found["vsoft"] == pytest.approx(known["vsoft"], rel=0.05)
    assert found["tau"] == pytest.approx(known["tau"], rel=0.02)
    assert found["tau_wake"] == pytest.approx(known["tau_wake"], rel=0.02)
    assert found["rshort"] == pytest.approx(known["rshort"], rel=1e-3)
    assert found["g_dac"] == pytest.approx(known["g_dac"], rel=1e-3)
    assert found["a_dac"] == pytest.approx(known["a_dac"], abs=1e-3)


# known parameters

def test_known_parameters_are_found(tmp_path):
    check_known(fit.fit_folder(block_runs(tmp_path, KNOWN), HELD, WINDOW), KNOWN)


def test_falling_supply_term_keeps_its_sign(tmp_path):
    known = KNOWN | {"a": -0.02, "vos": -2e-3}
    check_known(fit.fit_folder(block_runs(tmp_path, known), HELD, WINDOW), known)


def test_double_gain_is_found(tmp_path):
    known = KNOWN | {"g": 4.2e-4}
    found = fit.fit_folder(block_runs(tmp_path, known), HELD, WINDOW)
    assert found["g"] == pytest.approx(4.2e-4, rel=1e-3)


def test_low_corner_supply(tmp_path):
    found = fit.fit_folder(block_runs(tmp_path, KNOWN, corner_supply=1.62), HELD, WINDOW)
    check_known(found, KNOWN)


def test_supply_term_holds_at_the_named_current():
    # offset that rises 4 mV/V with the supply, while the gain rises 2 %/V
    vin = np.linspace(0.05, 0.5, 19)

    def current(supply, vin):
        return 2.1e-4 * (vin - 1.4e-3 - 4e-3 * (supply - 1.8)) * (1 + 0.02 * (supply - 1.8))

    sweeps = [(supply, 1.0, vin, -current(supply, vin)) for supply in (1.62, 1.8, 1.98)]
    found = fit.fit_gain(sweeps, 0.16, 0.001, 1.62)
    point = found["vos"] + 50e-6 / (found["g"] * (1 + found["a"] * (1.62 - 1.8)))
    modelled = fit.amplitude(point, 1.98, found["g"], found["vos"], found["a"]) / fit.amplitude(
        point, 1.62, found["g"], found["vos"], found["a"])
    assert modelled == pytest.approx(current(1.98, point) / current(1.62, point), abs=1e-5)
    assert fit.amplitude(vin, 1.62, found["g"], found["vos"], found["a"]) == pytest.approx(
        current(1.62, vin), rel=1e-6)


def test_edge_spike_does_not_shorten_the_lag(tmp_path):
    found = fit.fit_folder(block_runs(tmp_path, KNOWN, spike=150e-6), HELD, WINDOW)
    assert found["tau"] == pytest.approx(KNOWN["tau"], rel=0.02)


def test_knee_is_a_rounded_clamp():
    headroom = np.array([0.0, 0.08, 0.16, 0.5, 1.5])
    values = fit.knee(headroom, 0.16, 0.001)
    assert values == pytest.approx([0.0, 0.5, 1.0, 1.0, 1.0], abs=0.01)


def test_command_prints_the_parameters(tmp_path, capsys):
    assert fit.main([str(block_runs(tmp_path, KNOWN))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["g"]) == pytest.approx(KNOWN["g"], rel=1e-3)


def test_wake_lag_of_a_first_order_rise(tmp_path):
    for tau_wake in (1e-6, 3e-6, 6e-6):
        wake_run(tmp_path / "wake.dat", tau_wake, 1.8)
        time, columns = fit.read_table(tmp_path / "wake.dat", fit.WAKE_COLUMNS)
        assert fit.wake_lag(time, columns["current"], columns["wake"], 1.8) == pytest.approx(tau_wake, rel=0.02)


def test_wake_lag_counts_a_dead_time(tmp_path):
    # a first-order rise 2 us late loses the charge of a lag 2 us longer
    wake_run(tmp_path / "wake.dat", 3e-6, 1.8, delay=2e-6)
    time, columns = fit.read_table(tmp_path / "wake.dat", fit.WAKE_COLUMNS)
    assert fit.wake_lag(time, columns["current"], columns["wake"], 1.8) == pytest.approx(5e-6, rel=0.02)


def test_double_wake_lag_is_found(tmp_path):
    known = KNOWN | {"tau_wake": 2 * KNOWN["tau_wake"]}
    found = fit.fit_folder(block_runs(tmp_path, known), HELD, WINDOW)
    assert found["tau_wake"] == pytest.approx(2 * KNOWN["tau_wake"], rel=0.02)


def test_short_resistance_of_known_switches():
    electrode = np.arange(1.6, 1.8 + 1e-9, 0.01)
    below = 1.8 - electrode
    found = fit.short_resistance(electrode, below / 1.1e3, below / 1.3e3, 1.8)
    assert found == pytest.approx(1.2e3, rel=1e-6)


def test_double_short_resistance_is_found(tmp_path):
    known = KNOWN | {"rshort": 2 * KNOWN["rshort"]}
    found = fit.fit_folder(block_runs(tmp_path, known), HELD, WINDOW)
    assert found["rshort"] == pytest.approx(2 * KNOWN["rshort"], rel=1e-3)


def test_short_resistance_ignores_leakage_offset():
    electrode = np.arange(1.6, 1.8 + 1e-9, 0.01)
    below = 1.8 - electrode
    found = fit.short_resistance(electrode, below / 1.2e3 + 1e-9, below / 1.2e3 - 1e-9, 1.8)
    assert found == pytest.approx(1.2e3, rel=1e-6)


# input that must fail

def test_short_current_of_the_wrong_sign_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    short_run(tmp_path / "short.dat", KNOWN["rshort"], KNOWN["rshort"], 1.8, sign=-1.0)
    with pytest.raises(fit.FitError, match="does not flow from VDD"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_wake_current_of_the_wrong_sign_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    wake_run(tmp_path / "wake.dat", KNOWN["tau_wake"], 1.8, sign=1.0)
    with pytest.raises(fit.FitError, match="wrong way"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_mismatched_short_switches_fail():
    electrode = np.arange(1.6, 1.8 + 1e-9, 0.01)
    below = 1.8 - electrode
    with pytest.raises(fit.FitError, match="switches differ"):
        fit.short_resistance(electrode, below / 1.2e3, below / 2.4e3, 1.8)


def test_short_sweep_far_from_the_supply_fails():
    electrode = np.arange(0.0, 1.0, 0.01)
    with pytest.raises(fit.FitError, match="below VDD"):
        fit.short_resistance(electrode, 1.8 - electrode, 1.8 - electrode, 1.8)


def test_wake_that_never_rises_fails():
    time = np.linspace(0, 60e-6, 500)
    with pytest.raises(fit.FitError, match="never rises"):
        fit.wake_lag(time, np.full(500, -50e-6), np.zeros(500), 1.8)


def test_current_before_wake_fails(tmp_path):
    wake_run(tmp_path / "wake.dat", 3e-6, 1.8)
    time, columns = fit.read_table(tmp_path / "wake.dat", fit.WAKE_COLUMNS)
    current = columns["current"] - 5e-6
    with pytest.raises(fit.FitError, match="before wake rises"):
        fit.wake_lag(time, current, columns["wake"], 1.8)


def test_missing_wake_record_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    (tmp_path / "wake.dat").unlink()
    with pytest.raises(fit.FitError, match="no such file"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_missing_short_record_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    (tmp_path / "short.dat").unlink()
    with pytest.raises(fit.FitError, match="no such file"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_garbled_short_record_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    lines = (tmp_path / "short.dat").read_text().splitlines()
    lines[3] = "1.63e+00 1.4e-04 nan 1.8e+00"
    (tmp_path / "short.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_garbled_wake_record_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    lines = (tmp_path / "wake.dat").read_text().splitlines()
    lines[7] = "2.0e-05 -1.0e-05 timestep too small"
    (tmp_path / "wake.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_missing_record_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    (tmp_path / "compliance.dat").unlink()
    with pytest.raises(fit.FitError, match="no such file"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_no_sweeps_fail(tmp_path):
    block_runs(tmp_path, KNOWN)
    for path in tmp_path.glob("gain_*.dat"):
        path.unlink()
    with pytest.raises(fit.FitError, match="no vin sweep"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_empty_record_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    (tmp_path / "phase.dat").write_text("")
    with pytest.raises(fit.FitError, match="too few"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_short_record_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    lines = (tmp_path / "gain_2.dat").read_text().splitlines()
    (tmp_path / "gain_2.dat").write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(fit.FitError, match="at least"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_garbled_record_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    lines = (tmp_path / "compliance.dat").read_text().splitlines()
    lines[5] = "1.0e-01 -1.0e-04 no convergence"
    (tmp_path / "compliance.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_one_supply_cannot_give_a(tmp_path):
    with pytest.raises(fit.FitError, match="two supplies"):
        fit.fit_folder(block_runs(tmp_path, KNOWN, supplies=(1.8,)), HELD, WINDOW)


def test_no_sweep_at_the_corner_supply_fails():
    vin = np.linspace(0.05, 0.5, 19)
    sweeps = [(supply, HELD, vin, -2e-4 * vin) for supply in (1.62, 1.98)]
    with pytest.raises(fit.FitError, match="corner's supply"):
        fit.fit_gain(sweeps, 0.16, 0.03, 1.8)


def test_moving_supply_is_refused(tmp_path):
    block_runs(tmp_path, KNOWN)
    scale, columns = fit.read_table(tmp_path / "gain_1.dat", fit.GAIN_COLUMNS)
    write_wrdata(tmp_path / "gain_1.dat", scale, columns["vin"], columns["current"], np.linspace(1.6, 1.7, scale.size))
    with pytest.raises(fit.FitError, match="supply moves"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_curved_gain_does_not_fit():
    vin = np.linspace(0.05, 0.5, 19)
    sweeps = [(supply, HELD, vin, -2e-4 * vin ** 2 / 0.25) for supply in (1.62, 1.98)]
    with pytest.raises(fit.FitError, match="misses the sweeps"):
        fit.fit_gain(sweeps, 0.16, 0.03, 1.62)


def test_sweep_without_a_knee_fails():
    electrode = np.linspace(0, 1.0, 20)
    with pytest.raises(fit.FitError, match="never leaves compliance"):
        fit.fit_compliance(electrode, np.full(20, -100e-6), 1.8)


def test_current_without_an_edge_fails():
    time = np.linspace(0, 225e-6, 500)
    with pytest.raises(fit.FitError, match="never rises"):
        fit.edge_lag(time, np.full(500, -50e-6), np.zeros(500), 1.8, 50e-6)


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert fit.main([str(tmp_path / "nothing")]) == 1
    assert "no vin sweep" in capsys.readouterr().err


def test_dac_sweep_off_a_line_through_zero_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    code = np.arange(25, 251, 25)
    current = -(KNOWN["g_dac"] * code + 2e-6)
    write_wrdata(tmp_path / "dac_2.dat", code, code, current, np.full(code.size, 1.8))
    with pytest.raises(fit.FitError, match="misses the code sweep"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_dac_sweep_without_the_named_code_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    code = np.arange(20, 241, 20)
    current = -KNOWN["g_dac"] * code
    write_wrdata(tmp_path / "dac_3.dat", code, code, current, np.full(code.size, 1.98))
    with pytest.raises(fit.FitError, match="does not hold code 125"):
        fit.fit_folder(tmp_path, HELD, WINDOW)


def test_missing_dac_record_fails(tmp_path):
    block_runs(tmp_path, KNOWN)
    for path in tmp_path.glob("dac_*.dat"):
        path.unlink()
    with pytest.raises(fit.FitError, match="no DAC code sweep"):
        fit.fit_folder(tmp_path, HELD, WINDOW)
