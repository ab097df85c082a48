import numpy as np
import pytest

from howl import logicbench, modelbench, transfer
from howl.measure import MeasurementError, NotLocked

CASES = "tests/cases/params_%s.args"


# LOSSES OF LOCK IN THE LOOP MODEL, against the falls of the flag in its own trace
# The ss set with fast_rel raised to 0.68%, within the 0.68 to 1.07% that the bank showed at ss
# without its leakage replica (design note Ring drift after fast is released), loses lock twice;
# the tt set as committed holds it.
@pytest.mark.parametrize("corner, shift, losses", [("tt", None, 0), ("ss", 0.0068, 2)])
def test_hold_counts_the_falls_of_the_lock_flag(tmp_path, corner, shift, losses):
    assert modelbench.MODEL.is_file(), "missing %s: run make model" % modelbench.MODEL
    arguments = logicbench.read_args(CASES % corner)
    if shift is not None:
        arguments = [arg for arg in arguments if not arg.startswith("+fast_rel=")]
        arguments.append("+fast_rel=%g" % shift)
    arguments += ["+mode=lock", "+ratio=20", "+noise=1", "+seed=21", "+cycles=5000",
                  "+hold_cycles=%d" % modelbench.HOLD_CYCLES, "+trace=lock.txt"]
    figures = modelbench.run_model(arguments, tmp_path, "lock")
    trace = transfer.read_trace(tmp_path / "lock.txt")
    locked = trace["locked"].astype(int)
    first = int(np.argmax(locked == 1))
    falls = np.flatnonzero((locked[first:-1] == 1) & (locked[first + 1:] == 0)) + first + 1
    assert figures["lock_losses"] == losses == falls.size
    if losses:
        released = trace["time_s"][first] - figures["lock_time_us"] * 1e-6
        fell = trace["time_s"][falls[0]] - released
        assert figures["first_loss_us"] * 1e-6 == pytest.approx(fell, abs=8e-9)
        assert figures["first_loss_us"] > figures["lock_time_us"]
    else:
        assert figures["first_loss_us"] == -1


# RUNS WITHOUT A LOCK
def fake_model(lock):
    def run(arguments, folder, name, binary=None):
        if "+mode=lock" in arguments:
            return dict(lock)
        trace = [arg.split("=", 1)[1] for arg in arguments if arg.startswith("+trace=")][0]
        with open(folder / trace, "w") as out:
            out.write(" ".join(transfer.TRACE_COLUMNS) + "\n")
            for cycle in range(1, modelbench.QUIET_CYCLES + 2):
                out.write("%d %.9e 0 0.3 0.3 256 20 8 0 0\n" % (cycle, cycle * 4e-9))
        return {"locked": 0}
    return run


def test_a_run_without_lock_is_unlocked_not_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(modelbench, "run_model",
                        fake_model({"lock_time_us": -1.0, "locked": 0, "error_code": 7}))
    results, failures, unlocked = modelbench.model_runs({"x": 1.0}, tmp_path)
    assert failures == []
    assert len(unlocked) == 2 * len(modelbench.RATIOS)
    assert not any(key[1] == "lock_time_us" for key in results)


def test_a_lock_without_its_hold_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(modelbench, "run_model",
                        fake_model({"lock_time_us": 5.0, "locked": 1, "error_code": 0}))
    results, failures, unlocked = modelbench.model_runs({"x": 1.0}, tmp_path)
    assert len(failures) == len(modelbench.RATIOS)
    assert all("lock_losses" in text for text in failures)


def test_not_locked_is_a_measurement_error():
    assert issubclass(NotLocked, MeasurementError)
