import pytest

from lizard_ohm import report

LIMITS = '''
[[spec]]
name = "bandwidth"
about = "Bandwidth"
figure = "ac.bw_mhz"

[[spec]]
name = "flow_setup"
about = "Setup slack"
figure = "flow.setup_slack_ns"

[[spec]]
name = "model_bandwidth"
about = "Model bandwidth"
figure = "model.bw_error_pct"
'''

OWN = '''
include = "limits.toml"

[[spec]]
name = "supply_rejection"
about = "Supply gain"
figure = "psr.vdd_100khz_na_v"
'''

TABLE = '''| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Setup slack | at least 0 | 1.2 | ns | tt | 1.2 | 1.2 | met |
| Bandwidth | at least 1 | 1.36 | MHz | ss_hot | 1.36 | 1.96 | met on the schematic |
'''


def test_each_row_gets_the_view_of_its_bench():
    table = report.with_views(TABLE, report.views(LIMITS)).splitlines()
    assert table[0].endswith("| Status | View |")
    assert table[2].endswith("| met | routed layout |")
    assert table[3].endswith("| met on the schematic | extracted leaves |")
    assert report.views(LIMITS)["Model bandwidth"] == "model and extracted leaves"


def test_a_row_that_the_limits_do_not_name_fails():
    with pytest.raises(report.ReportError):
        report.with_views(TABLE.replace("| Bandwidth |", "| Bandwith |"), report.views(LIMITS))


def test_a_table_without_its_header_fails():
    with pytest.raises(report.ReportError):
        report.with_views("\n".join(TABLE.splitlines()[2:]), report.views(LIMITS))


def test_the_projects_own_rows_are_marked():
    row_views = report.views(LIMITS, OWN)
    assert row_views["Supply gain"] == "extracted leaves, the project's own row"
    assert row_views["Bandwidth"] == "extracted leaves"
