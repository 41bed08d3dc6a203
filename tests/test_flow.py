import json

import pytest

from test_cli import assert_failed, check, run


def write_metrics(folder, setup=(797.1, 798.9), hold=(0.52, 0.13), drc=2, antenna=3, unrouted=4,
                  overall=None):
    final = {"finish__route__net__unrouted": unrouted}
    for check_name, (slow, fast) in (("setup", setup), ("hold", hold)):
        final[f"finish__timing__{check_name}__ws__corner:slow"] = slow
        final[f"finish__timing__{check_name}__ws__corner:fast"] = fast
        final[f"finish__timing__{check_name}__ws"] = min(slow, fast)
    final.update(overall or {})
    route = {
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    }
    (folder / "6_report.json").write_text(json.dumps(final))
    (folder / "5_2_route.json").write_text(json.dumps(route))


@pytest.mark.parametrize("setup, hold", [((797.1, 798.9), (0.52, 0.13)), ((798.9, 797.1), (0.13, 0.52))])
def test_flow(tmp_path, setup, hold):
    write_metrics(tmp_path, setup, hold)
    check(run("flow", tmp_path), [
        ("setup_slack_ns", 797.1),
        ("hold_slack_ns", 0.13),
        ("violations", 9),
        ("setup_slack_slow_ns", setup[0]),
        ("setup_slack_fast_ns", setup[1]),
        ("hold_slack_slow_ns", hold[0]),
        ("hold_slack_fast_ns", hold[1]),
    ])


def test_flow_negative_slack(tmp_path):
    write_metrics(tmp_path, hold=(0.2, -0.05), drc=0, antenna=0, unrouted=0)
    result = run("flow", tmp_path)
    check(result, [
        ("setup_slack_ns", 797.1),
        ("hold_slack_ns", -0.05),
        ("violations", 0),
        ("setup_slack_slow_ns", 797.1),
        ("setup_slack_fast_ns", 798.9),
        ("hold_slack_slow_ns", 0.2),
        ("hold_slack_fast_ns", -0.05),
    ])


def test_flow_rejects_another_corner(tmp_path):
    # a third corner, timed by the flow but not by us, holds the worst hold slack
    write_metrics(tmp_path, overall={"finish__timing__hold__ws": -0.3})
    assert_failed(run("flow", tmp_path))


@pytest.mark.parametrize("fault", [
    "no_route_file", "garbled", "list", "no_hold_corner", "not_a_number", "negative_count",
    "fractional_count", "boolean",
])
def test_flow_rejects_bad_metrics(tmp_path, fault):
    write_metrics(tmp_path)
    final = json.loads((tmp_path / "6_report.json").read_text())
    route = tmp_path / "5_2_route.json"
    if fault == "no_route_file":
        route.unlink()
    elif fault == "garbled":
        route.write_text('{"detailedroute__route__drc_errors": 0, ')
    elif fault == "list":
        route.write_text("[0, 0]")
    elif fault == "no_hold_corner":
        del final["finish__timing__hold__ws__corner:fast"]
    elif fault == "not_a_number":
        final["finish__timing__setup__ws__corner:slow"] = "N/A"
    elif fault == "negative_count":
        final["finish__route__net__unrouted"] = -1
    elif fault == "fractional_count":
        final["finish__route__net__unrouted"] = 0.5
    elif fault == "boolean":
        final["finish__route__net__unrouted"] = False
    (tmp_path / "6_report.json").write_text(json.dumps(final))
    assert_failed(run("flow", tmp_path))
