from pathlib import Path

import pytest

from measure import logic_bench
from measure.logic_bench import BenchError

CASES = Path(__file__).parent / "cases" / "logic"

OUTPUT = """\
FAIL    2545 ns  channel 0 on: dut en=0 pre=0 sel=0000 vsense=0 range=0, model en=1 pre=1
FAIL  106070 ns  key bit 0 wrong: dut en=1 pre=1 sel=1000, model en=0 pre=0 sel=0000
checks = 3060
failures = 2
logic/test_entry_tb.sv:255: $finish called at 145800000 (1ps)
"""


def test_counts_known_answer():
    assert logic_bench.parse_count(OUTPUT, "failures") == 2
    assert logic_bench.parse_count(OUTPUT, "checks") == 3060


def test_figure_of_another_name_is_not_taken():
    with pytest.raises(BenchError, match="no 'unknown_outputs"):
        logic_bench.parse_count(OUTPUT, "unknown_outputs")


def test_missing_figure_fails():
    truncated = OUTPUT.replace("failures = 2\n", "")
    with pytest.raises(BenchError, match="no 'failures"):
        logic_bench.parse_count(truncated, "failures")


@pytest.mark.parametrize("line", ["failures = two", "failures = -1", "failures = 2.5", "failures =", "failures = 2 3"])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError, match="unreadable"):
        logic_bench.parse_count(OUTPUT.replace("failures = 2", line), "failures")


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="2 'failures' lines"):
        logic_bench.parse_count(OUTPUT + "failures = 0\n", "failures")


def test_bench_without_checks_fails():
    with pytest.raises(BenchError, match="no checks"):
        logic_bench.bench_figure(OUTPUT.replace("checks = 3060", "checks = 0"), "failures", "checks")


def test_icarus_run_known_answer(tmp_path):
    output = logic_bench.simulate(tmp_path, "figures", "figures_tb", [str(CASES / "figures_tb.sv")])
    assert logic_bench.bench_figure(output, "failures", "checks") == 1


def test_bench_that_stops_early_fails(tmp_path):
    with pytest.raises(BenchError, match="vvp exited"):
        logic_bench.simulate(tmp_path, "fatal", "fatal_tb", [str(CASES / "fatal_tb.sv")])


def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog exited"):
        logic_bench.simulate(tmp_path, "broken", "broken_tb", [str(CASES / "broken_tb.sv")])


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing source"):
        logic_bench.simulate(tmp_path, "missing", "missing_tb", [str(CASES / "missing_tb.sv")])


def test_missing_cell_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="missing cell model"):
        logic_bench.cell_models()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BenchError, match="PDK_ROOT"):
        logic_bench.cell_models()


def test_run_without_sources_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() != 0
    assert "=" not in capsys.readouterr().out
