# ----------------------------------------------------------------------------
# figures.py  flow figures from the OpenROAD reports
# ----------------------------------------------------------------------------

import pathlib
import re
import sys


def fail(message):
    sys.exit(f"figures.py: {message}")


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text(errors="replace")


def corner(name, log):
    text = read(log)
    values = {}
    for check in ("setup", "hold"):
        found = re.search(rf"^corner {check}_ns = (\S+)$", text, re.M)
        if found is None:
            fail(f"no {check} slack in {log}")
        values[check] = float(found.group(1))
    print(f"slack_{name}_ns = {min(values.values()):.4f}")
    found = re.search(r"^corner event_ns = (\S+)$", text, re.M)
    if found is None:
        fail(f"no event path in {log}")
    print(f"event_path_{name}_ns = {float(found.group(1)):.4f}")


# Detailed routing writes the violations left after its last iteration to
# its report, each under a "violation type" line, and an empty report is a
# clean route. Its log must agree.
def route(report, log):
    count = len(re.findall(r"^\s*violation type:", read(report), re.M))
    logged = re.findall(r"Number of violations = (\d+)", read(log))
    if "Complete detail routing" not in read(log) or not logged:
        fail(f"{log} shows no finished detailed route")
    if int(logged[-1]) != count:
        fail(f"{report} lists {count} violations and {log} {logged[-1]}")
    print(f"route_violations = {count}")


# Total of the final power report at each library corner; the larger is kept.
def power(report):
    text = read(report)
    section = text.split("finish report_power", 1)
    if len(section) < 2:
        fail(f"no power report in {report}")
    totals = re.findall(r"^Corner: (\S+)\n(?:.*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)", section[1], re.M)
    if not totals:
        fail(f"no power totals in {report}")
    print(f"power_uw = {max(float(total) for _, total in totals) * 1e6:.2f}")


if __name__ == "__main__":
    commands = {"corner": corner, "route": route, "power": power}
    if len(sys.argv) < 3 or sys.argv[1] not in commands:
        fail("usage: figures.py corner NAME LOG | route REPORT LOG | power REPORT")
    commands[sys.argv[1]](*sys.argv[2:])
