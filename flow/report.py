"""Figures of the routed logic from ORFS's own reports.

6_finish.rpt (report_metrics of the final stage): sections headed by a rule of '=' and a title
line. Setup and hold slack are the worst 'slack' of the report_checks -path_delay max and min
sections (one path per path group, every corner); power is the Total of each corner's
report_power. 6_report.log: report_cell_usage's Total (count and area, fill cells out).
5_route_drc.rpt: one 'violation type:' line per violation left by the detailed route; the route
log's last 'Number of violations' must agree with it.

Every reader raises ReportError where a file, a section or a number is missing or unparsed.
"""
import pathlib
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RULE = re.compile(r"^=+\s*$")


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def sections(text):
    """{title: body} of a report_metrics file; a title seen twice is an error."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if RULE.match(lines[index]) and index + 1 < len(lines):
            title = lines[index + 1].strip()
            body = []
            index += 2
            if index < len(lines) and lines[index].startswith("---"):
                index += 1
            while index < len(lines) and not RULE.match(lines[index]):
                body.append(lines[index])
                index += 1
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = "\n".join(body)
        else:
            index += 1
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"section '{title}' missing")
    return found[title]


def worst_slack(body, what):
    """least slack among the paths of a report_checks section"""
    slacks = [float(value) for value in
              re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.M)]
    if not slacks:
        raise ReportError(f"{what}: no path slack in its section")
    paths = len(re.findall(r"^Startpoint:", body, re.M))
    if paths != len(slacks):
        raise ReportError(f"{what}: {paths} paths but {len(slacks)} readable slacks")
    return min(slacks)


def corner_power(body):
    """{corner: total watts} of the report_power section, one table a corner"""
    parts = re.split(r"^Corner:\s*(\S+)\s*$", body, flags=re.M)
    power = {}
    for corner, table in zip(parts[1::2], parts[2::2]):
        total = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", table, re.M)
        if not total:
            raise ReportError(f"report_power of corner {corner}: no Total row")
        power[corner] = float(total.group(4))
    if not power:
        raise ReportError("report_power: no corner's table")
    return power


def finish(text, stage="finish"):
    """setup and hold slack (ns) and power by corner (W) from 6_finish.rpt"""
    found = sections(text)
    setup = worst_slack(section(found, f"{stage} report_checks -path_delay max"), "setup")
    hold = worst_slack(section(found, f"{stage} report_checks -path_delay min"), "hold")
    power = corner_power(section(found, f"{stage} report_power"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "power_w": power}


def cell_usage(text):
    """(cells, area um2) from report_cell_usage's last table, fill cells left out"""
    tables = text.split("Cell type report:")
    if len(tables) < 2:
        raise ReportError("report_cell_usage: no cell type report")
    table = tables[-1]
    total = re.search(rf"^\s*Total\s+(\d+)\s+({NUMBER})\s*$", table, re.M)
    if not total:
        raise ReportError("report_cell_usage: no Total row")
    cells, area = int(total.group(1)), float(total.group(2))
    fill = re.search(rf"^\s*Fill cell\s+(\d+)\s+({NUMBER})\s*$", table[:total.start()], re.M)
    if fill:
        cells -= int(fill.group(1))
        area -= float(fill.group(2))
    return cells, area


def route_violations(drc_text, log_text=None):
    """violations in the detailed route's DRC report, checked against the route log's last count"""
    count = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if drc_text.strip() and not count:
        raise ReportError("DRC report: text but no 'violation type:' entry")
    if log_text is not None:
        logged = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
        if not logged:
            raise ReportError("route log: no 'Number of violations'")
        if int(logged[-1]) != count:
            raise ReportError(f"route log counts {logged[-1]} violations, the DRC report {count}")
    return count
