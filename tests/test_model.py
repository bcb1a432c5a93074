import shutil
import subprocess

import numpy as np
import pytest

from model import fit as model_fit
from model.bench import compile_model, main, model_deck, model_parameters
from model.paths import header_at, path_deck, read_sweeps

QUIET = {"e0": 0.0, "e1": 0.0, "ei": 0.0, "g": 0.0, "vk": -10.0, "rk": 0.0, "vh": 0.1,
         "il": 0.0, "ea": 1.12}
TRUE = {"e0": 2.5e-3, "e1": 1.5e-5, "ei": 90.0, "g": 3e-5, "vk": 0.9, "rk": 6e3, "vh": 0.09,
        "il": 1.0e-9, "ea": 1.25}
TRUE_LOW = {"e0": -1.5e-3, "e1": 2e-5, "ei": 800.0, "g": -4e-5, "vk": 0.3, "rk": 1.5e5, "vh": 0.12,
            "il": 1.5e-10, "ea": 1.0}


def grid():
    temps = np.array([-40.0, 40.0, 100.0, 125.0]) + 273.15
    currents = np.array([100e-9, 200e-9, 500e-9, 2e-6, 10e-6, 30e-6, 70e-6])
    pads = np.array([1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 2.3, 2.8])
    t, i, v = np.meshgrid(temps, currents, pads, indexing="ij")
    return i.ravel(), v.ravel(), t.ravel()


def low_grid():
    temps = np.array([-40.0, 70.0, 125.0]) + 273.15
    currents = np.array([50e-9, 100e-9, 300e-9, 1e-6, 5e-6])
    pads = np.array([1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 2.3, 2.8])
    t, i, v = np.meshgrid(temps, currents, pads, indexing="ij")
    return i.ravel(), v.ravel(), t.ravel()


def test_plain_copy_is_ten_times_the_input():
    ipad = model_fit.pad_current(QUIET, [1e-6, 50e-6], [2.3, 1.8], [300.15, 398.15])
    assert np.allclose(ipad, [10e-6, 500e-6], rtol=1e-12)


def test_pad_slope_and_input_loss_signs():
    params = dict(QUIET, g=1e-3, il=1e-9)
    # at the loss's reference temperature the law is one, and the loss is taken from the input
    ipad = model_fit.pad_current(params, 1e-6, 2.8, model_fit.T_LEAK)
    assert ipad == pytest.approx(10 * (1 + 0.5e-3) * (1e-6 - 1e-9), rel=1e-12)
    colder = model_fit.pad_current(params, 1e-6, 2.8, model_fit.T_LEAK - 40)
    assert 10e-6 * (1 + 0.5e-3) - colder < 1e-9


def test_low_range_known_answer():
    params = dict(QUIET, e0=1e-3, g=1e-3, il=1e-9)
    ipad = model_fit.pad_current(params, [1e-6, 5e-6], [2.8, 1.8], model_fit.T_LEAK, model_fit.GAIN_LOW)
    expected = [100 * (1 + 1e-3) * (1 + 0.5e-3) * (1e-6 - 1e-9),
                100 * (1 + 1e-3) * (1 - 0.5e-3) * (5e-6 - 1e-9)]
    assert np.allclose(ipad, expected, rtol=1e-12)


def test_headroom_takes_current_at_low_pad_and_high_input():
    params = dict(QUIET, vk=1.0, rk=5e3, vh=0.05)
    low_pad = model_fit.pad_current(params, 70e-6, 1.3, 300.15) / 700e-6
    high_pad = model_fit.pad_current(params, 70e-6, 2.3, 300.15) / 700e-6
    small = model_fit.pad_current(params, 1e-6, 1.3, 300.15) / 10e-6
    assert low_pad < 0.5 < 0.999 < high_pad
    assert small > 0.99


def test_fit_recovers_known_parameters():
    iin, vpad, temp = grid()
    ipad = model_fit.pad_current(TRUE, iin, vpad, temp)
    params, residual_pct = model_fit.fit(iin, vpad, temp, ipad)
    assert residual_pct < 1e-3
    for name in ("e0", "e1", "g", "il", "ea"):
        assert params[name] == pytest.approx(TRUE[name], rel=0.05), name


def test_fit_recovers_known_low_range_parameters():
    iin, vpad, temp = low_grid()
    ipad = model_fit.pad_current(TRUE_LOW, iin, vpad, temp, model_fit.GAIN_LOW)
    params, residual_pct = model_fit.fit(iin, vpad, temp, ipad, low_range=True)
    assert residual_pct < 1e-3
    for name in ("e0", "e1", "g", "il", "ea"):
        assert params[name] == pytest.approx(TRUE_LOW[name], rel=0.05), name


def test_low_range_names_and_refusals():
    assert model_parameters(TRUE_LOW, low_range=True)["rk_low"] == 1.5e5
    assert set(model_parameters(TRUE)) == set(model_fit.NAMES)
    with pytest.raises(ValueError):
        model_parameters({k: v for k, v in TRUE_LOW.items() if k != "il"}, low_range=True)
    with pytest.raises(ValueError):
        model_parameters(dict(TRUE_LOW, gain=100.0), low_range=True)
    iin, vpad, temp = low_grid()
    ipad = model_fit.pad_current(TRUE_LOW, iin, vpad, temp, model_fit.GAIN_LOW)
    ipad[-1] = np.inf
    with pytest.raises(ValueError):
        model_fit.fit(iin, vpad, temp, ipad, low_range=True)


@pytest.mark.parametrize("argv", [["--range", "2"], ["--range", "low"], ["--range"]])
def test_bench_refuses_a_garbled_range(argv):
    with pytest.raises(SystemExit):
        main(argv)


def test_gain_error_of_a_sourcing_path_is_large():
    assert model_fit.gain_error_pct([1.0], [-1.0]) == pytest.approx(200.0)


def test_gain_error_takes_the_worst_either_way():
    ref = np.array([1.0, 2.0, 4.0])
    assert model_fit.gain_error_pct([1.01, 1.96, 4.0], ref) == pytest.approx(2.0)
    assert model_fit.gain_error_pct([0.98, 2.02, 4.0], ref) == pytest.approx(2.0)
    assert model_fit.gain_error_pct([1.0, 2.0, 4.04], ref) == pytest.approx(1.0)


@pytest.mark.parametrize("model, ref", [
    ([1.0, np.nan], [1.0, 1.0]),
    ([1.0], [1.0, 1.0]),
    ([], []),
    ([1.0, 1.0], [1.0, 0.0]),
])
def test_gain_error_refuses_garbled_input(model, ref):
    with pytest.raises(ValueError):
        model_fit.gain_error_pct(model, ref)


def test_fit_refuses_garbled_input():
    iin, vpad, temp = grid()
    ipad = model_fit.pad_current(TRUE, iin, vpad, temp)
    ipad[3] = np.nan
    with pytest.raises(ValueError):
        model_fit.fit(iin, vpad, temp, ipad)
    with pytest.raises(ValueError):
        model_fit.fit(iin[:-1], vpad, temp, ipad)


def test_header_temperature_is_replaced():
    header = "* corner\n.option seed=1\n.temp -40\n.param vdd=3.0\n"
    assert ".temp 85\n" in header_at(header, 85)
    assert "-40" not in header_at(header, 85)
    with pytest.raises(ValueError):
        header_at("* corner\n.param vdd=3.0\n", 85)


def test_sweep_file_is_checked(tmp_path):
    pads = (2.8, 2.75)
    head = "v-sweep -i(vpad) i(v.xbench.vpin0)\n"
    good = tmp_path / "good.txt"
    good.write_text(head + "2.8 1e-6 1e-7\n2.75 2e-6 1e-7\n2.8 1e-5 1e-6\n2.75 3e-5 1e-6\n")
    ipad, iin = read_sweeps(good, pads, 2)
    # one row a current, in the order of the outer sweep, pads along the row
    assert np.allclose(ipad, [[1e-6, 2e-6], [1e-5, 3e-5]])
    assert np.allclose(iin, [[1e-7, 1e-7], [1e-6, 1e-6]])
    with pytest.raises(ValueError):
        read_sweeps(good, pads, 3)
    short = tmp_path / "short.txt"
    short.write_text(head + "2.8 1e-6 1e-7\n2.75 2e-6 1e-7\n2.8 1e-5 1e-6\n")
    with pytest.raises(ValueError):
        read_sweeps(short, pads, 2)
    # the second block's pads do not follow the grid
    shifted = tmp_path / "shifted.txt"
    shifted.write_text(head + "2.8 1e-6 1e-7\n2.75 2e-6 1e-7\n2.75 1e-5 1e-6\n2.8 3e-5 1e-6\n")
    with pytest.raises(ValueError):
        read_sweeps(shifted, pads, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(head + "2.8 1e-6\n2.75 2e-6 1e-7 4\n")
    with pytest.raises(ValueError):
        read_sweeps(garbled, pads, 1)


def test_path_deck_steps_the_currents_in_one_sweep():
    deck = path_deck("* corner\n.temp 27\n", "core.spice", 85.0, (1e-7, 2e-6, 7e-5), (2.8, 2.7), "p")
    assert ".temp 85\n" in deck
    assert "bref0 ref0 0 i=pwl(v(ctl), 0, 1.000000e-07, 1, 2.000000e-06, 2, 7.000000e-05)" in deck
    # pad inside from the top of the window, control voltage outside through 0, 1 and 2
    assert "dc vpad 2.8000 2.6750 -0.1000 vctl 0 2.25 1" in deck
    assert deck.count("\ndc ") == 1 and "iref0" not in deck


@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="needs openvaf and ngspice")
def test_verilog_a_follows_the_same_equations(tmp_path):
    osdi = compile_model(tmp_path)
    points = [(200e-9, 1.8), (5e-6, 2.3), (70e-6, 1.4), (70e-6, 2.8)]
    for temp in (-40.0, 125.0):
        deck = tmp_path / f"model_{temp:+.0f}.sp"
        deck.write_text(model_deck(osdi, TRUE, temp, points, f"out_{temp:+.0f}"))
        subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
        table = np.loadtxt(tmp_path / f"out_{temp:+.0f}_0.txt", skiprows=1, ndmin=2)
        ngspice = -table[0, 1:]
        python = model_fit.pad_current(TRUE, [p[0] for p in points], [p[1] for p in points], temp + 273.15)
        assert np.allclose(ngspice, python, rtol=1e-6)


@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="needs openvaf and ngspice")
def test_verilog_a_low_range_follows_the_same_equations(tmp_path):
    osdi = compile_model(tmp_path)
    points = [(50e-9, 1.8), (1e-6, 2.8), (5e-6, 1.3), (5e-6, 2.3)]
    for temp in (-40.0, 125.0):
        deck = tmp_path / f"low_{temp:+.0f}.sp"
        deck.write_text(model_deck(osdi, TRUE_LOW, temp, points, f"low_{temp:+.0f}", low_range=True))
        subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
        table = np.loadtxt(tmp_path / f"low_{temp:+.0f}_0.txt", skiprows=1, ndmin=2)
        ngspice = -table[0, 1:]
        python = model_fit.pad_current(TRUE_LOW, [p[0] for p in points], [p[1] for p in points], temp + 273.15,
                                       model_fit.GAIN_LOW)
        assert np.allclose(ngspice, python, rtol=1e-6)
