import numpy as np
import pytest

from howl import junction, pfd, pfddecks
from howl.measure import MeasurementError

PS = 1e-12


def pulses(widths, period=4e-9, start=1e-9, step=1e-12, edge=10e-12, high=0.7):
    """Trapezoid pulses of the given widths at the half level, one a period."""
    t = np.arange(0.0, start + period * len(widths), step)
    v = np.zeros_like(t)
    for k, width in enumerate(widths):
        if width <= 0:
            continue
        middle = start + k * period
        rise, fall = middle - edge / 2, middle + width - edge / 2
        v = np.maximum(v, np.clip(np.minimum((t - rise) / edge, (fall + edge - t) / edge), 0, 1))
    return t, high * v, start + period * np.arange(len(widths))


# PULSES IN EACH CYCLE

def test_cycle_pulses_measures_known_widths():
    t, v, instants = pulses([0, 30 * PS, 120 * PS])
    widths = pfd.cycle_pulses(t, v, 0.35, instants, 1e-9, 1e-9)
    assert widths == pytest.approx([0, 30 * PS, 120 * PS], abs=0.2 * PS)


def test_cycle_pulses_keeps_cycles_apart():
    t, v, instants = pulses([200 * PS, 0])
    widths = pfd.cycle_pulses(t, v, 0.35, instants, 1e-9, 1e-9)
    assert widths[0] == pytest.approx(200 * PS, abs=0.2 * PS)
    assert widths[1] == 0


def test_cycle_pulses_ignores_runt():
    t, v, instants = pulses([100 * PS])
    widths = pfd.cycle_pulses(t, 0.3 * v, 0.35, instants, 1e-9, 1e-9)
    assert widths[0] == 0


def test_cycle_pulses_rejects_window_past_the_end():
    t, v, instants = pulses([100 * PS])
    with pytest.raises(MeasurementError):
        pfd.cycle_pulses(t, v, 0.35, instants + 3e-9, 1e-9, 1e-9)


def test_cycle_pulses_rejects_truncated_waveform():
    t, v, instants = pulses([100 * PS, 100 * PS])
    with pytest.raises(MeasurementError):
        pfd.cycle_pulses(t[:2], v[:2], 0.35, instants, 1e-9, 1e-9)


# EFFECTIVE WINDOW

def dead_zone(skews, late, early):
    """Ideal filtered pulses: up beyond +late, dn beyond -early."""
    skews = np.asarray(skews, dtype=float)
    up = np.where(skews > late, skews - late, 0.0)
    dn = np.where(-skews > early, -skews - early, 0.0)
    return up, dn


def test_window_of_known_dead_zone():
    skews = np.arange(-300, 301, 1) * PS
    up, dn = dead_zone(skews, 120 * PS, 120 * PS)
    assert pfd.effective_window(skews, up, dn, 1, 1.5 * PS) == pytest.approx(120 * PS)
    assert pfd.effective_window(skews, up, dn, -1, 1.5 * PS) == pytest.approx(120 * PS)


@pytest.mark.parametrize("late,early", [(60, 130), (130, 60)])
def test_window_keeps_the_sides_apart(late, early):
    skews = np.arange(-300, 301, 1) * PS
    up, dn = dead_zone(skews, late * PS, early * PS)
    assert pfd.effective_window(skews, up, dn, 1, 1.5 * PS) == pytest.approx(late * PS)
    assert pfd.effective_window(skews, up, dn, -1, 1.5 * PS) == pytest.approx(early * PS)


def test_window_catches_swapped_sign():
    skews = np.arange(-300, 301, 10) * PS
    up, dn = dead_zone(skews, 100 * PS, 100 * PS)
    with pytest.raises(MeasurementError):
        pfd.effective_window(skews, dn, up, 1, 15 * PS)


def test_window_rejects_pulse_at_zero_error():
    skews = np.arange(0, 301, 10) * PS
    up = np.full(skews.shape, 20 * PS)
    with pytest.raises(MeasurementError):
        pfd.effective_window(skews, up, np.zeros_like(up), 1, 15 * PS)


def test_window_rejects_coarse_bracket():
    skews = np.array([0, 100, 200]) * PS
    up, dn = dead_zone(skews, 150 * PS, 150 * PS)
    with pytest.raises(MeasurementError):
        pfd.effective_window(skews, up, dn, 1, 10 * PS)


def test_window_rejects_silence_above_a_pulse():
    skews = np.array([0, 50, 60, 70]) * PS
    up = np.array([0, 10, 0, 10]) * PS
    with pytest.raises(MeasurementError):
        pfd.effective_window(skews, up, np.zeros_like(up), 1, 15 * PS)


def test_bracket_is_open_when_nothing_pulses():
    skews = np.array([0, 100, 200]) * PS
    silent, pulsing = pfd.window_bracket(skews, np.zeros(3), np.zeros(3), 1)
    assert silent == pytest.approx(200 * PS)
    assert np.isinf(pulsing)


def test_window_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        pfd.effective_window([0, 1e-10], [0], [0, 0], 1, 1e-10)
    with pytest.raises(MeasurementError):
        pfd.effective_window([0, np.nan], [0, 0], [0, 0], 1, 1e-10)
    with pytest.raises(MeasurementError):
        pfd.effective_window([], [], [], 1, 1e-10)


def test_window_counts_a_near_zero_error_on_both_sides():
    skews = np.array([-0.2, 30, 31, -30, -31]) * PS
    up, dn = dead_zone(skews, 30 * PS, 30 * PS)
    assert pfd.effective_window(skews, up, dn, 1, 1.5 * PS) == pytest.approx(30 * PS)
    assert pfd.effective_window(skews, up, dn, -1, 1.5 * PS) == pytest.approx(30 * PS)


# PAIRING AFTER A HOLD RELEASE

RESET = 40 * PS


def raw_widths(skews, paired=True, period=4e-9):
    """Raw flop outputs of an ideal PFD; unpaired, each edge meets the other input's next."""
    skews = np.asarray(skews, dtype=float)
    if paired:
        lead = np.abs(skews)
    else:
        lead = period - np.abs(skews)
    late = np.where(skews > 0, paired, not paired)
    upr = RESET + np.where(late, lead, 0.0)
    dnr = RESET + np.where(late, 0.0, lead)
    return upr, dnr


@pytest.mark.parametrize("skews", [[120 * PS, 120 * PS], [-70 * PS, -70 * PS],
                                   [120 * PS, -70 * PS], [-70 * PS, 120 * PS]])
def test_pairing_of_known_errors(skews):
    upr, dnr = raw_widths(skews)
    assert pfd.pairing_errors(skews, upr, dnr) == pytest.approx([0, 0], abs=0.01 * PS)


def test_pairing_shows_an_edge_taken_a_cycle_off():
    skews = np.array([120, -70]) * PS
    upr, dnr = raw_widths(skews, paired=False)
    errors = pfd.pairing_errors(skews, upr, dnr)
    # a late edge taken as a lead of nearly a cycle, an early one as a lag
    assert errors == pytest.approx([-4e-9, 4e-9], abs=0.01 * PS)


def test_pairing_catches_swapped_outputs():
    skews = np.array([120, 120]) * PS
    upr, dnr = raw_widths(skews)
    assert pfd.pairing_errors(skews, dnr, upr) == pytest.approx([-240 * PS] * 2, abs=0.01 * PS)


def test_pairing_rejects_a_silent_flop():
    skews = np.array([120, 120]) * PS
    upr, dnr = raw_widths(skews)
    dnr[1] = 0
    with pytest.raises(MeasurementError, match="cycle 1"):
        pfd.pairing_errors(skews, upr, dnr)


def test_pairing_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        pfd.pairing_errors([0, 1e-10], [1e-10], [1e-10, 1e-10])
    with pytest.raises(MeasurementError):
        pfd.pairing_errors([np.nan], [1e-10], [1e-10])
    with pytest.raises(MeasurementError):
        pfd.pairing_errors([], [], [])


def quiet_start(skews):
    skews = np.asarray(skews, dtype=float)
    upr, dnr = raw_widths(skews)
    zero = np.zeros(skews.size)
    return dict(skew=skews, up=zero, dn=zero.copy(), upr=upr, dnr=dnr,
                flagged=np.zeros(skews.size, dtype=bool))


def test_hold_start_passes_a_quiet_paired_start():
    assert pfd.hold_start(tolerance=10 * PS, **quiet_start(np.array([120, 120, -70, -70]) * PS))


@pytest.mark.parametrize("name, cycle", [("up", 0), ("dn", 3), ("up", 3), ("dn", 0)])
def test_hold_start_fails_on_a_filtered_pulse(name, cycle):
    case = quiet_start(np.array([120, 120, -70, -70]) * PS)
    case[name][cycle] = 15 * PS
    assert not pfd.hold_start(tolerance=10 * PS, **case)


@pytest.mark.parametrize("cycle", [0, 3])
def test_hold_start_fails_on_a_flag(cycle):
    case = quiet_start(np.array([120, 120, -70, -70]) * PS)
    case["flagged"][cycle] = True
    assert not pfd.hold_start(tolerance=10 * PS, **case)


def test_hold_start_fails_on_a_start_a_cycle_off():
    case = quiet_start(np.array([120, -70]) * PS)
    case["upr"], case["dnr"] = raw_widths(case["skew"], paired=False)
    assert not pfd.hold_start(tolerance=10 * PS, **case)


def test_hold_start_tolerance_is_tight():
    case = quiet_start(np.array([120, -70]) * PS)
    case["upr"][0] += 12 * PS
    assert not pfd.hold_start(tolerance=10 * PS, **case)
    case["upr"][0] -= 4 * PS
    assert pfd.hold_start(tolerance=10 * PS, **case)


def test_hold_start_rejects_garbled_input():
    case = quiet_start(np.array([120, -70]) * PS)
    with pytest.raises(MeasurementError):
        pfd.hold_start(tolerance=10 * PS, **dict(case, up=case["up"][:1]))
    with pytest.raises(MeasurementError):
        pfd.hold_start(tolerance=10 * PS, **dict(case, flagged=np.array([0.0, 1.0])))
    with pytest.raises(MeasurementError):
        pfd.hold_start(tolerance=10 * PS, **dict(case, dn=np.array([0.0, np.nan])))
    with pytest.raises(MeasurementError):
        pfd.hold_start(tolerance=0.0, **case)


# NETLIST OF THE KIT FLIP-FLOPS

ASR = "DFFASRHQNx1_ASAP7_75t_L"
HQN = "DFFHQNx1_ASAP7_75t_L"


def flop(cell, fins, extracted=True, stamped=True):
    """A kit flip-flop as the extracted netlist or the CDL writes it, one device a fin count."""
    lines = [".subckt %s VSS VDD CLK D QN" % cell]
    for k, nfin in enumerate(fins):
        device = "NM%d N_%d_d N_%d_g VSS VSS nmos_lvt l=2e-08 nfin=%d $x=0.071" % (k, k, k, nfin)
        lines.append(junction.stamp(device) if stamped else device)
    if extracted:
        lines += ["x_PM_%s%%CLK vss CLK N_0_g PM_%s%%CLK" % (cell, cell), "cc_1 N_0_g N_1_d 0.012f"]
    else:
        lines.append("CwN_0_g N_0_g VSS {0.15f*wireload*cscale}")
    return "\n".join(lines + [".ends %s" % cell, ""])


def test_basis_of_stamped_extracted_flops():
    line = pfddecks.flop_basis(flop(ASR, [2, 3, 1]) + flop(HQN, [1, 2]))
    assert "extracted" in line and "CDL" not in line
    assert "%s 3 devices" % ASR in line and "%s 2 devices" % HQN in line


def test_basis_names_cdl_flops():
    line = pfddecks.flop_basis(flop(ASR, [2], extracted=False) + flop(HQN, [1], extracted=False))
    assert "CDL" in line and "extracted" not in line


def test_basis_takes_the_first_definition():
    cdl = flop(ASR, [2], extracted=False) + flop(HQN, [1], extracted=False)
    assert "CDL" in pfddecks.flop_basis(cdl + flop(ASR, [2]) + flop(HQN, [1]))
    with pytest.raises(MeasurementError, match="both"):
        pfddecks.flop_basis(flop(ASR, [2]) + cdl)


def test_basis_refuses_a_flop_without_junctions():
    with pytest.raises(MeasurementError, match="1 of 2"):
        pfddecks.flop_basis(flop(ASR, [2, 3]).replace("asej={3*", "asej={2*")
                            + flop(HQN, [1]))
    with pytest.raises(MeasurementError, match="junction"):
        pfddecks.flop_basis(flop(ASR, [2]) + flop(HQN, [1], stamped=False))


def test_basis_refuses_a_missing_or_empty_flop():
    with pytest.raises(MeasurementError, match=HQN):
        pfddecks.flop_basis(flop(ASR, [2]))
    with pytest.raises(MeasurementError, match="no transistor"):
        pfddecks.flop_basis(flop(ASR, []) + flop(HQN, [1]))


# SEARCH DECKS

def test_search_clears_the_flags_between_the_pulses_of_every_cycle(monkeypatch):
    calls = []

    def fake_run(corner, plan, name, clears=(), **options):
        calls.append((plan, list(clears)))
        skew = np.array([error for _, error in plan])
        window = np.where(np.array([wide for wide, _ in plan]) == 1, 320 * PS, 30 * PS)
        up = np.where(skew > window, skew - window, 0.0)[1:]
        dn = np.where(-skew > window, -skew - window, 0.0)[1:]
        raw = {"xpfd.upr": 96 * PS + np.maximum(skew, 0)[1:],
               "xpfd.dnr": 96 * PS + np.maximum(-skew, 0)[1:]}
        return None, None, skew, dict(raw, up=up, dn=dn)

    monkeypatch.setattr(pfddecks, "run_pfd", fake_run)
    pfddecks.search(None, passes=2)
    assert len(calls) == 2
    for plan, clears in calls:
        assert len(clears) == len(plan) - 1
        late = max(error for _, error in plan) + 100 * PS
        early = -min(error for _, error in plan)
        for k, (rise, fall) in enumerate(clears, start=1):
            edge = pfddecks.START + k * pfddecks.PERIOD
            assert edge + late < rise < fall < edge + pfddecks.PERIOD - early
