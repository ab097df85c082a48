import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from howl import measure, spice

DECK = Path(__file__).parent / "cases" / "loop_behavioural.sp"


def test_behavioural_loop_locks(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(DECK, tmp_path)
    log = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True,
                         text=True)
    spice.check_log(log.stdout + log.stderr, "loop_behavioural")
    table = spice.read_table(tmp_path / "loop_behavioural.txt",
                             ["time", "v(refclk)", "v(tap0)", "v(holdp)", "v(holdn)"])
    t = table["time"]
    references = measure.crossings(t, table["v(refclk)"], 0.35, "rise")
    references = references[(references > 1e-9) & (references < t[-1] - 1e-9)]
    taps = measure.crossings(t, table["v(tap0)"], 0.35, "rise")
    offset = measure.offsets(references, taps, 200e-12)
    held = measure.sample(t, table["v(holdp)"] - table["v(holdn)"], references + 0.5e-9)
    errors = measure.phase_errors(offset, held, 0.25)

    assert abs(errors[0]) > 20e-12
    assert np.max(np.abs(errors[-40:])) < 5e-12
