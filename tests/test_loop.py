import shutil
import subprocess

import numpy as np
import pytest

from measure import loop


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(dc_gain, pole1, pole2):
    frequency = np.logspace(0, 12, 400001)
    gain = two_pole(frequency, dc_gain, pole1, pole2)
    k = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[k]))


@pytest.mark.parametrize("pole2", [1e6, 1e7, 1e8])
def test_two_pole_known_margin(pole2):
    frequency = np.logspace(2, 10, 801)
    margin, _ = loop.phase_margin(frequency, two_pole(frequency, 1000, 1e4, pole2))
    assert margin == pytest.approx(exact_margin(1000, 1e4, pole2), abs=0.5)


def test_sign_of_the_phase():
    # one pole alone leaves 90 degrees, never 270
    frequency = np.logspace(2, 10, 801)
    margin, unity = loop.phase_margin(frequency, two_pole(frequency, 100, 1e4, 1e12))
    assert margin == pytest.approx(90, abs=1)
    assert unity == pytest.approx(1e6, rel=0.02)


def synthetic(frequency, crossings):
    """Gain whose magnitude falls through one at each (frequency, phase) pair and recovers between."""
    magnitude_db = np.full(frequency.size, 20.0)
    phase = np.zeros(frequency.size)
    for unity, degrees in crossings:
        near = np.abs(np.log10(frequency / unity)) < 0.5
        magnitude_db[near] = -40 * np.log10(frequency[near] / unity)
        magnitude_db[near & (frequency > unity)] = -20.0
        phase[near] = degrees
    magnitude_db[frequency > crossings[-1][0]] = -20.0
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("order", [[(1e5, -120.0), (1e7, -150.0)], [(1e5, -150.0), (1e7, -120.0)]])
def test_worst_crossing_in_either_order(order):
    frequency = np.logspace(3, 9, 6001)
    margin, unity = loop.phase_margin(frequency, synthetic(frequency, order))
    assert margin == pytest.approx(30.0, abs=0.5)
    worst = min(order, key=lambda pair: 180 + pair[1])
    assert unity == pytest.approx(worst[0], rel=0.02)


def test_gain_below_one_fails():
    frequency = np.logspace(2, 10, 801)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, two_pole(frequency, 0.5, 1e4, 1e6))


def test_no_crossing_fails():
    frequency = np.logspace(2, 4, 101)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, two_pole(frequency, 1000, 1e6, 1e8))


PROBE_DECK = """two-stage loop behind a Tian probe
g1 a 0 b 0 1m
r1 a 0 100k
c1 a 0 100p
g2 0 c a 0 1m
r2 c 0 10k
c2 c 0 1p
cb b 0 0.2p
vtian c b dc 0 ac 1
itian 0 c dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10g
let v_re = real(v(c))
let v_im = imag(v(c))
let i_re = real(i(vtian))
let i_im = imag(i(vtian))
wrdata run1.txt v_re v_im i_re i_im
alter vtian ac = 0
alter itian ac = 1
ac dec 50 1k 10g
let v_re = real(v(c))
let v_im = imag(v(c))
let i_re = real(i(vtian))
let i_im = imag(i(vtian))
wrdata run2.txt v_re v_im i_re i_im
.endc
.end
"""


def test_probe_wiring_through_ngspice(tmp_path):
    # the loop bench wires its probe the same way: source + node driven, current injected there
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / "probe.sp").write_text(PROBE_DECK)
    subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, check=True, capture_output=True)
    margin, unity = loop.from_files(str(tmp_path / "run1.txt"), str(tmp_path / "run2.txt"))
    s_poles = (1 / (2 * np.pi * 100e3 * 100e-12), 1 / (2 * np.pi * 10e3 * 1.2e-12))
    assert margin == pytest.approx(exact_margin(1000, *s_poles), abs=0.5)


def test_command_fails_on_missing_run(tmp_path):
    assert loop.main(["--case", "pm", str(tmp_path / "x1"), str(tmp_path / "x2")]) == 1


def test_command_prints_worst_of_each_figure(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / "probe.sp").write_text(PROBE_DECK)
    subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, check=True, capture_output=True)
    run1, run2 = str(tmp_path / "run1.txt"), str(tmp_path / "run2.txt")
    assert loop.main(["--case", "pm_a", run1, run2, "--case", "pm_b", run1, run2]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == ["pm_a", "pm_b"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(48.27, abs=0.5)
