#!/usr/bin/env python3
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from howl import logicbench, modelparams, spice
from howl.measure import MeasurementError

CORNERS = ("tt", "ss", "ff")
SEED = 1
RUN_LIMIT = 600               # seconds for one simulator at one corner
WORKERS = 2                   # simulator runs at once; Icarus takes 1.5 to 2 minutes a corner

# Only Verilator runs every drift case, because Icarus takes 25 to 60 s for each.
EVERY_DRIFT = {"verilator": True, "icarus": False}


def run(command, log, cwd=ROOT):
    """Runs a command into its log; a failed or timed-out command stops the bench."""
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise SystemExit("%s: no end within %d s" % (" ".join(map(str, command)), RUN_LIMIT))
    log.write_text(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-4000:])
        raise SystemExit("%s exited with %d (log %s)" % (command[0], done.returncode, log))
    return done.stdout


def main():
    watch = spice.Stopwatch()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logicbench")
    folder.mkdir(parents=True, exist_ok=True)
    builds = ["MODEL_BUILD=%s" % (folder / "model"), "RTL_BUILD=%s" % (folder / "rtl")]

    # PARAMETER SETS OF THIS TREE
    # HOWL_LOGIC_PARAMS names a folder of scratch sets (make logic-params-scratch) to run
    # before the committed sets are generated again.
    sets = Path(os.environ.get("HOWL_LOGIC_PARAMS") or ROOT / "tests" / "cases")
    print("parameter sets from %s" % sets)
    paths = {corner: sets / ("params_%s.args" % corner) for corner in CORNERS}
    try:
        for path in paths.values():
            modelparams.check_set(path)
    except MeasurementError as error:
        raise SystemExit(str(error))

    # BUILD
    run(["make", "--no-print-directory", "logic-bench"] + builds, folder / "build.log")

    # CASES IN BOTH SIMULATORS AT EVERY CORNER
    images = {"verilator": [str(folder / "model" / "verilator" / "logicbench")],
              "icarus": ["vvp", "-n", str(folder / "model" / "icarus" / "logicbench.vvp")]}
    runs, expected, texts = {}, {}, {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for corner in CORNERS:
            args = logicbench.read_args(paths[corner])
            for simulator in ("icarus", "verilator"):
                every = EVERY_DRIFT[simulator]
                command = images[simulator] + args + ["+seed=%d" % SEED, "+noise=1",
                                                      "+corner=%s" % corner]
                command += ["+every_drift"] if every else []
                expected[(simulator, corner)] = logicbench.expected_cases(corner, every)
                texts[(simulator, corner)] = pool.submit(
                    run, command, folder / ("%s_%s.log" % (simulator, corner)))
    for corner in CORNERS:
        for simulator in images:
            try:
                runs[(simulator, corner)] = logicbench.parse_cases(
                    texts[(simulator, corner)].result(), expected[(simulator, corner)])
            except MeasurementError as error:
                raise SystemExit("%s at %s: %s" % (simulator, corner, error))
            for name, passed in runs[(simulator, corner)].items():
                print("case %-24s %-9s %s" % (name, simulator, "pass" if passed else "FAIL"))

    # RESET TEST
    # The image is built by the make target logic-reset uses and run here, so a count above
    # zero is printed as the figure rather than stopping the bench.
    image = folder / "rtl" / "icarus" / "reset_tb.vvp"
    run(["make", "--no-print-directory", str(image)] + builds, folder / "reset_build.log")
    unknowns = logicbench.parse_unknowns(run(["vvp", "-n", str(image)], folder / "reset.log"))

    failed = logicbench.failed_cases(runs, expected)
    for name in failed:
        print("failed %s" % name)
    spice.figure("failures", len(failed), "%d")
    spice.figure("reset_unknowns", unknowns, "%d")
    watch.close("%.2f")


if __name__ == "__main__":
    main()
