"""Figures of the flow's run, from its own reports; a missing or unread one exits non-zero."""
import json
import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
tag = "ihp-sg13g2/burst_seq/base"
logs, reports, results = (work / d / tag for d in ("logs", "reports", "results"))


def fail(msg):
    print(f"flow: {msg}")
    sys.exit(1)


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as e:
        fail(f"{path}: no {key} ({e})")
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"{path}: {key} = {value!r}, not a number")
    return value


# the kit's clock gate kept as drawn
netlist = results / "6_final.v"
if not netlist.is_file():
    fail(f"no {netlist}")
icg = len(re.findall(r"^\s*sg13g2_lgcp_1\s", netlist.read_text(), re.M))
if icg != 1:
    fail(f"{icg} sg13g2_lgcp_1 in {netlist}, one expected")

# after detailed routing: the report's entries and the router's count agree
drc = reports / "5_route_drc.rpt"
if not drc.is_file():
    fail(f"no {drc}")
listed = len(re.findall(r"^\s*violation type", drc.read_text(), re.M))
counted = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
if counted != listed:
    fail(f"{drc}: {listed} entries against the router's {counted}")

# final, extracted parasitics: worst of the slow and fast corners
report = (reports / "6_finish.rpt").read_text() if (reports / "6_finish.rpt").is_file() else ""
for corner in ("slow", "fast"):
    if f"Corner: {corner}" not in report:
        fail(f"6_finish.rpt has no path at the {corner} corner")
setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
hold = metric(logs / "6_report.json", "finish__timing__hold__ws")

print(f"route_violations = {counted}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
