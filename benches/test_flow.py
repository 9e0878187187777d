import json

import pytest

import flow

STA_LOG = """Warning: There are 2 input ports missing set_input_delay.
worst max slack = 0.3110
worst min slack = 0.1040
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>'m1.1'</name></category>
  <category><name>'li.3'</name></category>
  <category><name>'npc.2'</name></category>
 </categories>
 <items>
  <item><category>'m1.1'</category><cell>sielto_logic</cell></item>
  <item><category>'li.3'</category><cell>sielto_logic</cell></item>
  <item><category>'m1.1'</category><cell>sielto_logic</cell></item>
 </items>
</report-database>
"""


def circuit(left, right, nets=(10, 10)):
    return {"name": ["top", "top"], "devices": [left, right], "nets": list(nets),
            "badnets": [], "badelements": [], "properties": [], "pins": [["A", "B"], ["A", "B"]]}


def test_figure_reads_one_number():
    assert flow.figure(r"^worst max slack = (\S+)$", STA_LOG, "setup", "log") == 0.311
    assert flow.figure(r"power total W = (\S+)", "power total W = 1.13e-03", "power", "log") == 1.13e-3


@pytest.mark.parametrize("text", ["", "worst max slack = 1.0\nworst max slack = 2.0", "worst max slack = 0.3.1"])
def test_figure_fails_on_none_two_or_garbled(text):
    with pytest.raises(SystemExit):
        flow.figure(r"^worst max slack = (\S+)$", text, "setup", "log")


def test_view_slacks_keeps_sides_and_sign():
    assert flow.view_slacks(STA_LOG, "log") == (0.311, 0.104)
    negative = STA_LOG.replace("0.1040", "-0.2080")
    assert flow.view_slacks(negative, "log") == (0.311, -0.208)


@pytest.mark.parametrize("text", [
    "worst max slack = 0.3110\n",
    "worst max slack = INF\nworst min slack = 0.1\n",
    "worst max slack = 1e+30\nworst min slack = 0.1\n",
    "worst max slack = 0.3110\nworst min slack = -1e+30\n",
    "worst max slack = nan\nworst min slack = 0.1\n",
])
def test_view_slacks_fails_without_a_timed_path(text):
    with pytest.raises(SystemExit):
        flow.view_slacks(text, "log")


def test_worst_picks_the_least_slack_in_either_order():
    assert flow.worst({"ss_100C_1v60": 0.311, "ss_n40C_1v60": 0.042}) == ("ss_n40C_1v60", 0.042)
    assert flow.worst({"ss_n40C_1v60": 0.042, "ss_100C_1v60": 0.311}) == ("ss_n40C_1v60", 0.042)
    assert flow.worst({"ff_n40C_1v95": 0.104, "ff_100C_1v95": -0.121}) == ("ff_100C_1v95", -0.121)
    with pytest.raises(SystemExit):
        flow.worst({})


def test_drc_count_known_and_garbled(tmp_path):
    report = tmp_path / "drc.lyrdb"
    report.write_text(LYRDB)
    assert flow.drc_count(report) == 3
    report.write_text(LYRDB.replace("<item>", "", 1))
    with pytest.raises(SystemExit):
        flow.drc_count(report)
    report.write_text("<report-database><items/></report-database>")
    with pytest.raises(SystemExit):
        flow.drc_count(report)
    with pytest.raises(SystemExit):
        flow.drc_count(tmp_path / "none.lyrdb")


def test_lvs_errors_known_and_garbled(tmp_path):
    result, report = tmp_path / "lvs.json", tmp_path / "lvs.rpt"
    report.write_text("Final result: \nCircuits match uniquely.\n")
    same = [["sky130_fd_sc_hd__inv_1", 4], ["sky130_fd_sc_hd__dfxtp_1", 2]]
    result.write_text(json.dumps([circuit(same, same)]))
    assert flow.lvs_errors(result, report) == 0
    result.write_text(json.dumps([circuit(same, [["sky130_fd_sc_hd__inv_1", 2]], nets=(10, 9))]))
    assert flow.lvs_errors(result, report) == 2 + 2 + 1
    result.write_text(json.dumps([circuit(same, same)]))
    report.write_text("Final result: \nNetlists do not match.\n")
    with pytest.raises(SystemExit):
        flow.lvs_errors(result, report)
    report.write_text("Final result: \nCircuits match uniquely.\n")
    for garbled in ("[{\"name\": ", "[]", "{}"):
        result.write_text(garbled)
        with pytest.raises(SystemExit):
            flow.lvs_errors(result, report)
