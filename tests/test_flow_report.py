# Flow report reader tests

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "flow_report.py"
LIBRARY = "/kit/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"

DRC_THREE = """violation type: Short
\tsrcs: net:count_next\\[5\\] net:clknet_1_0__leaf_clk
\tbbox = (34.6600, 14.3800) - (34.8000, 14.5200) on Layer met1
violation type: Short
\tsrcs: net:count_next\\[2\\] net:count_next\\[4\\]
\tbbox = (33.7400, 19.8200) - (33.8800, 19.9600) on Layer met1
violation type: Recheck
\tsrcs: net:net11
\tbbox = (24.5400, 48.2300) - (25.6000, 48.3700) on Layer met2
"""

LAYOUT_DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>phase_gen</top-cell>
 <items>
{}
 </items>
</report-database>
"""
LAYOUT_ITEM = """  <item>
   <category>'m1.2'</category>
   <cell>phase_gen</cell>
   <multiplicity>{}</multiplicity>
   <values>
    <value>edge-pair: (10.1,2.0;10.3,2.0)|(10.3,2.1;10.1,2.1)</value>
   </values>
  </item>"""


def layout_drc(*multiplicities):
    return LAYOUT_DRC.format("\n".join(LAYOUT_ITEM.format(count) for count in multiplicities))


def timing_text(corner, worst_max, worst_min, flavour=None, warnings=()):
    flavour = flavour or {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}[corner]
    lines = [f"corner {corner}", f"liberty {LIBRARY.format(flavour)}", "rules /kit/rules.max.calibre"]
    lines += [f"check_setup {warning}" for warning in warnings]
    lines += [f"worst max {worst_max:.4f}", f"worst min {worst_min:.4f}",
              f"role max setup {worst_max + 5:.4f}", f"role max output_setup {worst_max:.4f}",
              f"role min removal {worst_min:.4f}"]
    return "\n".join(lines) + "\n"


def reports(folder, slow=(7.9717, 0.2514), fast=(9.1865, 0.1023), drc="", metric=0,
            klayout=(), antennas=0, unrouted=0, magic=0, **changes):
    files = {
        "slow.rpt": timing_text("slow", *slow),
        "fast.rpt": timing_text("fast", *fast),
        "drc.rpt": drc,
        "route.json": json.dumps({"detailedroute__route__drc_errors": metric}),
        "layout.lyrdb": layout_drc(*klayout),
        "layout.rpt": f"antenna_nets {antennas}\nunrouted_nets {unrouted}\n",
        "magic.rpt": f"magic_drc_errors {magic}\n",
    }
    files.update(changes)
    for name, text in files.items():
        if text is not None:
            (folder / name).write_text(text)
    return folder


def run(folder, timing=("slow.rpt", "fast.rpt")):
    arguments = ["--timing", *[str(folder / name) for name in timing],
                 "--drc", str(folder / "drc.rpt"), "--route-metrics", str(folder / "route.json"),
                 "--layout-drc", str(folder / "layout.lyrdb"),
                 "--layout", str(folder / "layout.rpt"), "--magic-drc", str(folder / "magic.rpt")]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_worst_of_both_corners(tmp_path):
    print("checking that setup comes from the slow corner and hold from the fast one")
    measured = figures(run(reports(tmp_path)))
    assert measured == {"setup_slack_ns": pytest.approx(7.9717, abs=1e-4),
                        "hold_slack_ns": pytest.approx(0.1023, abs=1e-4),
                        "violations": 0}


def test_negative_slack_keeps_its_sign(tmp_path):
    print("checking that a setup miss at the fast corner and a hold miss at the slow one print negative")
    measured = figures(run(reports(tmp_path, slow=(3.0, -0.05), fast=(-1.25, 0.4))))
    assert measured["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-4)
    assert measured["hold_slack_ns"] == pytest.approx(-0.05, abs=1e-4)


def test_violations_add_up(tmp_path):
    print("checking that routing DRC, KLayout DRC, Magic DRC, antenna and unrouted counts add up")
    measured = figures(run(reports(tmp_path, drc=DRC_THREE, metric=3, klayout=(1, 4), antennas=2, unrouted=1,
                                   magic=19)))
    assert measured["violations"] == 30


def test_router_count_backs_an_empty_report(tmp_path):
    print("checking that the router's DRC count stands when its report is empty")
    measured = figures(run(reports(tmp_path, drc="", metric=4)))
    assert measured["violations"] == 4


@pytest.mark.parametrize("name", ["slow.rpt", "fast.rpt", "drc.rpt", "route.json", "layout.lyrdb", "layout.rpt",
                                  "magic.rpt"])
def test_missing_report_fails(tmp_path, name):
    print(f"checking that a missing {name} fails")
    result = run(reports(tmp_path, **{name: None}))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("name,text,message", [
    ("slow.rpt", timing_text("slow", 7.9717, 0.2514) + "worst slack max 7.97\n", "unread line"),
    ("slow.rpt", timing_text("slow", 7.9717, 0.2514).replace("worst min 0.2514\n", ""), "no worst min"),
    ("fast.rpt", timing_text("fast", 9.1865, 0.1023).replace("worst max 9.1865", "worst max nan"), "not finite"),
    ("fast.rpt", timing_text("fast", 1e30, 0.1023), "no constrained path"),
    ("fast.rpt", timing_text("fast", 9.1865, 0.1023, flavour="ss_100C_1v60"), "timed with"),
    ("slow.rpt", timing_text("slow", 7.9717, 0.2514, warnings=["Warning: There are 5 unconstrained endpoints."]),
     "check_setup"),
    ("slow.rpt", timing_text("typical", 7.9717, 0.2514, flavour="tt_025C_1v80"), "no known corner"),
    ("drc.rpt", DRC_THREE + "3 violations\n", "unread line"),
    ("drc.rpt", "\tsrcs: net:net11\n", "unread line"),
    ("route.json", "{\"detailedroute__route__drc_errors\": ", "route.json"),
    ("route.json", "{}", "no count"),
    ("layout.lyrdb", layout_drc(2)[:-40], "layout.lyrdb"),
    ("layout.lyrdb", "<report-database>\n</report-database>\n", "not a finished"),
    ("layout.lyrdb", layout_drc("many"), "not a count"),
    ("layout.rpt", "antenna_nets 0\n", "no unrouted_nets"),
    ("layout.rpt", "antenna_nets -1\nunrouted_nets 0\n", "not a count"),
    ("magic.rpt", "", "not one"),
    ("magic.rpt", "magic_drc_errors 0\nmagic_drc_errors 0\n", "not one"),
    ("magic.rpt", "drc_errors 3\n", "unread line"),
    ("magic.rpt", "magic_drc_errors few\n", "not a count"),
])
def test_garbled_report_fails(tmp_path, name, text, message):
    print(f"checking that a garbled {name} fails with '{message}'")
    result = run(reports(tmp_path, **{name: text}))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_one_corner_alone_fails(tmp_path):
    print("checking that timing at the slow corner alone fails")
    result = run(reports(tmp_path), timing=("slow.rpt",))
    assert result.returncode != 0
    assert "cover" in result.stderr


def test_same_corner_twice_fails(tmp_path):
    print("checking that the slow corner read twice fails")
    result = run(reports(tmp_path), timing=("slow.rpt", "slow.rpt"))
    assert result.returncode != 0
    assert "cover" in result.stderr
