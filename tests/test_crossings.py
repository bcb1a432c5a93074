import pytest

from measure import crossings

GAIN = """\
gain ss_hot_lv: gain_min=9.9713, gain_max=10.002, gain_200n_min=9.7731, gain_200n_max=10.002, icentre=0.00050017, flat_pct=-2.3779e-05
row gain_min, met on the schematic: 9.9713 (at least 9.85) at ss_hot_lv
row gain_200n_min, missed on the schematic: 9.7731 (at least 9.8) at ss_hot_lv
Not a sign-off. Schematic of level_shifter, drccm_core and 3 more; runs in build/crossings/ss_hot_lv/gain/spec
"""


def test_known_output():
    figures, rows, source = crossings.parse_output(GAIN, "gain", "ss_hot_lv")
    assert figures["gain_min"] == "9.9713"
    assert figures["flat_pct"] == "-2.3779e-05"
    assert len(figures) == 6
    assert [row.name for row in rows] == ["gain_min", "gain_200n_min"]
    assert rows[1].status == "missed on the schematic"
    assert rows[1].limit == "at least 9.8"
    assert source == "Schematic of level_shifter, drccm_core and 3 more"


def test_ranges_and_sigma_are_kept_as_printed():
    line = "mux_switch ff_hot_lv: before=0.70907..1.2355, spread=1.2e-06..2.5e-06(sigma 3.1e-07), drop_mv=7.0036"
    figures = crossings.parse_figures(line, "mux_switch", "ff_hot_lv")
    assert figures == {"before": "0.70907..1.2355", "spread": "1.2e-06..2.5e-06(sigma 3.1e-07)", "drop_mv": "7.0036"}


def test_other_corner_is_not_taken():
    with pytest.raises(crossings.CrossingsError, match="no figures"):
        crossings.parse_output(GAIN, "gain", "ff_hot_lv")


@pytest.mark.parametrize("line", [
    "gain ss_hot_lv: gain_min 9.97, gain_max=10.0",
    "gain ss_hot_lv: gain_min=about ten",
    "gain ss_hot_lv: gain_min=9.97, gain_min=9.98",
    "gain ss_hot_lv: ",
])
def test_garbled_figures_fail(line):
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_output(line, "gain", "ss_hot_lv")


def test_garbled_row_fails():
    with pytest.raises(crossings.CrossingsError, match="row"):
        crossings.parse_output(GAIN + "row gain_max met\n", "gain", "ss_hot_lv")


def test_empty_output_fails():
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_output("", "gain", "ss_hot_lv")


def test_failed_run_is_written_down():
    corners = [{"name": "ff_hot_lv", "process": "ff", "temp": 125, "vdd": 3.0, "params": {"vddl": 1.62},
                "res": "low", "cap": "low"}]
    output = GAIN.replace("ss_hot_lv", "ff_hot_lv")
    runs = []
    for bench, _ in crossings.BENCHES:
        run = crossings.Run(bench, "ff_hot_lv", crossings.command(bench, "ff_hot_lv"), seconds=12)
        if bench == "gain":
            run.figures, run.rows, run.source = crossings.parse_output(output, "gain", "ff_hot_lv")
        else:
            run.error = "exit status 1, no figures printed"
            run.output = "ngspice: timestep too small\n"
        runs.append(run)
    rows = {"gain.gain_200n_min": {"gain_200n_min": True}}

    text = crossings.render(corners, runs, rows, seconds=90, jobs=3, revision="commit 0000000")
    assert "9.7731 missed" in text
    assert "at least 9.8 (``gain_200n_min``)" in text
    assert "``signoff sim signoff/crossings/crossings.toml loop --corner ff_hot_lv`` failed" in text
    assert "timestep too small" in text
    assert "make crossings" in text
