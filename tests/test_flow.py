import shutil
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).parent / "cases" / "flow"


def work_tree(root, route="route.log", drc="drc.lyrdb", slow="timing_a.rpt", fast="timing_b.rpt"):
    files = {
        root / "logs" / flow.RUN / "5_2_route.log": route,
        root / "reports" / flow.RUN / "6_drc.lyrdb": drc,
        root / "timing_slow.rpt": slow,
        root / "timing_fast.rpt": fast,
    }
    for target, case in files.items():
        if case is not None:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, target)
    return root


def test_known_answer(tmp_path, capsys):
    # 3 routing, 1 antenna net and 2 DRC items; setup worst at slow, hold worst (negative) at fast
    assert flow.main([str(work_tree(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6",
        "setup_slack_ns = 12.5000",
        "hold_slack_ns = -0.0420",
    ]


def test_worst_corner_in_either_order(tmp_path):
    forward = flow.figures(work_tree(tmp_path / "ab", slow="timing_a.rpt", fast="timing_b.rpt"))
    backward = flow.figures(work_tree(tmp_path / "ba", slow="timing_b.rpt", fast="timing_a.rpt"))
    assert forward == backward
    assert forward["setup_slack_ns"] == 12.5
    assert forward["hold_slack_ns"] == -0.042


def test_last_pass_counts():
    log = (CASES / "route.log").read_text()
    assert flow.route_violations(log) == 3
    assert flow.antenna_violations(log) == 1


@pytest.mark.parametrize(
    "broken",
    [
        {"route": "route_unfinished.log"},
        {"route": None},
        {"drc": "drc_truncated.lyrdb"},
        {"drc": "timing_a.rpt"},
        {"drc": None},
        {"slow": "timing_untimed.rpt"},
        {"fast": "timing_no_hold.rpt"},
        {"fast": None},
    ],
)
def test_missing_or_garbled_input_fails(tmp_path, broken):
    assert flow.main([str(work_tree(tmp_path, **broken))]) == 1
