#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from howl import flowreport, spice

FLOW_LIMIT = 48 * 60          # seconds for the whole flow, inside the bench's minutes
DESIGN = Path("asap7") / "pllctl" / "base"


def main():
    watch = spice.Stopwatch()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    folder.mkdir(parents=True, exist_ok=True)

    # FLOW
    try:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=FLOW_LIMIT)
    except subprocess.TimeoutExpired:
        raise SystemExit("flow/run.sh: no end within %d s" % FLOW_LIMIT)
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-4000:])
        raise SystemExit("flow/run.sh exited with %d (log %s)" % (done.returncode, folder / "run.log"))

    # REPORTS
    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    violations = flowreport.route_violations(flowreport.read_text(reports / "5_route_drc.rpt"),
                                             flowreport.read_text(logs / "5_2_route.log"))
    final = flowreport.read_text(reports / "final_corners.rpt")
    flowreport.check_complete(final)
    flowreport.check_constraints(final)
    worst, each = flowreport.worst_slacks(final)
    power = flowreport.power_mw(final)
    area = flowreport.cell_area(final)

    for (corner, check), slack in sorted(each.items()):
        spice.figure("%s_slack_%s_ns" % (check, corner), slack, "%.4f")
    spice.figure("route_violations", violations, "%d")
    spice.figure("setup_slack_ns", worst["setup"], "%.4f")
    spice.figure("hold_slack_ns", worst["hold"], "%.4f")
    spice.figure("power_mw", power, "%.4f")
    spice.figure("area_um2", area, "%.2f")
    watch.close("%.2f")


if __name__ == "__main__":
    main()
