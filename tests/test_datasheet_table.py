import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("datasheet_table", Path(__file__).parent.parent / "doc/datasheet_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

UPPER = {"name": "settling", "figure": "settling.t_us", "max": 20, "unit": "us"}
LOWER = {"name": "loop", "figure": "loop.pm_deg", "min": 55}
BAND = {"name": "gain_5u", "figure": "mismatch.gain", "min": 9.85, "max": 10.15}


@pytest.mark.parametrize("values", [[8.0, 19.0], [19.0, 8.0]])
def test_worst_of_an_upper_bound_is_the_highest(values):
    assert table.worst(UPPER, values) == 19.0


@pytest.mark.parametrize("values", [[70.0, 56.0], [56.0, 70.0]])
def test_worst_of_a_lower_bound_is_the_lowest(values):
    assert table.worst(LOWER, values) == 56.0


@pytest.mark.parametrize("values, expected", [
    ([9.9, 10.12, 10.01], 10.12),
    ([10.01, 10.12, 9.9], 10.12),
    ([9.86, 10.02], 9.86),
    ([10.02, 9.86], 9.86),
])
def test_worst_of_a_band_is_farthest_from_its_centre(values, expected):
    assert table.worst(BAND, values) == expected


def test_cells_take_each_corner_and_judge_the_row():
    texts, status = table.cells(UPPER, [("tt", 8.0), ("ff_hot", 19.0), ("ff_hot", 9.0), ("ss_hot_lv", 12.0)])
    assert texts == ["8", "", "", "19", "12"]
    assert status == "met"
    texts, status = table.cells(UPPER, [("tt sample 3", 21.0), ("tt sample 4", 8.0)])
    assert texts[0] == "21" and status == "missed"
    assert table.cells(UPPER, [])[1] == "not measured"


def test_cells_refuse_an_unknown_place():
    with pytest.raises(ValueError):
        table.cells(UPPER, [("nokit_corner", 8.0)])


def test_a_value_that_is_not_a_number_never_meets():
    assert not table.meets(UPPER, float("nan"))
