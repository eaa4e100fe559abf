"""Figures of the ring-down, buffer and loop benches"""

import math

import numpy as np
import pytest

from sg13blocks import benches, post

from conftest import negative_axis_crossings

STEP_SECONDS = 5e-12
RING_HZ = 500e6
MILLIVOLT = 1e-3

RINGDOWN_FIGURES = ["ratio", "residual_uv"]
BUFFER_FIGURES = ["pm_deg", "bw_mhz", "window_low_v", "window_high_v"]
LOOP_FIGURES = ["gm_db", "peak_db"]
THD_FIGURES = ["thd_fft_db"]

# ngspice spreads ac dec 100 1 30g evenly over 1047 steps, so that the last point is exactly
# 30 GHz and the points drift from 10**(k/100) by up to 0.7 of a step near the top
GRID = np.geomspace(1.0, 30e9, 1048)


def window(seconds=25e-9):
    return np.arange(0, seconds + STEP_SECONDS / 2, STEP_SECONDS)


def damping(ratio, frequency=RING_HZ):
    # Decay rate whose extrema shrink by the ratio every half period
    return -math.log(ratio) * 2 * frequency


def damped(time, ratio, amplitude=MILLIVOLT, frequency=RING_HZ):
    omega = 2 * math.pi * frequency
    return 0.5 + amplitude * np.exp(-damping(ratio, frequency) * time) * np.sin(omega * time)


def wrdata(path, columns):
    # Write the columns as ngspice's wrdata does, eight decimals in exponent form
    rows = np.column_stack(columns)
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n"
                            for row in rows))


# Ring-down of one edge

@pytest.mark.parametrize("amplitude", [MILLIVOLT, -MILLIVOLT])
@pytest.mark.parametrize("ratio", [0.3, 0.49, 0.51])
def test_ring_down_of_a_damped_bump(ratio, amplitude):
    time = window()
    found = post.ring_down(time, damped(time, ratio, amplitude))
    print(f"amplitude {amplitude * 1e3:+g} mV: ratio {found['ratio']:.5f}, known {ratio}")
    assert found["ratio"] == pytest.approx(ratio, rel=0.01)
    assert (found["ratio"] > 0.5) == (ratio > 0.5)


def test_ring_down_of_an_undamped_sine_is_near_one():
    # End on a whole number of periods, so that the final value is the centre of the sine
    time = window(20e-9)
    value = 0.5 + MILLIVOLT * np.sin(2 * math.pi * RING_HZ * time)
    found = post.ring_down(time, value)
    print(f"undamped sine: ratio {found['ratio']:.5f}")
    assert found["ratio"] == pytest.approx(1.0, abs=0.01)
    assert found["ratio"] > 0.5


def test_ring_down_of_a_sine_ending_on_its_crest_is_near_one():
    # End a quarter period past a whole number, on the crest: the final value is then the
    # sine's centre only when it is taken as the average over the last 10 ns
    period = 1 / RING_HZ
    time = window(20e-9 + period / 4)
    value = 0.5 + MILLIVOLT * np.sin(2 * math.pi * RING_HZ * time)
    found = post.ring_down(time, value)
    print(f"sine ending on its crest: ratio {found['ratio']:.5f}")
    assert found["ratio"] == pytest.approx(1.0, abs=0.05)


def test_ring_down_of_a_growing_oscillation_exceeds_one():
    # An unstable follower: each extremum 1.2 times the one before, a quarter period past a
    # whole number at the end, as the buffer_unstable fault was seen to ring in ngspice
    period = 1 / RING_HZ
    time = window(20e-9 + period / 4)
    grow = math.log(1.2) * 2 * RING_HZ
    value = 0.5 + MILLIVOLT * np.exp(grow * time) * np.sin(2 * math.pi * RING_HZ * time)
    found = post.ring_down(time, value)
    print(f"growing oscillation: ratio {found['ratio']:.5f}")
    assert found["ratio"] > 1.0


def extrema(step):
    return lambda k: 1 - step * k


@pytest.mark.parametrize("step, unsettled", [(0.0233, True), (0.0238, False)])
def test_ring_down_switches_to_swings_at_half_the_whole_swing(step, unsettled):
    # Extrema +-e_k, e_k = 1 - step k, 1.1 ns apart, k = 0 to 30, ending on +e_30. The last
    # 10 ns hold k = 21 to 30, which swing e_21 + e_22 = 2 - 43 step against e_0 + e_1 =
    # 2 - step in all: half at step = 1/42.5 = 0.02353. Under it the swings from the first
    # extremum, (e_2 + e_3) / (e_1 + e_2), give the ratio; over it, the second extremum over
    # the first about the last sample, (e_2 - e_30) / (e_1 + e_30), the smaller of the two.
    e = extrema(step)
    k = np.arange(31)
    time = k * 1.1e-9
    value = 0.5 + MILLIVOLT * (-1.0) ** k * e(k)
    swings = (e(2) + e(3)) / (e(1) + e(2))
    about = (e(2) - e(30)) / (e(1) + e(30))
    known = swings if unsettled else about
    found = post.ring_down(time, value)
    print(f"step {step}: ratio {found['ratio']:.5f}, known {known:.5f} (swings {swings:.5f}, "
          f"about the last sample {about:.5f})")
    assert swings > about
    assert found["ratio"] == pytest.approx(known, rel=1e-6)


def test_ring_down_without_an_opposite_lobe_is_zero():
    time = window()
    tau = 1e-9
    value = 0.5 + MILLIVOLT * (time / tau) * np.exp(1 - time / tau)
    found = post.ring_down(time, value)
    print(f"bump without undershoot: ratio {found['ratio']}")
    assert found["ratio"] == 0.0


def test_residual_of_a_known_tail():
    # The bump t/tau exp(-t/tau) falls monotonically past tau, so its peak-to-peak over the
    # last 10 ns is its value at the start of that span less its value at the end
    time = window()
    tau = 5e-9
    value = 0.5 + MILLIVOLT * (time / tau) * np.exp(-time / tau)
    start, end = time[-1] - 10e-9, time[-1]
    known = MILLIVOLT * (start / tau * math.exp(-start / tau) - end / tau * math.exp(-end / tau))
    found = post.ring_down(time, value)
    print(f"tail: residual_uv {found['residual_uv']:.4f}, known {known * 1e6:.4f}")
    assert found["residual_uv"] == pytest.approx(known * 1e6, rel=1e-3)


def test_residual_of_a_damped_ring():
    time = window()
    found = post.ring_down(time, damped(time, 0.6, 10 * MILLIVOLT, 100e6))

    # Take the ring's extremes over the last 10 ns on a grid 100 times finer
    tail = damped(np.linspace(time[-1] - 10e-9, time[-1], 200001), 0.6, 10 * MILLIVOLT, 100e6)
    known = (tail.max() - tail.min()) * 1e6
    print(f"ring: residual_uv {found['residual_uv']:.4f}, known {known:.4f}")
    assert known > 10
    assert found["residual_uv"] == pytest.approx(known, rel=1e-3)


def piecewise(deviations, seconds=1e-9):
    """A window of 1 ns samples holding the given deviations and then the final value."""
    deviations = list(deviations) + [0.0] * 20
    return np.arange(len(deviations)) * seconds, 0.5 + MILLIVOLT * np.array(deviations)


@pytest.mark.parametrize("lobe", [[-0.2, -0.35, -0.25, -0.4, -0.1],
                                  [-0.1, -0.4, -0.25, -0.35, -0.2]])
def test_ring_down_takes_the_largest_excursion_of_the_opposite_lobe(lobe):
    # A later lobe of the same sign is larger still and must not be taken
    time, value = piecewise([0.0, 0.6, 1.0, 0.5, *lobe, 0.2, 0.1, -0.45, 0.0, 0.05])
    found = post.ring_down(time, value)
    print(f"lobe {lobe}: ratio {found['ratio']:.4f}, known 0.4")
    assert found["ratio"] == pytest.approx(0.4)


@pytest.mark.parametrize("wiggle, known", [(0.09, 0.4), (0.11, 0.4 / 0.11)])
def test_ring_down_skips_a_turn_below_a_tenth_of_the_largest(wiggle, known):
    time, value = piecewise([0.0, wiggle, wiggle / 2, 1.0, -0.4, 0.0])
    found = post.ring_down(time, value)
    print(f"early turn of {wiggle:g} of the largest: ratio {found['ratio']:.4f}, known {known:.4f}")
    assert found["ratio"] == pytest.approx(known)


def test_ring_down_finds_a_first_extremum_held_over_two_samples():
    # wrdata prints nine digits, so the samples at the top of a slow peak can be equal
    time, value = piecewise([0.0, 0.6, 1.0, 1.0, 0.6, 0.0, -0.4, 0.0, 0.05])
    found = post.ring_down(time, value)
    print(f"flat first extremum: ratio {found['ratio']:.4f}, known 0.4")
    assert found["ratio"] == pytest.approx(0.4)


@pytest.mark.parametrize("seconds", [10.01e-9, 10.2e-9])
def test_ring_down_of_a_window_just_over_10_ns(seconds):
    time = window(seconds)
    found = post.ring_down(time, damped(time, 0.3))
    print(f"window of {(time[-1] - time[0]) * 1e9:.3f} ns: {found}")
    assert found["ratio"] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("time, value, message", [
    (window(9.99e-9), damped(window(9.99e-9), 0.3), "less than the 10 ns"),
    (window(), np.full(len(window()), 0.5), "does not move"),
    (window(), 0.5 + MILLIVOLT * window() / 25e-9, "no extremum"),
])
def test_bad_ring_down_windows_fail(time, value, message):
    print(f"{len(time)} samples over {(time[-1] - time[0]) * 1e9:.3f} ns: expecting {message!r}")
    with pytest.raises(benches.BenchError, match=message):
        post.ring_down(time, value)


# Ring-down over both edges

EDGE_INDICES = (200, 5200)


def two_edges(rings, frequency=200e6):
    """Time, OUT and step current of a rising and a falling edge, each with its own ring."""
    time = np.arange(0, 51e-9 + STEP_SECONDS / 2, STEP_SECONDS)
    current = np.zeros(len(time))
    current[EDGE_INDICES[0]:EDGE_INDICES[1]] = 50e-6
    value = np.full(len(time), 0.5)
    bounds = [*EDGE_INDICES, len(time)]
    for (ratio, amplitude), start, end in zip(rings, bounds[:-1], bounds[1:]):
        value[start:end] = damped(time[start:end] - time[start], ratio, amplitude, frequency)
    return time, value, current, bounds


def known_residual(time, value, start, end):
    tail = value[start:end][time[start:end] >= time[end - 1] - 10e-9]
    return (tail.max() - tail.min()) * 1e6


# The ringier edge is the smaller, so its residual is the smaller
@pytest.mark.parametrize("rings", [[(0.45, 0.1 * MILLIVOLT), (0.3, 5 * MILLIVOLT)],
                                   [(0.3, 5 * MILLIVOLT), (0.45, 0.1 * MILLIVOLT)]])
def test_ring_down_edges_take_the_worst_edge_of_each_figure(rings):
    time, value, current, bounds = two_edges(rings)
    residuals = [known_residual(time, value, start, end)
                 for start, end in zip(bounds[:-1], bounds[1:])]
    found = post.ring_down_edges(time, value, current)
    print(f"rings {rings}: found {found}, "
          f"residual_uv of each edge {', '.join(f'{value:.4f}' for value in residuals)}")
    assert found["ratio"] == pytest.approx(0.45, rel=0.01)
    assert found["residual_uv"] == pytest.approx(max(residuals), rel=1e-9)
    assert min(residuals) < 0.5 * max(residuals)


def test_step_edges_are_the_first_samples_past_half_swing():
    time, value, current, bounds = two_edges([(0.3, MILLIVOLT), (0.3, MILLIVOLT)])
    found = post.step_edges(current)
    print(f"edges at {found}, known {list(EDGE_INDICES)}")
    assert found == list(EDGE_INDICES)


# The falling step's ramp starts three samples before its half crossing, as ngspice samples a
# 10 ps edge, and pulls OUT down by 12 uV there
RAMP = (45e-6, 35e-6, 26e-6)


def ramped_edges(rings):
    time, value, current, bounds = two_edges(rings)
    fall = EDGE_INDICES[1]
    current[fall - len(RAMP):fall] = RAMP
    value[fall - len(RAMP):fall] -= 12e-6 * np.arange(1, len(RAMP) + 1) / len(RAMP)
    return time, value, current, fall


def test_edge_windows_end_before_the_next_edge_moves():
    time, value, current, fall = ramped_edges([(0.3, MILLIVOLT), (0.3, MILLIVOLT)])
    found = post.edge_windows(current)
    print(f"windows {found}, the fall's ramp starting at {fall - len(RAMP)}")
    assert found == [(EDGE_INDICES[0], fall - len(RAMP)), (fall, len(time))]


# The first edge settles to a few uV, so the ramp's 12 uV would be most of its residual
@pytest.mark.parametrize("rings", [[(0.3, 0.02 * MILLIVOLT), (0.3, 5 * MILLIVOLT)],
                                   [(0.3, 5 * MILLIVOLT), (0.3, 0.02 * MILLIVOLT)]])
def test_residual_leaves_out_the_next_edges_ramp(rings):
    time, value, current, fall = ramped_edges(rings)
    found = post.ring_down_edges(time, value, current)
    first = known_residual(time, value, EDGE_INDICES[0], fall - len(RAMP))
    spoilt = known_residual(time, value, EDGE_INDICES[0], fall)
    second = known_residual(time, value, fall, len(time))
    print(f"rings {rings}: residual_uv {found['residual_uv']:.4f}, first edge {first:.4f} "
          f"({spoilt:.4f} with the ramp), second edge {second:.4f}")
    assert spoilt > 2 * max(first, second)
    assert found["residual_uv"] == pytest.approx(max(first, second), rel=1e-9)


def test_a_step_current_that_does_not_settle_between_edges_fails():
    current = np.array([0, 0, 0, 50e-6, 30e-6, 0, 0, 0])
    print(f"edges at {post.step_edges(current)}: expecting 'does not settle'")
    with pytest.raises(benches.BenchError, match="does not settle"):
        post.edge_windows(current)


def test_a_step_current_that_never_changes_fails():
    time = window()
    print("constant step current: expecting 'never changes'")
    with pytest.raises(benches.BenchError, match="never changes"):
        post.ring_down_edges(time, damped(time, 0.3), np.full(len(time), 50e-6))


# Closed-loop bandwidth

def single_pole(frequency, gain, pole=1e5):
    return gain / (1 + 1j * frequency / pole)


@pytest.mark.parametrize("gain", [10.0, 1000.0])
def test_closed_loop_bandwidth_of_a_single_pole(gain):
    frequency = np.logspace(3, math.log10(30e9), 1000)
    found = post.closed_loop_bandwidth(frequency, single_pole(frequency, gain))
    print(f"gain {gain:g}: bandwidth {found / 1e6:.4f} MHz, known {1e5 * (1 + gain) / 1e6:.4f}")
    assert found == pytest.approx(1e5 * (1 + gain), rel=0.005)


@pytest.mark.parametrize("stop, falls", [(0.9e8, False), (1.1e8, True)])
def test_closed_loop_bandwidth_needs_the_fall_inside_the_sweep(stop, falls):
    frequency = np.logspace(3, math.log10(stop), 600)
    loop = single_pole(frequency, 999.0)
    print(f"sweep to {stop:g} Hz, fall at 1e8 Hz")
    if falls:
        assert post.closed_loop_bandwidth(frequency, loop) == pytest.approx(1e8, rel=0.005)
    else:
        with pytest.raises(benches.BenchError, match="does not fall 3 dB"):
            post.closed_loop_bandwidth(frequency, loop)


# Gain margin

def equal_poles(gain, count=3, pole=1e6):
    def loop(frequency):
        return gain / (1 + 1j * frequency / pole) ** count
    return loop


def notched(loop, centre, zero_q, pole_q):
    # Zero pair over pole pair, both at the centre
    def with_notch(frequency):
        ratio = frequency / centre
        return loop(frequency) * ((1 - ratio ** 2 + 1j * ratio / zero_q) /
                                  (1 - ratio ** 2 + 1j * ratio / pole_q))
    return with_notch


def polar(magnitude_db, phase_deg):
    return 10 ** (np.asarray(magnitude_db) / 20) * np.exp(1j * np.radians(phase_deg))


def axis_crossings(loop):
    """Frequency and -|T| in dB of every crossing of the negative real axis of an analytic loop."""
    return [(where, -20 * math.log10(abs(loop(where)))) for where in negative_axis_crossings(loop)]


@pytest.mark.parametrize("gain", [2.5, 16.0])
def test_gain_margin_of_three_equal_poles(gain):
    margin, bound = post.gain_margin(GRID, equal_poles(gain)(GRID))
    known = 20 * math.log10(8 / gain)
    print(f"three poles of gain {gain:g}: gm_db {margin:.4f}, known {known:.4f}, bound {bound}")
    assert not bound
    assert margin == pytest.approx(known, abs=0.02)
    assert (margin < 0) == (gain > 8)


def test_gain_margin_of_two_poles_is_the_bound_at_30_ghz():
    def loop(frequency):
        return 1000 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 150e6))

    response = loop(GRID)
    lowest = np.degrees(np.unwrap(np.angle(response))).min()
    margin, bound = post.gain_margin(GRID, response)
    known = -20 * math.log10(abs(loop(30e9)))
    print(f"two poles, lowest phase {lowest:.2f} deg: gm_db {margin:.4f}, "
          f"-|T(30 GHz)| {known:.4f}, bound {bound}")
    assert lowest > -180
    assert bound
    assert margin == pytest.approx(known, abs=1e-9)


# Points on -180 deg and on -540 deg with flat neighbours, so that the crossings lie on them
# whatever the interpolation. The pass through -360 deg between them is on the positive side and
# must not count.
@pytest.mark.parametrize("margins", [(12.0, 6.0), (6.0, 12.0)])
def test_gain_margin_takes_the_least_crossing(margins):
    first, second = margins
    frequency = np.array([1.0, 1e3, 1e5, 1.1e5, 1.2e5, 1e6, 1e7, 1e8, 1.1e8, 1.2e8, 1e9, 30e9])
    magnitude = np.array([40.0, 20.0, -first, -first, -first, -10.0, -10.0, -second, -second,
                          -second, -30.0, -40.0])
    phase = np.array([0.0, -90.0, -170.0, -180.0, -190.0, -300.0, -420.0, -530.0, -540.0,
                      -550.0, -600.0, -700.0])
    margin, bound = post.gain_margin(frequency, polar(magnitude, phase))
    print(f"-180 deg at {first:g} dB, -540 deg at {second:g} dB: gm_db {margin:.6f}, "
          f"known {min(margins):g}")
    assert not bound
    assert margin == pytest.approx(min(margins), abs=1e-6)


@pytest.mark.parametrize("after", [-0.05j, 0.05j])
def test_a_point_on_the_negative_real_axis_counts(after):
    # Im T touches zero and turns back, or passes through it, without a sign change between
    # neighbours
    response = np.array([100 - 1j, 2 - 5j, -0.5 - 0.5j, -0.25 + 0j, -0.1 + after, -0.02 + after])
    frequency = np.geomspace(1.0, 30e9, len(response))
    margin, bound = post.gain_margin(frequency, response)
    print(f"on the axis at -0.25, then Im T {after.imag:+g}: gm_db {margin:.4f}, "
          f"known {20 * math.log10(4):.4f}")
    assert not bound
    assert margin == pytest.approx(20 * math.log10(4), abs=1e-9)


@pytest.mark.parametrize("magnitude, phase, known", [
    # Through 0 deg both ways and onto the positive axis, never to -180
    ([20.0, 10.0, 6.0, 3.0, 0.0, -10.0, -20.0, -30.0],
     [-20.0, 25.0, -25.0, 0.0, -40.0, -100.0, -150.0, -160.0], 30.0),
    # Through -180 deg at -20 dB, then through -360 deg at +6 dB
    ([40.0, 20.0, -20.0, -20.0, -20.0, 6.0, 6.0, -30.0, -40.0],
     [0.0, -90.0, -170.0, -180.0, -190.0, -350.0, -370.0, -400.0, -420.0], 20.0),
])
def test_a_sign_change_on_the_positive_side_does_not_count(magnitude, phase, known):
    frequency = np.geomspace(1.0, 30e9, len(phase))
    margin, bound = post.gain_margin(frequency, polar(magnitude, phase))
    print(f"phases {phase}: gm_db {margin:.4f}, known {known:.4f}, bound {bound}")
    assert bound == (min(phase) > -180)
    assert margin == pytest.approx(known, abs=1e-6)


# Notches midway between two grid points, one below the crossing of the three poles and one above
@pytest.mark.parametrize("index", [np.searchsorted(GRID, 1.5e6), np.searchsorted(GRID, 3.3e6)])
def test_gain_margin_through_a_sharp_notch(index):
    centre = math.sqrt(GRID[index - 1] * GRID[index])
    loop = notched(equal_poles(4.0), centre, 1000.0, 0.7)
    response = loop(GRID)
    steps = np.abs(np.degrees(np.angle(response[1:] / response[:-1])))
    margin, bound = post.gain_margin(GRID, response)
    crossings = axis_crossings(loop)
    known = min(value for _, value in crossings)
    print(f"notch at {centre / 1e6:.4f} MHz: largest phase step {steps.max():.1f} deg, "
          f"gm_db {margin:.4f}, known {known:.4f} from crossings "
          f"{', '.join(f'{value:.2f} dB at {where / 1e6:.3f} MHz' for where, value in crossings)}")
    assert steps.max() > 150
    assert not bound
    assert margin == pytest.approx(known, abs=0.02)


# The phase moves about 22 deg a point where the resonance lifts |T| at -540 deg, and a straight
# chord between the points read this margin 0.21 dB high
def test_gain_margin_on_a_resonance_follows_the_curve():
    def loop(frequency):
        ratio = frequency / 2e9
        return (1000 / (1 + 1j * frequency / 150e3) * np.exp(-2j * math.pi * frequency * 0.5e-9) /
                (1 - ratio ** 2 + 1j * ratio / 5.0))

    margin, bound = post.gain_margin(GRID, loop(GRID))
    crossings = axis_crossings(loop)
    known = min(value for _, value in crossings)
    print(f"delay and resonance: gm_db {margin:.4f}, known {known:.4f} from crossings "
          f"{', '.join(f'{value:.2f} dB at {where / 1e9:.3f} GHz' for where, value in crossings)}")
    assert not bound
    assert margin == pytest.approx(known, abs=0.02)


@pytest.mark.parametrize("top, fails", [(10e9, True), (30e9 * (1 - 1e-7), False)])
def test_gain_margin_needs_the_sweep_to_reach_30_ghz(top, fails):
    frequency = np.geomspace(1.0, top, 1000)
    response = equal_poles(2.5)(frequency)
    print(f"sweep to {top:.9g} Hz: expecting {'short of' if fails else 'a margin'}")
    if fails:
        with pytest.raises(benches.BenchError, match="short of"):
            post.gain_margin(frequency, response)
    else:
        assert post.gain_margin(frequency, response)[0] == pytest.approx(20 * math.log10(8 / 2.5),
                                                                         abs=0.02)


# Closed-loop peaking

def closing(closed):
    """The loop gain whose closed loop T/(1 + T) is the given response."""
    return closed / (1 - closed)


# The grid samples a peak of these dampings within 0.01 dB of its top
@pytest.mark.parametrize("damping", [0.2, 0.4])
def test_closed_loop_peak_of_a_second_order_loop(damping):
    omega = 2 * math.pi * 100e6
    s = 2j * math.pi * GRID
    loop = omega ** 2 / (s * (s + 2 * damping * omega))
    found = post.closed_loop_peak(GRID, loop)
    known = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    print(f"damping {damping:g}: peak_db {found:.4f}, known {known:.4f}")
    assert found == pytest.approx(known, abs=0.01)


# Larger peaks below 1 MHz and above 10 GHz lie outside the band and must be ignored
@pytest.mark.parametrize("peaks", [(3.0, 6.0), (6.0, 3.0)])
def test_closed_loop_peak_takes_the_greatest_inside_the_band(peaks):
    frequency = np.array([1.0, 1e4, 0.99e6, 1e6, 1e7, 1e8, 1e9, 1e10, 1.01e10, 30e9])
    magnitude = np.array([0.0, 20.0, 12.0, 0.0, peaks[0], 0.0, peaks[1], 0.0, 12.0, -10.0])
    closed = polar(magnitude, -60.0 * np.ones(len(frequency)))
    found = post.closed_loop_peak(frequency, closing(closed))
    print(f"peaks of {peaks[0]:g} dB at 10 MHz and {peaks[1]:g} dB at 1 GHz: peak_db {found:.6f}")
    assert found == pytest.approx(max(peaks), abs=1e-9)


@pytest.mark.parametrize("low, high, fails", [
    (2e6, 30e9, True), (1.0, 5e9, True), (1e6, 10e9, False)])
def test_closed_loop_peak_needs_the_band_inside_the_sweep(low, high, fails):
    frequency = np.geomspace(low, high, 1000)
    loop = closing(polar(np.zeros(len(frequency)), -60.0 * np.ones(len(frequency))))
    print(f"sweep from {low:g} Hz to {high:g} Hz: expecting "
          f"{'does not cover' if fails else 'a peak'}")
    if fails:
        with pytest.raises(benches.BenchError, match="does not cover"):
            post.closed_loop_peak(frequency, loop)
    else:
        assert post.closed_loop_peak(frequency, loop) == pytest.approx(0.0, abs=1e-9)


# Follower window

SWEEP = np.linspace(0.1, 0.9, 401)


def clipped(vin, low, high, offset=0.0):
    # OUT stops above the input at the bottom and below it at the top
    return np.clip(vin, low, high) + offset


def runaway(vin, low, high, offset=0.0):
    # OUT moves away from the input past each end, below it at the bottom and above at the top
    return vin + offset - 0.5 * np.maximum(low - vin, 0) + 0.5 * np.maximum(vin - high, 0)


# The crossings fall between the 2 mV points of the sweep
@pytest.mark.parametrize("shape, offset, known", [
    (clipped, 0.0, (0.1413, 0.8577)),
    (clipped, 0.002, (0.1433, 0.8597)),
    (runaway, 0.0, (0.1407, 0.8593)),
    (runaway, -0.002, (0.1447, 0.8633)),
])
def test_follower_window_edges(shape, offset, known):
    low, high = (0.1513, 0.8477) if shape is clipped else (0.1607, 0.8393)
    found = post.follower_window(SWEEP, shape(SWEEP, low, high, offset))
    print(f"{shape.__name__} at {low} V and {high} V, offset {offset * 1e3:+g} mV: "
          f"window {found[0]:.5f} V to {found[1]:.5f} V, known {known[0]} V to {known[1]} V")
    assert found[0] == pytest.approx(known[0], abs=0.5e-3)
    assert found[1] == pytest.approx(known[1], abs=0.5e-3)


@pytest.mark.parametrize("offset", [-9.9e-3, 9.9e-3])
def test_follower_window_that_tracks_to_the_ends(offset):
    found = post.follower_window(SWEEP, SWEEP + offset)
    print(f"offset {offset * 1e3:+.1f} mV: window {found}")
    assert found == (pytest.approx(0.1), pytest.approx(0.9))


@pytest.mark.parametrize("vin, vout, message", [
    (np.linspace(0.55, 0.9, 176), np.linspace(0.55, 0.9, 176), "misses 0.5 V"),
    (np.linspace(0.1, 0.45, 176), np.linspace(0.1, 0.45, 176), "misses 0.5 V"),
    (SWEEP[::-1], SWEEP[::-1], "does not rise"),
    (SWEEP, SWEEP + 10.1e-3, "10.1 mV from the input"),
    (SWEEP, SWEEP - 10.1e-3, "10.1 mV from the input"),
    (SWEEP, np.full(len(SWEEP), 0.2), "300.0 mV from the input"),
])
def test_bad_follower_sweeps_fail(vin, vout, message):
    print(f"sweep {vin[0]:g} V to {vin[-1]:g} V: expecting {message!r}")
    with pytest.raises(benches.BenchError, match=message):
        post.follower_window(vin, vout)


# Tables

@pytest.mark.parametrize("text, message", [
    (" 1.0 0.5 1.0 0.0\n 2.0 abc 2.0 0.0\n", "line 2: unparsed line"),
    (" 1.0 0.5 1.0 0.0\n 2.0 0.5 2.0\n", "line 2: 3 columns where 4"),
    (" 1.0 0.5 1.0 0.0\n 2.0 0.5 2.0 0.0 7.0\n", "line 2: 5 columns where 4"),
    (" 1.0 nan 1.0 0.0\n 2.0 0.5 2.0 0.0\n", "line 1: a value is not finite"),
    (" 1.0 0.5 1.0 0.0\n 2.0 -inf 2.0 0.0\n", "line 2: a value is not finite"),
    (" 1.0 0.5 1.0 0.0\n", "fewer than two rows"),
    ("", "fewer than two rows"),
    ("\n \n", "fewer than two rows"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    print(f"{text!r}: expecting {message!r}")
    with pytest.raises(benches.BenchError, match=message):
        post.read_table(path, 4)


def test_a_table_is_read_past_blank_lines(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 1.0 0.5 1.0 0.0\n\n 2.0 5.0e-01 2.0 -1e-3 \n")
    found = post.read_table(path, 4)
    print(f"read {found.tolist()}")
    assert found.tolist() == [[1.0, 0.5, 1.0, 0.0], [2.0, 0.5, 2.0, -1e-3]]


def test_a_missing_table_fails(tmp_path):
    print(f"reading {tmp_path / 'absent.txt'}: expecting 'is missing'")
    with pytest.raises(benches.BenchError, match="absent.txt is missing"):
        post.read_table(tmp_path / "absent.txt", 4)


@pytest.mark.parametrize("columns, message", [
    ([[1.0, 2.0, 3.0], [0.1, 0.2, 0.3], [1.0, 2.0, 3.0], [0.0, 0.1, 0.2]], None),
    ([[1.0, 2.0, 3.0], [0.1, 0.2, 0.3], [1.0, 2.5, 3.0], [0.0, 0.1, 0.2]], "share one scale"),
    ([[1.0, 2.0, 2.0], [0.1, 0.2, 0.3], [1.0, 2.0, 2.0], [0.0, 0.1, 0.2]], "does not rise"),
    ([[1.0, 3.0, 2.0], [0.1, 0.2, 0.3], [1.0, 3.0, 2.0], [0.0, 0.1, 0.2]], "does not rise"),
])
def test_same_scale(columns, message):
    table = np.column_stack(columns)
    print(f"scales {columns[0]} and {columns[2]}: expecting {message or 'the scale'}")
    if message is None:
        assert post.same_scale(table, 2).tolist() == columns[0]
    else:
        with pytest.raises(benches.BenchError, match=message):
            post.same_scale(table, 2)


# Distortion

# The bench's run: five periods of 1 MHz in 2 ns steps, OUT about 0.5 V
THD_STEP_SECONDS = 2e-9
THD_TIME = np.arange(0, post.THD_CYCLES / post.THD_HZ + THD_STEP_SECONDS / 2, THD_STEP_SECONDS)


def sine(time, third=0.0, amplitude=0.3):
    phase = 2 * math.pi * post.THD_HZ * time
    return 0.5 - amplitude * np.sin(phase) - third * amplitude * np.sin(3 * phase)


def clipped_sine(time, level=0.25):
    return 0.5 + np.clip(-0.3 * np.sin(2 * math.pi * post.THD_HZ * time), -level, level)


def fourier_distortion(wave, harmonics=post.THD_HARMONICS, points=2_000_001):
    """THD of a periodic function by direct integration of its Fourier coefficients over one
    period on a fine grid."""
    time = np.linspace(0, 1 / post.THD_HZ, points)
    value = wave(time)
    amplitudes = []
    for k in range(1, harmonics + 1):
        phase = 2 * math.pi * k * post.THD_HZ * time
        a = np.trapezoid(value * np.cos(phase), time) * 2 * post.THD_HZ
        b = np.trapezoid(value * np.sin(phase), time) * 2 * post.THD_HZ
        amplitudes.append(math.hypot(a, b))
    return 20 * math.log10(math.sqrt(sum(x * x for x in amplitudes[1:])) / amplitudes[0])


def test_thd_of_a_pure_sine_is_at_the_floor():
    found = post.harmonic_distortion(THD_TIME, sine(THD_TIME))
    print(f"pure sine: thd {found:.1f} dB")
    assert found < -100


def test_thd_of_a_one_percent_third_harmonic():
    found = post.harmonic_distortion(THD_TIME, sine(THD_TIME, third=0.01))
    print(f"1 percent third harmonic: thd {found:.4f} dB, known -40 dB")
    assert found == pytest.approx(-40.0, abs=0.01)


def test_thd_of_a_clipped_sine_matches_its_fourier_series():
    found = post.harmonic_distortion(THD_TIME, clipped_sine(THD_TIME))
    known = fourier_distortion(clipped_sine)
    print(f"sine clipped at 0.25 of 0.3 V: thd {found:.3f} dB, Fourier series {known:.3f} dB")
    assert -25 < known < -20
    assert found == pytest.approx(known, abs=0.05)


def test_thd_needs_five_periods():
    time = THD_TIME[THD_TIME <= 4.9e-6]
    print("4.9 periods: expecting 'less than 5 periods'")
    with pytest.raises(benches.BenchError, match="less than 5 periods"):
        post.harmonic_distortion(time, sine(time))


# Bench folders

def one_pole(frequency):
    return single_pole(frequency, 1000.0)


def three_poles(frequency):
    return 1000 / (1 + 1j * frequency / 1e6) ** 3


def write_ringdown(path, rings=((0.3, MILLIVOLT), (0.35, MILLIVOLT))):
    time, value, current, bounds = two_edges(rings)
    wrdata(path, [time, value, time, current])


def write_loop(path, loop):
    frequency = np.logspace(3, math.log10(30e9), 749)
    response = loop(frequency)
    wrdata(path, [frequency, response.real, response.imag])


def write_window(path):
    wrdata(path, [SWEEP, SWEEP, SWEEP, clipped(SWEEP, 0.15, 0.85)])


def write_folder(folder, loop=one_pole):
    write_ringdown(folder / "ringdown.txt")
    write_loop(folder / "buffer_loop.txt", loop)
    write_window(folder / "buffer_window.txt")
    write_loop(folder / "loop.txt", loop)
    write_thd(folder)


def write_thd(folder, third=0.01, ngspice=None):
    wrdata(folder / "thd.txt", [THD_TIME, sine(THD_TIME, third)])
    figure = 20 * math.log10(third) if ngspice is None else ngspice
    (folder / "thd_ngspice.txt").write_text(f"{figure:.6g}\n")


@pytest.mark.parametrize("bench, names", [("ringdown", RINGDOWN_FIGURES),
                                          ("buffer", BUFFER_FIGURES),
                                          ("loop", LOOP_FIGURES),
                                          ("thd", THD_FIGURES)])
def test_main_prints_figures_that_the_benches_read(tmp_path, capsys, bench, names):
    write_folder(tmp_path)
    assert post.main([bench, "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(f"{bench}: printed\n{printed}", end="")
    found = benches.figures(printed, names)
    expected = post.BENCHES[bench](tmp_path)
    assert sorted(found) == sorted(names)
    for name in names:
        assert found[name] == pytest.approx(expected[name], rel=1e-5)


def test_main_reads_the_signoff_folder_by_default(tmp_path, capsys, monkeypatch):
    write_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ringdown"]) == 0
    printed = capsys.readouterr().out
    print(f"ringdown from $SIGNOFF_DIR: printed\n{printed}", end="")
    assert benches.figures(printed, RINGDOWN_FIGURES)["ratio"] == pytest.approx(0.35, rel=0.01)


@pytest.mark.parametrize("loop, noted", [(one_pole, True), (three_poles, False)])
def test_main_notes_a_gain_margin_that_is_a_bound(tmp_path, capsys, loop, noted):
    write_folder(tmp_path, loop)
    assert post.main(["loop", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(f"{loop.__name__}: printed\n{printed}", end="")
    notes = [line for line in printed.splitlines() if line.startswith("note:")]
    frequency, response = post.complex_loop(post.read_table(tmp_path / "loop.txt", 3))
    margin, bound = post.gain_margin(frequency, response)
    assert bound == noted
    assert len(notes) == (1 if noted else 0)
    assert benches.figures(printed, LOOP_FIGURES)["gm_db"] == pytest.approx(margin, rel=1e-5)


# ngspice's figure 0.99 dB and 1.01 dB from the waveform's -40 dB, above and below it
@pytest.mark.parametrize("ngspice, agrees", [(-39.01, True), (-40.99, True), (-38.99, False),
                                             (-41.01, False)])
def test_thd_must_agree_with_ngspice_within_1_db(tmp_path, capsys, ngspice, agrees):
    write_thd(tmp_path, ngspice=ngspice)
    status = post.main(["thd", "--folder", str(tmp_path)])
    captured = capsys.readouterr()
    print(f"ngspice {ngspice} dB against -40 dB: status {status}, {captured.out.strip()!r} "
          f"{captured.err.strip()!r}")
    if agrees:
        assert status == 0
        assert benches.figures(captured.out, THD_FIGURES)["thd_fft_db"] == pytest.approx(
            -40.0, abs=0.01)
    else:
        assert status == 1
        assert "more than 1 dB from ngspice" in captured.err


def test_figures_of_the_synthetic_folder(tmp_path):
    write_folder(tmp_path)
    ringdown = post.ringdown_bench(tmp_path)
    buffer = post.buffer_bench(tmp_path)
    print(f"ringdown {ringdown}\nbuffer {buffer}")
    assert ringdown["ratio"] == pytest.approx(0.35, rel=0.01)
    assert buffer["bw_mhz"] == pytest.approx(1e5 * 1001 / 1e6, rel=0.005)
    assert buffer["window_low_v"] == pytest.approx(0.14, abs=0.5e-3)
    assert buffer["window_high_v"] == pytest.approx(0.86, abs=0.5e-3)


def garble(path, line=3):
    lines = path.read_text().splitlines()
    words = lines[line - 1].split()
    words[1] = "abc"
    lines[line - 1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def unshared(path):
    # Shift the second scale column of one row, as a table of two plots would show
    table = np.loadtxt(path)
    table[3, 2] *= 1 + 1e-6
    wrdata(path, table.T)


def truncate(path, keep=1):
    path.write_text("\n".join(path.read_text().splitlines()[:keep]) + "\n")


def drop_column(path):
    lines = path.read_text().splitlines()
    lines[4] = " ".join(lines[4].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def below_0_db(path):
    write_loop(path, lambda frequency: single_pole(frequency, 0.5))


def positive_feedback(path):
    write_loop(path, lambda frequency: -one_pole(frequency))


def short_sweep(path):
    frequency = np.logspace(3, 10, 701)
    response = one_pole(frequency)
    wrdata(path, [frequency, response.real, response.imag])


def poison(path):
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[-1] = "inf"
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("bench, file, spoil, message", [
    ("ringdown", "ringdown.txt", lambda path: path.unlink(), "ringdown.txt is missing"),
    ("ringdown", "ringdown.txt", garble, "line 3: unparsed line"),
    ("ringdown", "ringdown.txt", drop_column, "line 5: 3 columns where 4"),
    ("ringdown", "ringdown.txt", poison, "line 6: a value is not finite"),
    ("ringdown", "ringdown.txt", truncate, "fewer than two rows"),
    ("ringdown", "ringdown.txt", unshared, "share one scale"),
    ("buffer", "buffer_loop.txt", lambda path: path.unlink(), "buffer_loop.txt is missing"),
    ("buffer", "buffer_loop.txt", garble, "line 3: unparsed line"),
    ("buffer", "buffer_loop.txt", drop_column, "line 5: 2 columns where 3"),
    ("buffer", "buffer_loop.txt", poison, "line 6: a value is not finite"),
    ("buffer", "buffer_loop.txt", truncate, "fewer than two rows"),
    ("buffer", "buffer_window.txt", lambda path: path.unlink(), "buffer_window.txt is missing"),
    ("buffer", "buffer_window.txt", garble, "line 3: unparsed line"),
    ("buffer", "buffer_window.txt", drop_column, "line 5: 3 columns where 4"),
    ("buffer", "buffer_window.txt", poison, "line 6: a value is not finite"),
    ("buffer", "buffer_window.txt", truncate, "fewer than two rows"),
    ("buffer", "buffer_window.txt", unshared, "share one scale"),
    ("loop", "loop.txt", lambda path: path.unlink(), "loop.txt is missing"),
    ("loop", "loop.txt", garble, "line 3: unparsed line"),
    ("loop", "loop.txt", drop_column, "line 5: 2 columns where 3"),
    ("loop", "loop.txt", poison, "line 6: a value is not finite"),
    ("loop", "loop.txt", truncate, "fewer than two rows"),
    ("loop", "loop.txt", below_0_db, "never crosses 0 dB"),
    ("loop", "loop.txt", positive_feedback, "feedback is not negative"),
    ("loop", "loop.txt", short_sweep, "short of 3e+10 Hz"),
    ("thd", "thd.txt", lambda path: path.unlink(), "thd.txt is missing"),
    ("thd", "thd.txt", garble, "line 3: unparsed line"),
    ("thd", "thd.txt", drop_column, "line 5: 1 columns where 2"),
    ("thd", "thd.txt", poison, "line 6: a value is not finite"),
    ("thd", "thd.txt", truncate, "fewer than two rows"),
    ("thd", "thd_ngspice.txt", lambda path: path.unlink(), "thd_ngspice.txt is missing"),
    ("thd", "thd_ngspice.txt", lambda path: path.write_text("-40 dB\n"), "holds 2 words"),
    ("thd", "thd_ngspice.txt", lambda path: path.write_text("forty\n"), "unparsed number"),
    ("thd", "thd_ngspice.txt", lambda path: path.write_text("nan\n"), "not finite"),
])
def test_main_fails_on_a_spoilt_table(tmp_path, capsys, bench, file, spoil, message):
    write_folder(tmp_path)
    spoil(tmp_path / file)
    status = post.main([bench, "--folder", str(tmp_path)])
    captured = capsys.readouterr()
    print(f"{bench} with spoilt {file}: status {status}, stderr {captured.err.strip()!r}")
    assert status == 1
    assert captured.err.startswith(f"Error: {bench} bench: ")
    assert message in captured.err
    assert captured.out == ""


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    status = post.main(["buffer", "--folder", str(tmp_path / "absent")])
    captured = capsys.readouterr()
    print(f"missing folder: status {status}, stderr {captured.err.strip()!r}")
    assert status == 1
    assert captured.err.startswith("Error:")
    assert "is missing" in captured.err


def test_main_fails_without_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = post.main(["ringdown"])
    captured = capsys.readouterr()
    print(f"no folder: status {status}, stderr {captured.err.strip()!r}")
    assert status == 1
    assert captured.err.startswith("Error: no run folder")


def test_buffer_bench_prints_a_negative_margin_for_an_unstable_loop(tmp_path, capsys):
    write_folder(tmp_path, loop=three_poles)
    status = post.main(["buffer", "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    print(f"unstable buffer loop: status {status}, printed\n{printed}", end="")
    assert status == 0
    found = benches.figures(printed, BUFFER_FIGURES)
    crossing = 1e6 * math.sqrt(1000 ** (2 / 3) - 1)
    margin = 180 - 3 * (math.degrees(math.atan(crossing / 1e6)) -
                        math.degrees(math.atan(1e3 / 1e6)))
    print(f"pm_deg {found['pm_deg']:.2f}, known {margin:.2f}")
    assert margin < -10
    assert found["pm_deg"] == pytest.approx(margin, abs=0.1)


# Noise shares

def raw_text(vectors):
    """An ngspice ASCII raw file of one point holding the vectors."""
    lines = ["Title: made-up noise run", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(vectors) + 1}", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(vectors, 1)]
    lines += ["Values:", " 0\t1.000000000000000e+06"]
    lines += [f"\t{value:.15e}" for value in vectors.values()]
    return "\n".join(lines) + "\n"


# Output noise power 10: the pair 5 (two devices), the load 3, the rest 2; each device's parts
# and a dummy stand beside them
SHARES = {
    "onoise_spectrum": math.sqrt(10.0),
    "inoise_spectrum": 9.5e-9,
    "onoise_n.xop.xpair.xa2.nsg13_lv_pmos": math.sqrt(3.0),
    "onoise_n.xop.xpair.xa2.nsg13_lv_pmos_flicker": math.sqrt(1.0),
    "onoise_n.xop.xpair.xb4.nsg13_lv_pmos": math.sqrt(2.0),
    "onoise_n.xop.xpair.xd1.nsg13_lv_pmos": 0.0,
    "onoise_n.xop.xload.xm3_2.nsg13_lv_nmos": math.sqrt(1.5),
    "onoise_n.xop.xload.xm4_5.nsg13_lv_nmos": math.sqrt(1.5),
    "onoise_n.xop.xload.xm4_5.nsg13_lv_nmos_idid": math.sqrt(1.2),
    "onoise_n.xop.xbias.xm5_4.nsg13_lv_pmos": math.sqrt(2.0),
}


def test_noise_shares_of_made_up_devices(tmp_path):
    (tmp_path / "noise_shares.raw").write_text(raw_text(SHARES))
    found = post.noise_shares_bench(tmp_path)
    print(found)
    assert found["share_pair_pct"] == pytest.approx(50.0)
    assert found["share_load_pct"] == pytest.approx(30.0)
    assert found["share_rest_pct"] == pytest.approx(20.0)
    assert found["vn_nv"] == pytest.approx(9.5)


@pytest.mark.parametrize("case, message", [
    ("parts_short", "add to 0.9800"),
    ("parts_over", "add to 1.0120"),
    ("no_load", "no device of the load"),
    ("no_input", "no inoise_spectrum"),
])
def test_noise_shares_refuse_a_run_that_does_not_add_up(tmp_path, case, message):
    vectors = dict(SHARES)
    if case == "parts_short":
        # 9.8 of 10 is just past the 1 percent that the parts may miss by
        vectors["onoise_n.xop.xbias.xm5_4.nsg13_lv_pmos"] = math.sqrt(1.8)
    elif case == "parts_over":
        vectors["onoise_n.xop.xbias.xm5_4.nsg13_lv_pmos"] = math.sqrt(2.12)
    elif case == "no_load":
        vectors = {name: value for name, value in vectors.items() if "xload" not in name}
        vectors["onoise_n.xop.xbias.xm5_4.nsg13_lv_pmos"] = math.sqrt(5.0)
    elif case == "no_input":
        del vectors["inoise_spectrum"]
    (tmp_path / "noise_shares.raw").write_text(raw_text(vectors))
    with pytest.raises(post.BenchError, match=message):
        post.noise_shares_bench(tmp_path)


def test_noise_shares_within_one_percent_pass(tmp_path):
    vectors = dict(SHARES)
    vectors["onoise_n.xop.xbias.xm5_4.nsg13_lv_pmos"] = math.sqrt(1.91)
    (tmp_path / "noise_shares.raw").write_text(raw_text(vectors))
    found = post.noise_shares_bench(tmp_path)
    print(found)
    assert found["share_pair_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("Title: x\nNo. Points: 1\n", "not an ngspice ASCII raw file"),
    (raw_text(SHARES).replace(f"\t{math.sqrt(10.0):.15e}", "\tthree"), "is not a number"),
    (raw_text(SHARES).rsplit("\n", 2)[0] + "\n", "holds 10 values for 11 vectors"),
    (raw_text(SHARES).replace("\t2\tinoise_spectrum", "\t7\tinoise_spectrum"),
     "unparsed variable line"),
])
def test_read_raw_refuses_missing_or_garbled_files(tmp_path, text, message):
    if text is not None:
        (tmp_path / "noise_shares.raw").write_text(text)
    with pytest.raises(post.BenchError, match=message):
        post.read_raw(tmp_path / "noise_shares.raw")
