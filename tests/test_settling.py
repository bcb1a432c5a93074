import math

import numpy as np
import pytest

from measure import settling, table


def step(tau, final=2e-6, start=1e-6, edge=10e-6, stop=200e-6, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))
    return time, value


def write(path, time, value, name="ipad"):
    rows = [f"time {name}"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, value)]
    path.write_text("\n".join(rows) + "\n")


def test_exponential_known_answer():
    # 0.5% of a full step is reached after tau * ln(200)
    time, value = step(tau=2e-6, start=0.0)
    seconds = settling.settle_time(time, value, edge=10e-6)
    assert seconds == pytest.approx(2e-6 * math.log(200), rel=0.01)


def test_twice_the_tau_twice_the_time():
    fast = settling.settle_time(*step(tau=1e-6), edge=10e-6)
    slow = settling.settle_time(*step(tau=2e-6), edge=10e-6)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_rising_and_falling_steps_agree():
    # the same relative error decays from above and from below
    rising = settling.settle_time(*step(tau=1e-6, start=1e-6, final=2e-6), edge=10e-6)
    time, value = step(tau=1e-6, start=3e-6, final=2e-6)
    falling = settling.settle_time(time, value, edge=10e-6)
    assert rising == pytest.approx(falling, rel=0.02)


def test_time_counts_from_the_edge():
    early = settling.settle_time(*step(tau=1e-6, edge=10e-6), edge=10e-6)
    late = settling.settle_time(*step(tau=1e-6, edge=30e-6), edge=30e-6)
    assert early == pytest.approx(late, rel=0.02)
    assert early == pytest.approx(1e-6 * math.log(100), rel=0.02)


def test_ringing_takes_the_last_exit():
    time = np.linspace(0, 100e-6, 40001)
    edge = 5e-6
    after = np.clip(time - edge, 0, None)
    value = 1e-6 * (1 + 0.2 * np.exp(-after / 5e-6) * np.cos(2 * np.pi * after / 4e-6))
    seconds = settling.settle_time(time, value, edge)
    # the envelope reaches the band at 5 us * ln(40); the last peak outside it lies within a period
    envelope = 5e-6 * math.log(40)
    assert envelope - 4e-6 < seconds <= envelope


def test_unsettled_record_fails():
    with pytest.raises(settling.SettlingError):
        settling.settle_time(*step(tau=50e-6, stop=60e-6), edge=10e-6)


def test_edge_outside_record_fails():
    with pytest.raises(settling.SettlingError):
        settling.settle_time(*step(tau=1e-6), edge=500e-6)


def test_command_prints_microseconds(tmp_path, capsys):
    write(tmp_path / "settle.txt", *step(tau=2e-6, start=0.0))
    assert settling.main([str(tmp_path / "settle.txt"), "--edge", "10e-6"]) == 0
    line = capsys.readouterr().out.strip()
    name, value = line.split(" = ")
    assert name == "t_us"
    assert float(value) == pytest.approx(2 * math.log(200), rel=0.01)


def test_command_fails_on_missing_file(tmp_path):
    assert settling.main([str(tmp_path / "absent.txt"), "--edge", "1e-6"]) == 1


def test_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "settle.txt"
    write(path, *step(tau=2e-6))
    text = path.read_text().splitlines()
    text[50] = "1.0e-6 nan"
    path.write_text("\n".join(text))
    assert settling.main([str(path), "--edge", "10e-6"]) == 1


def test_reader_refuses_missing_column(tmp_path):
    path = tmp_path / "settle.txt"
    write(path, *step(tau=2e-6), name="other")
    with pytest.raises(table.TableError):
        table.read(path, ["time", "ipad"])


def test_reader_refuses_short_row(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("time ipad\n0 1\n1e-6\n2e-6 1\n")
    with pytest.raises(table.TableError):
        table.read(path, ["time", "ipad"])
