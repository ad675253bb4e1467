import json
import os
import re
import subprocess
import sys

RESULTS = "results/sky130hd/kaistep_sar/base"
ROUTE_METRICS = "logs/sky130hd/kaistep_sar/base/5_2_route.json"
DRC_REPORT = "reports/sky130hd/kaistep_sar/base/5_route_drc.rpt"
FINAL_METRICS = "logs/sky130hd/kaistep_sar/base/6_report.json"
CORNERS = ["slow", "fast"]
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def route_violations(metrics_text, drc_text):
    """DRC violations left by detailed routing, which its DRC report must list, plus nets that
    break the antenna rule."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise FlowError(f"route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metrics.get(key)
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise FlowError(f"route metrics give no {key} ({count!r})")
        counts.append(count)
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != counts[0]:
        raise FlowError(f"route metrics give {counts[0]} DRC violations, the DRC report lists {listed}")
    return sum(counts)


def worst_slacks(log_text):
    """Setup and hold slack (ns) of one corner's session of report.tcl."""
    slacks = []
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines of 'worst slack {side}', expected one")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"worst slack {side} is '{found[0]}', not a number")
        slacks.append(float(found[0]))
    return tuple(slacks)


def corner_slacks(logs):
    """Worst setup and hold slack over the corners, given each corner's report text."""
    if sorted(logs) != sorted(CORNERS):
        raise FlowError(f"timing reports for {sorted(logs)}, expected {CORNERS}")
    slacks = [worst_slacks(text) for text in logs.values()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def power_uw(log_text):
    """Total power (uW) of report_power, once the VCD has annotated every pin."""
    annotated = re.search(rf"^vcd\s+(\d+)\s*$", log_text, re.MULTILINE)
    missing = re.search(rf"^unannotated\s+(\d+)\s*$", log_text, re.MULTILINE)
    if not annotated or not missing:
        raise FlowError("no activity annotation summary")
    if int(annotated.group(1)) == 0 or int(missing.group(1)) != 0:
        raise FlowError(f"the VCD annotates {annotated.group(1)} pins and misses {missing.group(1)}")
    rows = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%\s*$",
                      log_text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"{len(rows)} total rows in the power report, expected one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"power total {total} W does not add up")
    return total * 1e6


def figures(folder):
    violations = route_violations(read(os.path.join(folder, ROUTE_METRICS)),
                                  read(os.path.join(folder, DRC_REPORT)))
    setup, hold = corner_slacks({corner: read(os.path.join(folder, f"timing_{corner}.log"))
                                 for corner in CORNERS})
    power = power_uw(read(os.path.join(folder, "power_typical.log")))
    return violations, setup, hold, power


def summary(folder):
    """Cell count and area of the routed design, for the log only."""
    try:
        metrics = json.loads(read(os.path.join(folder, FINAL_METRICS)))
        return (f"{metrics['finish__design__instance__count__stdcell']} cells (taps included, fill "
                f"left out), {metrics['finish__design__instance__area__stdcell']:.0f} um2 of "
                f"cells, core {metrics['finish__design__core__area']:.0f} um2")
    except (FlowError, ValueError, KeyError, TypeError) as error:
        return f"no design summary ({error})"


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    # One core, as every other bench, unless the caller gives more (make flow).
    environment = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "1"))
    with open(os.path.join(folder, "flow.log"), "w") as log:
        run = subprocess.run([os.path.join(root, "flow", "run.sh"), folder],
                             stdout=log, stderr=subprocess.STDOUT, env=environment)
    if run.returncode != 0:
        print(f"flow: flow/run.sh exited with {run.returncode}, see {folder}/flow.log",
              file=sys.stderr)
        return 1
    try:
        violations, setup, hold, power = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(summary(folder), file=sys.stderr)

    # Route violations from detailed routing's metrics and DRC report, antenna nets included. Slacks from report.tcl,
    # one corner a session on 6_final.odb with RCX parasitics and the SDC's 5 % derates.
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {power:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
