import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import characterise as ch  # noqa: E402
from characterise import ModelError  # noqa: E402


# reading

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(ModelError):
        ch.read_columns(tmp_path / "none.dat")


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time x\n1e-9 0.5\n2e-9 nonsense\n")
    with pytest.raises(ModelError):
        ch.read_columns(path)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time x y\n1e-9 0.5 1\n2e-9 0.6 2\n")
    assert ch.read_columns(path, 3).shape == (2, 3)
    with pytest.raises(ModelError):
        ch.read_columns(path, 4)


def test_results_missing_or_garbled_fail():
    log = "result a = 1.5\nresult b = 2e-3\n"
    assert ch.read_results(log, ["a", "b"]) == {"a": 1.5, "b": 2e-3}
    with pytest.raises(ModelError):
        ch.read_results(log, ["a", "c"])
    with pytest.raises(ModelError):
        ch.read_results("result a = 1.5x\n", ["a"])


# crossings

def test_crossing_direction_and_interpolation():
    time = np.linspace(0, 10e-9, 11)
    ramp = time * 1e8 - 0.5
    assert ch.crossing(time, ramp, 0.0, +1) == pytest.approx(5e-9)
    with pytest.raises(ModelError):
        ch.crossing(time, ramp, 0.0, -1)
    assert ch.crossing(time, -ramp, 0.0, -1) == pytest.approx(5e-9)


def test_lobe_crossing_skips_the_tail_undershoot():
    time = np.linspace(0, 60e-9, 6001)
    # negative lobe, zero at 12 ns, positive lobe, then an undershoot deeper than the first lobe
    value = -np.sin(np.pi * time / 12e-9) * (time < 12e-9) + 3 * np.sin(np.pi * (time - 12e-9) / 20e-9) * (
        (time >= 12e-9) & (time < 32e-9)) - 2 * np.sin(np.pi * (time - 32e-9) / 28e-9) * (time >= 32e-9)
    assert ch.lobe_crossing(time, value) == pytest.approx(12e-9, abs=20e-12)


# transfer fits

def test_tanh_fit_known_answer_and_factor_two():
    x = np.linspace(-0.8, 0.8, 161)
    slope, limit = ch.tanh_fit(x, 0.5e-3 * np.tanh(1e-3 * x / 0.5e-3))
    assert slope == pytest.approx(1e-3, rel=0.02)
    assert limit == pytest.approx(0.5e-3, rel=0.05)
    slope2, _ = ch.tanh_fit(x, 0.5e-3 * np.tanh(2e-3 * x / 0.5e-3))
    assert slope2 == pytest.approx(2 * slope, rel=0.05)


def test_tanh_error_zero_on_a_tanh_and_large_on_a_line():
    x = np.linspace(-0.8, 0.8, 161)
    y = 0.5e-3 * np.tanh(1e-3 * x / 0.5e-3)
    slope, limit = ch.tanh_fit(x, y)
    assert ch.tanh_error(x, y, slope, limit) < 0.05
    # the same transfer judged against half its clipping current, and a line against a clipped tanh
    assert ch.tanh_error(x, y, slope, 0.5 * limit) > 0.3
    assert ch.tanh_error(x, 1e-3 * x, 1e-3, 0.4e-3) > 0.5


def test_tanh_fit_needs_a_sweep_through_zero():
    with pytest.raises(ModelError):
        ch.tanh_fit(np.linspace(0.1, 0.8, 20), np.linspace(0.1, 0.8, 20))


def test_pole_fit_known_answer():
    freq = np.logspace(5, 9, 81)
    gain = 2.0 / (1 + 2j * np.pi * freq * 0.8e-9)
    a, tau = ch.pole_fit(freq, gain)
    assert a == pytest.approx(2.0, rel=1e-3)
    assert tau == pytest.approx(0.8e-9, rel=0.02)


def test_pole_pulse_fit_two_poles():
    time = np.arange(0, 60e-9, 20e-12)
    source = np.where(time > 5e-9, np.exp(-(time - 5e-9) / 40e-9), 0.0) * 0.1
    system = signal.TransferFunction([0.5e-3], np.polymul([1.8e-9, 1], [0.2e-9, 1]))
    _, output, _ = signal.lsim(system, source, time)
    gain, tau_a, tau_b = ch.pole_pulse_fit(time, source, output)
    assert gain == pytest.approx(0.5e-3, rel=0.01)
    assert tau_a == pytest.approx(1.8e-9, rel=0.05)
    assert tau_b == pytest.approx(0.2e-9, rel=0.25)


def test_slew_fit_unlimited_and_limited():
    assert ch.slew_fit(1e4, (0.5, 2.0), [5e3, 2e4]) == pytest.approx(100 * 2e4)
    rate = 1.2e4
    limited = rate * math.tanh(1e4 * 2.0 / rate)
    assert ch.slew_fit(1e4, (0.5, 2.0), [5e3, limited]) == pytest.approx(rate, rel=1e-3)


# delay chain

def test_chain_response_is_five_poles_when_linear():
    time = np.arange(0, 40e-9, 10e-12)
    drive = np.ones_like(time)
    drive[0] = 0
    out = ch.chain_response(time, drive, 1e-9, 1e6)
    t = time / 1e-9
    expected = 1 - np.exp(-t) * sum(t ** k / math.factorial(k) for k in range(5))
    assert np.max(np.abs(out - expected)) < 0.01
    slow = ch.chain_response(time, drive, 2e-9, 1e6)
    assert ch.crossing(time, slow, 0.5) == pytest.approx(2 * ch.crossing(time, out, 0.5), rel=0.02)


def chain_cases(tau0=0.9e-9, ibias=0.3):
    """a small and a large pulse through a known chain, as the characterisation gives them"""
    time = np.arange(0, 60e-9, 10e-12)
    shape = np.where(time > 5e-9, np.exp(-(time - 5e-9) / 40e-9) * (1 - np.exp(-(time - 5e-9) / 2.5e-9)) ** 3, 0)
    cases = []
    for peak in (0.1, 0.37):
        drive = peak * shape / shape.max()
        cf = 0.99 * ch.chain_response(time, drive, tau0, ibias) - drive / 2
        cases.append((time, drive, drive / 2, 0.99, ch.lobe_crossing(time, cf)))
    return cases


def test_chain_fit_recovers_time_constant_and_bias():
    tau, ibias = ch.chain_fit(chain_cases(), 1.0e-9)
    assert tau == pytest.approx(0.9e-9, rel=0.01)
    assert ibias == pytest.approx(0.3, rel=0.1)


# summing node and restorer

def test_node_pulse_fit_recovers_the_loop():
    time = np.arange(0, 60e-9, 50e-12)
    current = np.where(time > 5e-9, np.sin(np.pi * (time - 5e-9) / 12e-9), 0) * (time < 29e-9) * 40e-6
    current -= np.where((time > 5e-9) & (time < 11e-9), np.sin(np.pi * (time - 5e-9) / 6e-9), 0) * 20e-6
    truth = (3.5e3, 0.85e-12, 1.6e4, 0.9e-9)
    _, voltage, _ = signal.lsim(ch.node_model(truth, 2.1, 0.8e-9), current, time)
    params, extra, worst = ch.node_pulse_fit([(time, current, voltage, False)], 2.1, 0.8e-9,
                                             (3e3, 1e-12, 2e4, 0.5e-9))
    assert extra is None
    assert worst < 0.01
    assert params[2] == pytest.approx(1.6e4, rel=0.1)
    # a run marked slow through an extra current pole of 0.4 ns: the pole is found
    _, delayed, _ = signal.lsim(signal.TransferFunction([1], [0.4e-9, 1]), current, time)
    _, slow_voltage, _ = signal.lsim(ch.node_model(truth, 2.1, 0.8e-9), delayed, time)
    params, extra, worst = ch.node_pulse_fit([(time, current, voltage, False), (time, current, slow_voltage, True)],
                                             2.1, 0.8e-9, (3e3, 1e-12, 2e4, 0.5e-9))
    assert extra == pytest.approx(0.4e-9, rel=0.15)


def node_impedance(freq, r, c, cb, rb):
    s = 2j * np.pi * freq
    return 1 / (1 / r + s * c + s * cb / (1 + s * rb * cb))


def test_node_fit_known_answer_and_factor_two():
    freq = np.logspace(5, 9, 81)
    values, worst = ch.node_fit(freq, node_impedance(freq, 3.2e3, 0.77e-12, 0.2e-12, 7e3))
    assert worst < 1e-3
    assert values == pytest.approx((3.2e3, 0.77e-12, 0.2e-12, 7e3), rel=0.02)
    doubled, _ = ch.node_fit(freq, node_impedance(freq, 3.2e3, 1.54e-12, 0.2e-12, 7e3))
    assert doubled[1] == pytest.approx(2 * values[1], rel=0.05)


def test_node_fit_refuses_a_node_that_is_not_capacitive():
    freq = np.logspace(5, 9, 81)
    with pytest.raises(ModelError):
        ch.node_fit(freq, -node_impedance(freq, 3.2e3, 0.77e-12, 0.2e-12, 7e3))
    with pytest.raises(ModelError):
        ch.node_fit(freq[:3], node_impedance(freq[:3], 3.2e3, 0.77e-12, 0.2e-12, 7e3))


def test_integrator_fit_known_answer_and_sign():
    freq = np.logspace(5, 9, 81)
    s = 2j * np.pi * freq
    gint, tau, worst = ch.integrator_fit(freq, 2.2e4 / (s * (1 + s * 0.47e-9) ** 2))
    assert gint == pytest.approx(2.2e4, rel=1e-3)
    assert tau == pytest.approx(0.47e-9, rel=1e-3)
    assert worst < 1e-3
    slower, _, _ = ch.integrator_fit(freq, 2.2e4 / (s * (1 + s * 0.94e-9) ** 2))
    assert slower == pytest.approx(gint, rel=1e-3)
    # positive feedback is not a restorer
    with pytest.raises(ModelError):
        ch.integrator_fit(freq, -2.2e4 / (s * (1 + s * 0.47e-9) ** 2))


def test_node_pulse_fit_needs_signal():
    time = np.arange(0, 10e-9, 50e-12)
    with pytest.raises(ModelError):
        ch.node_pulse_fit([(time, np.zeros_like(time), np.zeros_like(time), False)], 2.0, 1e-9,
                          (3e3, 1e-12, 2e4, 1e-9))


# comparator

def test_cascade_fit_recovers_delays():
    time = np.arange(0, 20e-9, 10e-12)
    rows = []
    for depth, slope in ((0.03, 8e6), (0.09, 35e6), (0.3, 130e6)):
        rows.append(np.interp(time, [0, 3e-9, 8e-9, 8e-9 + 2 * depth / slope, 20e-9],
                              [0, -depth, -depth, depth, depth]))
    rows = np.array(rows)
    truth = (11.0, 0.15, 0.8e-9, 0.15e-9)
    q = ch.cascade_response(time, rows, *truth)
    delays = [ch.crossing(time, row, 0.5, +1, after=8e-9) for row in q]
    # started where the characterisation starts, with the output time constant known
    fitted, worst = ch.cascade_fit(time, rows, delays, 0.0, (12.0, 0.17, 0.8e-9), 0.15e-9)
    assert worst < 10
    # a slower cascade gives later edges, so a factor of two in the time constant is caught
    slow = ch.cascade_response(time, rows, truth[0], truth[1], 2 * truth[2], truth[3])
    assert ch.crossing(time, slow[0], 0.5, +1, after=8e-9) > delays[0] + 1e-9


def test_cascade_fit_fails_outside_its_tolerance():
    time = np.arange(0, 20e-9, 10e-12)
    rows = np.array([np.interp(time, [0, 3e-9, 8e-9, 8e-9 + 2 * depth / slope, 20e-9], [0, -depth, -depth, depth, depth])
                     for depth, slope in ((0.03, 8e6), (0.09, 35e6), (0.3, 130e6))])
    q = ch.cascade_response(time, rows, 11.0, 0.15, 0.8e-9, 0.15e-9)
    delays = [ch.crossing(time, row, 0.5, +1, after=8e-9) for row in q]
    # the fastest edge given as the slowest: no cascade times that order
    with pytest.raises(ModelError):
        ch.cascade_fit(time, rows, [delays[0], delays[1], delays[0] + 2e-9], 0.0, (12.0, 0.17, 0.8e-9), 0.15e-9)


def test_chain_fit_fails_when_no_bias_gives_the_shift():
    # the large pulse 3 ns later than the small one: far beyond what any stage bias gives
    small, large = chain_cases()
    with pytest.raises(ModelError):
        ch.chain_fit([small, large[:4] + (small[4] + 3e-9,)], 1.0e-9)


def test_cascade_fit_needs_three_edges():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(ModelError):
        ch.cascade_fit(time, np.zeros((2, len(time))), [1e-9, 2e-9], 0.0, (8.0, 0.2, 0.6e-9), 0.1e-9)


def test_rise_tau_of_a_one_pole_edge():
    time = np.arange(0, 5e-9, 1e-12)
    edge = np.where(time > 1e-9, 3.3 * (1 - np.exp(-(time - 1e-9) / 48e-12)), 0)
    assert ch.rise_tau(time, edge, 0.33, 2.97, 0.5e-9) == pytest.approx(48e-12, rel=0.01)
    slower = np.where(time > 1e-9, 3.3 * (1 - np.exp(-(time - 1e-9) / 96e-12)), 0)
    assert ch.rise_tau(time, slower, 0.33, 2.97, 0.5e-9) == pytest.approx(96e-12, rel=0.01)
    with pytest.raises(ModelError):
        ch.rise_tau(time, -edge, 0.33, 2.97, 0.5e-9)


# bench figures

def test_largest_difference_both_orders():
    model = [10.0e-9, 10.5e-9, 11.0e-9]
    transistor = [10.02e-9, 10.45e-9, 11.09e-9]
    windows = [250e-9] * 3
    assert bench.largest_difference_ps(model, transistor, windows) == pytest.approx(90.0)
    assert bench.largest_difference_ps(transistor, model, windows) == pytest.approx(90.0)
    assert bench.largest_difference_ps(model[::-1], transistor[::-1], windows) == pytest.approx(90.0)
    with pytest.raises(ModelError):
        bench.largest_difference_ps(model, transistor[:2], windows)


def test_largest_difference_counts_a_one_sided_miss_as_its_window():
    windows = [250e-9, 250e-9, 700e-9]
    assert bench.largest_difference_ps([10e-9, None, 11e-9], [10e-9, 10.4e-9, 11e-9], windows) == pytest.approx(250e3)
    assert bench.largest_difference_ps([10e-9, 10e-9, None], [10e-9, 10e-9, None], windows) == pytest.approx(0.0)
    with pytest.raises(ModelError):
        bench.largest_difference_ps([None, None], [None, None], windows[:2])


def test_output_times_from_a_channel_run(tmp_path):
    stimulus = tmp_path / "stim.pwl"
    stimulus.write_text("* generated by test\n* onsets_ns 100 400\n* amplitudes_mv 100 370\n* stop_ns 700\n"
                        "vpulse src cm pwl(0 0 700e-9 0)\n")
    time = np.arange(0, 700e-9, 0.1e-9)
    out = np.where(((time > 116e-9) & (time < 126e-9)) | ((time > 415.9e-9) & (time < 426e-9)), 3.3, 0.0)
    (tmp_path / "channel.dat").write_text("time out\n" + "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, out)) + "\n")
    delays, amplitudes, windows = bench.output_times(tmp_path, stimulus, 3.3)
    assert np.array(delays) * 1e9 == pytest.approx([16.05, 15.95], abs=0.06)
    assert np.array(windows) * 1e9 == pytest.approx([300, 300])
    late = out * (time < 300e-9)
    (tmp_path / "channel.dat").write_text("time out\n" + "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, late)) + "\n")
    delays, _, _ = bench.output_times(tmp_path, stimulus, 3.3)
    assert delays[1] is None
    (tmp_path / "channel.dat").write_text("time out\n1e-9 0\n2e-9 garbled\n")
    with pytest.raises(cfdmeas_error()):
        bench.output_times(tmp_path, stimulus, 3.3)


def cfdmeas_error():
    return bench.cfdmeas.MeasureError


def test_baseline_sigma_known_answer():
    time = np.arange(0, 20e-6, 1e-9)
    train = 1e-6 + np.arange(200) * 90e-9
    cf = np.zeros_like(time)
    lobe = (time > 205e-9) & (time < 235e-9)
    cf[lobe] = 0.1 * np.sin(np.pi * (time[lobe] - 205e-9) / 30e-9)
    levels = np.tile([0.01, -0.01], 100)
    for onset, level in zip(train, levels):
        cf[(time >= onset - 5e-9) & (time <= onset + 5e-9)] = level
    sigma, peak = bench.baseline_sigma_pct(time, cf, 200e-9, train)
    assert peak == pytest.approx(0.1, rel=0.01)
    assert sigma == pytest.approx(10.0, rel=0.02)
    with pytest.raises(ModelError):
        bench.baseline_sigma_pct(time, -np.abs(cf), 200e-9, train)
    with pytest.raises(ModelError):
        bench.baseline_sigma_pct(time, cf, 200e-9, train[:40])


def test_poisson_record_leads_with_isolated_pulses():
    onsets, amplitudes = bench.poisson_record(31, 100)
    assert list(amplitudes[:4] * 1e3) == pytest.approx([100, 150, 220, 370])
    assert np.all(np.diff(onsets) > 0)
    assert onsets[4] > 1.1e-6
    train = amplitudes[4:]
    assert 0.1 <= train.min() and train.max() <= 0.37
    # 10 Mc/s: the mean spacing of 100 pulses is near 100 ns
    assert np.mean(np.diff(onsets[4:])) == pytest.approx(100e-9, rel=0.25)
    again, _ = bench.poisson_record(31, 100)
    assert np.array_equal(onsets, again)


def test_charges_put_each_amplitude_on_the_decay():
    points = bench.charges([1e-6, 2e-6], [0.1, 0.37]).split()
    times = np.array(points[0::2], float)
    currents = np.array(points[1::2], float)
    charge = np.trapezoid(currents, times)
    assert charge == pytest.approx((0.1 + 0.37) / bench.LSO_PEAK_GAIN * 40e-12, rel=0.02)


def test_train_timing_counts_lost_and_mistimed():
    onsets = np.concatenate((200e-9 + 300e-9 * np.arange(4), 1.5e-6 + 400e-9 * np.arange(60)))
    amplitudes = np.concatenate(([0.1, 0.15, 0.22, 0.37], np.full(60, 0.2)))
    time = np.arange(0, onsets[-1] + 400e-9, 0.05e-9)
    out = np.zeros_like(time)
    edges = list(onsets[:4] + 16.8e-9)
    for k, onset in enumerate(onsets[4:]):
        if k % 10 == 0:
            continue                         # six lost
        edges.append(onset + 16.8e-9 + (1e-9 if k % 10 == 1 else 0.0))   # six mistimed by 1 ns
    for edge in edges:
        out[(time >= edge) & (time < edge + 10e-9)] = 3.3
    summary, extra = bench.train_timing(time, out, onsets, amplitudes, 3.3)
    assert summary["pulses"] == 60
    assert summary["lost"] == 6
    assert summary["mistimed"] == 6
    assert extra == 0
    # edges fall on a 50 ps grid
    assert summary["rms"] * 1e12 < 30


def isolated_run(late, step=0.01e-9, missing=None):
    onsets = 200e-9 + 300e-9 * np.arange(4)
    amplitudes = np.array([0.1, 0.15, 0.22, 0.37])
    time = np.arange(0, onsets[-1] + 300e-9, step)
    out = np.zeros_like(time)
    for i, onset in enumerate(onsets):
        if i != missing:
            edge = onset + 16.8e-9 + (150e-12 if i == late else 0.0)
            out[(time >= edge) & (time < edge + 10e-9)] = 3.3
    return time, out, onsets, amplitudes, onsets[-1] + 300e-9


@pytest.mark.parametrize("late", [0, 3])
def test_isolated_walk_either_pulse_late(late):
    # the smallest or the largest pulse 150 ps late: 150 ps of walk either way
    assert bench.isolated_walk_ps(*isolated_run(late), 3.3) == pytest.approx(150, abs=12)


def test_isolated_walk_none_late():
    assert bench.isolated_walk_ps(*isolated_run(None), 3.3) == pytest.approx(0, abs=12)


def test_isolated_walk_fails_on_a_missed_output():
    with pytest.raises(bench.ModelError):
        bench.isolated_walk_ps(*isolated_run(None, missing=1), 3.3)


def test_isolated_record_leads_the_poisson_record():
    onsets, amplitudes = bench.isolated_record()
    assert np.allclose(onsets, 200e-9 + 300e-9 * np.arange(4))
    assert np.allclose(amplitudes, [0.1, 0.15, 0.22, 0.37])
    record, levels = bench.poisson_record(31, 20)
    assert np.array_equal(record[:4], onsets) and np.array_equal(levels[:4], amplitudes)


# sensitivity record

def test_perturbed_reader_moves_only_the_named_data(tmp_path):
    import perturb
    for name in ("edge_a.dat", "gm.dat"):
        (tmp_path / name).write_text("time x y\n1e-9 0.5 2.0\n2e-9 0.6 -1.0\n")
    read = perturb.perturbed_reader(("edge_",), 1e-3, 7)
    moved, kept = read(tmp_path / "edge_a.dat"), read(tmp_path / "gm.dat")
    assert np.array_equal(moved[:, 0], kept[:, 0])
    assert np.array_equal(kept[:, 1:], [[0.5, 2.0], [0.6, -1.0]])
    change = moved[:, 1:] / kept[:, 1:] - 1
    assert np.all(np.abs(change) < 5e-3) and np.any(change != 0)
    with pytest.raises(ModelError):
        read(tmp_path / "edge_missing.dat")


def test_perturb_needs_model_runs(tmp_path):
    import perturb
    assert perturb.main([str(tmp_path), str(tmp_path / "record.rst"), "--source", "none"]) == 1
    assert not (tmp_path / "record.rst").exists()


def test_pole_zero_fit_known_answer_and_factor_two():
    freq = np.logspace(3, 7, 41)
    s = 2j * np.pi * freq
    ratio = 0.137 * (1 + s * 41e-9 / 0.137) / (1 + s * 41e-9)
    r, tau, worst = ch.pole_zero_fit(freq, ratio)
    assert r == pytest.approx(0.137, rel=1e-3) and tau == pytest.approx(41e-9, rel=1e-3) and worst < 1e-3
    doubled = 0.137 * (1 + s * 82e-9 / 0.137) / (1 + s * 82e-9)
    assert ch.pole_zero_fit(freq, doubled)[1] == pytest.approx(82e-9, rel=1e-3)


def test_pole_zero_fit_fails_on_garbled_or_unlike_data():
    freq = np.logspace(3, 7, 41)
    with pytest.raises(ModelError):
        ch.pole_zero_fit(freq, np.full(41, np.nan, dtype=complex))
    with pytest.raises(ModelError):
        ch.pole_zero_fit(freq[:3], np.ones(3, dtype=complex))
    # two poles are not one pole-zero
    s = 2j * np.pi * freq
    with pytest.raises(ModelError):
        ch.pole_zero_fit(freq, 1 / (1 + s * 1e-6) ** 2 + 0.01)
