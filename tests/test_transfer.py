import numpy as np
import pytest

from howl import transfer
from howl.measure import MeasurementError

FREF = 250e6
FREQUENCIES = np.geomspace(1e6, 50e6, 24)


def first_order(f, corner):
    return 1 / (1 + 1j * f / corner)


def second_order(f, natural, damping):
    s = 2j * np.pi * f
    w = 2 * np.pi * natural
    return w * w / (s * s + 2 * damping * w * s + w * w)


def measured(response, cycles=4000, amplitude=1e-12, noise=0.0, seed=1):
    """Gains at each sweep frequency from sampled sines, as the model's runs give them."""
    generator = np.random.default_rng(seed)
    t = np.arange(cycles) / FREF
    gains = []
    for f in FREQUENCIES:
        h = response(f)
        source = amplitude * np.sin(2 * np.pi * f * t)
        output = abs(h) * amplitude * np.sin(2 * np.pi * f * t + np.angle(h))
        output += noise * generator.standard_normal(t.size) + 3e-12
        gains.append(transfer.transfer(t, source, output, f))
    return np.array(gains)


def test_tone_amplitude_and_phase():
    t = np.arange(2000) / FREF
    x = 2e-12 * np.cos(2 * np.pi * 5e6 * t + 0.3) + 1e-12 + 1e-6 * t
    a = transfer.tone(t, x, 5e6)
    assert abs(a) == pytest.approx(2e-12, rel=1e-6)
    assert np.angle(a) == pytest.approx(0.3, abs=1e-6)


def test_transfer_keeps_the_sign_of_a_delay():
    t = np.arange(2000) / FREF
    source = np.sin(2 * np.pi * 5e6 * t)
    late = np.sin(2 * np.pi * 5e6 * t - 0.5)
    assert np.angle(transfer.transfer(t, source, late, 5e6)) == pytest.approx(-0.5, abs=1e-6)
    inverted = transfer.transfer(t, source, -source, 5e6)
    assert inverted.real == pytest.approx(-1, abs=1e-9)


def test_first_order_bandwidth():
    # |H| = 1/sqrt(1 + (f/fc)^2) is -3.01 dB at fc
    for corner in (6e6, 12e6):
        gains = measured(lambda f: first_order(f, corner))
        assert transfer.bandwidth(FREQUENCIES, gains) == pytest.approx(corner, rel=0.02)
        # no peak: the largest gain is the sweep's first point
        first = -10 * np.log10(1 + (FREQUENCIES[0] / corner) ** 2)
        assert transfer.peaking(FREQUENCIES, gains) == pytest.approx(first, abs=0.02)


def test_first_order_bandwidth_with_noise():
    gains = measured(lambda f: first_order(f, 10e6), noise=0.3e-12)
    assert transfer.bandwidth(FREQUENCIES, gains) == pytest.approx(10e6, rel=0.05)


def test_second_order_peaking():
    # A second-order low pass peaks at 1/(2 zeta sqrt(1 - zeta^2)): 1.7474, 4.85 dB at 0.3
    gains = measured(lambda f: second_order(f, 8e6, 0.3))
    assert transfer.peaking(FREQUENCIES, gains) == pytest.approx(4.85, abs=0.15)
    gentle = measured(lambda f: second_order(f, 8e6, 0.6))
    # 1/(2 * 0.6 * 0.8) = 1.0417, 0.35 dB
    assert transfer.peaking(FREQUENCIES, gentle) == pytest.approx(0.35, abs=0.1)


def test_second_order_bandwidth():
    # zeta = 1/sqrt(2) gives a -3 dB point at the natural frequency
    gains = measured(lambda f: second_order(f, 9e6, 1 / np.sqrt(2)))
    assert transfer.bandwidth(FREQUENCIES, gains) == pytest.approx(9e6, rel=0.02)


def test_sweep_that_never_crosses_fails():
    gains = measured(lambda f: first_order(f, 500e6))
    with pytest.raises(MeasurementError):
        transfer.bandwidth(FREQUENCIES, gains)
    with pytest.raises(MeasurementError):
        transfer.bandwidth(FREQUENCIES, measured(lambda f: first_order(f, 0.1e6)))


def test_garbled_sweep_fails():
    gains = measured(lambda f: first_order(f, 10e6))
    with pytest.raises(MeasurementError):
        transfer.bandwidth(FREQUENCIES[::-1], gains)
    with pytest.raises(MeasurementError):
        transfer.peaking(FREQUENCIES[:-1], gains)
    broken = gains.copy()
    broken[4] = np.nan
    with pytest.raises(MeasurementError):
        transfer.peaking(FREQUENCIES, broken)


def test_tone_needs_a_period():
    t = np.arange(20) / FREF
    with pytest.raises(MeasurementError):
        transfer.tone(t, np.sin(2 * np.pi * 1e6 * t), 1e6)


def test_agreement_is_the_largest_deviation_over_the_step():
    reference = 20e-12 * np.exp(-np.arange(60) / 8)
    model = reference.copy()
    model[10] += 2e-12
    assert transfer.agreement(model, reference, 20e-12) == pytest.approx(10.0)
    # the same deviation either way, and a step of either sign
    assert transfer.agreement(reference, model, -20e-12) == pytest.approx(10.0)
    longer = np.concatenate([model, np.zeros(5)])
    assert transfer.agreement(longer, reference, 20e-12) == pytest.approx(10.0)


def test_agreement_refuses_a_short_or_broken_trace():
    reference = np.linspace(20e-12, 0, 60)
    with pytest.raises(MeasurementError):
        transfer.agreement(reference[:30], reference, 20e-12)
    with pytest.raises(MeasurementError):
        transfer.agreement(reference, reference[:5], 20e-12)
    with pytest.raises(MeasurementError):
        transfer.agreement(reference, reference, 0.0)
    broken = reference.copy()
    broken[3] = np.inf
    with pytest.raises(MeasurementError):
        transfer.agreement(broken, reference, 20e-12)


TRACE = """cycle time_s error_s vp_v vi_v code band ptrim locked state
0 0 1.5e-11 0.35 0.33 256 20 8 0 5
1 4e-09 1.2e-11 0.351 0.33 256 20 8 0 5
2 8e-09 0.9e-11 0.352 0.331 257 20 8 0 5
"""


def test_read_trace(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(TRACE)
    trace = transfer.read_trace(path)
    assert list(trace["error_s"]) == [1.5e-11, 1.2e-11, 0.9e-11]
    assert trace["code"][2] == 257
    commas = tmp_path / "commas.csv"
    commas.write_text(TRACE.replace(" ", ","))
    assert list(transfer.read_trace(commas)["band"]) == [20, 20, 20]


@pytest.mark.parametrize("text", [
    "",
    TRACE.splitlines()[0] + "\n",
    TRACE.replace("0.352", "x"),
    TRACE.replace("8 0 5\n2", "8 0\n2"),
    TRACE.replace("error_s vp_v", "vp_v error_s"),
    TRACE.replace("8e-09", "2e-09"),
])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        transfer.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(MeasurementError):
        transfer.read_trace(tmp_path / "absent.txt")
