import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "flow_bench", Path(__file__).resolve().parent.parent / "scripts" / "flow_bench.py")
flow_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_bench)

DATABASE = '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n</report-database>\n'


def metrics(tmp_path, **values):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(values))
    return path


def reports(tmp_path, database=DATABASE, count="0\n"):
    if database is not None:
        (tmp_path / "6_drc.lyrdb").write_text(database)
    if count is not None:
        (tmp_path / "6_drc_count.rpt").write_text(count)
    return tmp_path


def test_slack_is_read(tmp_path):
    path = metrics(tmp_path, finish__timing__hold__ws=0.207592)
    assert flow_bench.read_metric(path, "finish__timing__hold__ws", float) == pytest.approx(0.207592)


@pytest.mark.parametrize("value", ["N/A", None, 1e30, float("inf")])
def test_a_slack_that_is_no_number_fails(tmp_path, value, capsys):
    path = metrics(tmp_path, finish__timing__hold__ws=value)
    with pytest.raises(SystemExit) as exit_info:
        flow_bench.read_metric(path, "finish__timing__hold__ws", float)
    assert exit_info.value.code == 1
    assert "finish__timing__hold__ws" in capsys.readouterr().err


def test_a_missing_metric_fails(tmp_path, capsys):
    path = metrics(tmp_path, finish__timing__setup__ws=4994.77)
    with pytest.raises(SystemExit):
        flow_bench.read_metric(path, "finish__timing__hold__ws", float)
    assert "has no finish__timing__hold__ws" in capsys.readouterr().err


def test_a_missing_or_garbled_metrics_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        flow_bench.read_metric(tmp_path / "5_2_route.json", "detailedroute__route__drc_errors", int)
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(SystemExit):
        flow_bench.read_metric(tmp_path / "5_2_route.json", "detailedroute__route__drc_errors", int)


def test_drc_count_is_read(tmp_path):
    assert flow_bench.read_drc_count(reports(tmp_path, count="3\n")) == 3


@pytest.mark.parametrize("database, count", [
    (None, "0\n"),
    ("DRC not supported on this platform\n", "0\n"),
    (DATABASE, None),
    (DATABASE, ""),
    (DATABASE, "zero\n"),
])
def test_a_missing_drc_report_fails(tmp_path, database, count):
    with pytest.raises(SystemExit):
        flow_bench.read_drc_count(reports(tmp_path, database, count))


def test_no_flow_home_fails(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit):
        flow_bench.main()
    assert "FLOW_HOME" in capsys.readouterr().err
