import math

import numpy as np
import pytest

import cfdmeas
from cfdmeas import MeasureError

VDD = 3.3


def square_pulses(time, rises, widths):
    out = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        out[(time >= rise) & (time < rise + width)] = VDD
    return out


@pytest.fixture
def grid():
    return np.arange(0.0, 4e-6, 10e-12)


def test_crossings_rising_and_falling_are_not_swapped():
    t = np.linspace(0.0, 1.0, 100001)
    v = np.sin(2 * np.pi * t)
    up = cfdmeas.crossings(t, v, 0.5, +1)
    down = cfdmeas.crossings(t, v, 0.5, -1)
    assert up == pytest.approx([1.0 / 12.0], abs=1e-5)
    assert down == pytest.approx([5.0 / 12.0], abs=1e-5)


def test_walk_from_known_delays(grid):
    onsets = np.array([0.5e-6, 1.1e-6, 1.7e-6, 2.3e-6, 2.9e-6])
    amplitudes = np.array([0.015, 0.1, 0.15, 0.22, 0.37])
    delays = [10.00e-9, 10.05e-9, 10.12e-9, 10.02e-9]
    out = square_pulses(grid, onsets[1:] + delays, [20e-9] * 4)
    errors, measured = cfdmeas.count_errors(grid, out, onsets, amplitudes, 3.5e-6, VDD / 2, 30.0)
    assert errors == 0
    assert [measured[i] for i in range(1, 5)] == pytest.approx(delays, abs=6e-12)
    assert cfdmeas.walk_ps(measured, amplitudes, errors, 30.0) == pytest.approx(120.0, abs=2.0)


def test_walk_picks_the_spread_in_either_order():
    amplitudes = np.array([0.1, 0.37])
    assert cfdmeas.walk_ps({0: 10.0e-9, 1: 10.2e-9}, amplitudes, 0, 30.0) == pytest.approx(200.0)
    assert cfdmeas.walk_ps({0: 10.2e-9, 1: 10.0e-9}, amplitudes, 0, 30.0) == pytest.approx(200.0)


def test_missing_edge_fails_walk(grid):
    onsets = np.array([0.5e-6, 1.1e-6, 1.7e-6])
    amplitudes = np.array([0.1, 0.22, 0.37])
    out = square_pulses(grid, [onsets[0] + 10e-9, onsets[2] + 10e-9], [20e-9] * 2)
    errors, delays = cfdmeas.count_errors(grid, out, onsets, amplitudes, 2.3e-6, VDD / 2, 30.0)
    assert errors == 1
    assert cfdmeas.walk_ps(delays, amplitudes, errors, 30.0) is None


def test_extra_short_and_subthreshold_outputs_count(grid):
    onsets = np.array([0.5e-6, 1.1e-6, 1.7e-6])
    amplitudes = np.array([0.015, 0.1, 0.37])
    rises = [onsets[0] + 9e-9, onsets[1] + 10e-9, onsets[1] + 60e-9, onsets[2] + 10e-9]
    widths = [20e-9, 20e-9, 20e-9, 3e-9]
    out = square_pulses(grid, rises, widths)
    errors, _ = cfdmeas.count_errors(grid, out, onsets, amplitudes, 2.3e-6, VDD / 2, 30.0)
    # output on 15 mV, two outputs on 100 mV, one output of 3 ns
    assert errors == 3


def test_output_before_the_first_pulse_counts(grid):
    onsets = np.array([0.5e-6])
    out = square_pulses(grid, [0.2e-6, onsets[0] + 10e-9], [20e-9, 20e-9])
    errors, _ = cfdmeas.count_errors(grid, out, onsets, np.array([0.1]), 1.0e-6, VDD / 2, 30.0)
    assert errors == 1


def shifted_train(shift):
    t = np.arange(0.0, 2e-6, 0.1e-9)
    onsets = 0.5e-6 + 100e-9 * np.arange(10)
    cf = np.zeros_like(t)
    for k, onset in enumerate(onsets):
        base = shift if k >= 2 else 0.0
        cf[t >= onset - 20e-9] = base
        cf[(t >= onset + 5e-9) & (t < onset + 10e-9)] = 0.1 + base
    return t, cf, onsets


def test_baseline_shift_is_a_magnitude_of_the_peak():
    # a 4 mV shift of a 100 mV peak reads 4 % whichever way it goes
    for shift in (-0.004, 0.004):
        t, cf, onsets = shifted_train(shift)
        assert cfdmeas.baseline_shift_pct(t, cf, onsets, 100e-9, 5) == pytest.approx(4.0, rel=1e-3)


def test_walk_command_prints_nothing_when_a_later_step_fails(tmp_path, capsys):
    stim = tmp_path / "s.pwl"
    stim.write_text("* onsets_ns 500 800\n* amplitudes_mv 100 370\n* stop_ns 1100\n")
    t = np.arange(0.0, 1.1e-6, 50e-12)
    out = square_pulses(t, [515e-9, 815e-9], [20e-9, 20e-9])
    # no arming edge at all, so the arming lead cannot be formed
    zero = np.zeros_like(t)
    write_table(tmp_path / "walk.dat", ["time", "out", "zc", "ar", "cf"], [t, out, out, zero, zero + 0.01 * (t > 505e-9)])
    assert cfdmeas.main(["--dir", str(tmp_path), "walk", str(stim)]) == 1
    assert capsys.readouterr().out == ""


def test_mean_current_is_a_magnitude_in_ma():
    t = np.linspace(0.0, 1e-6, 1001)
    i = np.where(t < 0.5e-6, -3.0e-3, -3.4e-3)
    assert cfdmeas.mean_current_ma(t, i, 0.0, 1e-6) == pytest.approx(3.2, rel=1e-3)
    assert cfdmeas.mean_current_ma(t, -i, 0.0, 1e-6) == pytest.approx(3.2, rel=1e-3)


def test_arm_lead_sign():
    t = np.linspace(0.0, 100e-9, 100001)
    ar = np.where(t > 40e-9, VDD, 0.0)
    zc = np.where(t > 42e-9, VDD, 0.0)
    assert cfdmeas.arm_lead_ns(t, zc, ar, VDD / 2, 30e-9, 90e-9, 43e-9) == pytest.approx(2.0, abs=1e-3)
    late = np.where(t > 44e-9, VDD, 0.0)
    assert cfdmeas.arm_lead_ns(t, zc, late, VDD / 2, 30e-9, 90e-9, 43e-9) == pytest.approx(-2.0, abs=1e-3)


def model_loop(freq, gm0, wz, wp):
    # driver: integrator gm with a pole; loads: output and input admittances
    s = 2j * np.pi * freq
    gm = gm0 / (s / wz) / (1 + s / wp)
    y_out = 1e-4 + s * 1e-13
    y_in = 2e-4 + s * 3e-13
    return gm, y_out, y_in


def tian_runs(gm, y_out, y_in):
    # run 1: unit series voltage, load side v = v_a + 1; i from load side toward driver
    v1 = (y_out) / (y_out + y_in + gm) * 1.0
    i1 = -y_in * v1
    # run 2: unit current into the load side
    v2 = 1.0 / (y_out + y_in + gm)
    i2 = -(y_in * v2 - 1.0)
    return v1, i1, v2, i2


def test_tian_recovers_a_known_loop_gain():
    freq = np.logspace(3, 10, 400)
    gm, y_out, y_in = model_loop(freq, 1e-3, 2 * np.pi * 1e6, 2 * np.pi * 50e6)
    gain = cfdmeas.loop_gain_tian(*tian_runs(gm, y_out, y_in))
    assert np.allclose(gain, gm / (y_out + y_in), rtol=1e-9)


def test_phase_margin_of_an_integrator_with_a_pole():
    freq = np.logspace(4, 10, 4000)
    s = 2j * np.pi * freq
    crossover_guess = 20e6
    pole = 40e6
    gain = (2 * np.pi * crossover_guess / s) / (1 + s / (2 * np.pi * pole))
    margin, crossover = cfdmeas.phase_margin(freq, gain)
    true_fc = crossover_guess / math.sqrt((1 + math.sqrt(1 + 4 * (crossover_guess / pole) ** 2)) / 2)
    assert crossover == pytest.approx(true_fc, rel=1e-3)
    assert margin == pytest.approx(90.0 - math.degrees(math.atan(true_fc / pole)), abs=0.1)


def test_phase_margin_without_crossover_fails():
    freq = np.logspace(4, 10, 100)
    with pytest.raises(MeasureError):
        cfdmeas.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e6))


def test_settle_time_of_an_exponential():
    t = np.linspace(0.0, 2e-6, 20001)
    v = 0.1 * np.exp(-t / 100e-9)
    settled = cfdmeas.settle_time(t, [v], [1e-3], [0.0], 0.0, 2e-6)
    assert settled == pytest.approx(100e-9 * math.log(100), rel=1e-3)
    assert cfdmeas.settle_time(t, [v], [1e-3], [0.0], 0.0, 300e-9) is None


def test_trip_point_finds_the_rising_edge():
    sweep = np.linspace(-0.01, 0.01, 2001)
    state = np.where(sweep > 0.0012, VDD, 0.0)
    assert cfdmeas.trip_point(sweep, state, VDD / 2) == pytest.approx(0.0012, abs=2e-5)
    with pytest.raises(MeasureError):
        cfdmeas.trip_point(sweep, np.zeros_like(sweep), VDD / 2)


def test_noise_shares_split_by_block():
    shares = cfdmeas.noise_shares([("n.xdut.xcore.xgm.xm1", 3.0), ("n.xdut.xcore.xdelay.xm2", 4.0)],
                                  ["xgm", "xdelay"])
    assert shares["xgm"] == pytest.approx(36.0)
    assert shares["xdelay"] == pytest.approx(64.0)


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join("%.12e" % x for x in row) + "\n")


def test_missing_garbled_and_short_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        cfdmeas.read_table(str(tmp_path / "none.dat"), ["time"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time out\n1.0 2.0\nabc def\n")
    with pytest.raises(MeasureError):
        cfdmeas.read_table(str(garbled), ["time", "out"])
    short = tmp_path / "short.dat"
    write_table(short, ["time", "out"], [[0.0, 1.0], [0.0, 0.0]])
    with pytest.raises(MeasureError):
        cfdmeas.read_table(str(short), ["time", "out", "cf"])
    nan = tmp_path / "nan.dat"
    nan.write_text("time out\n0 1\n1 nan\n")
    with pytest.raises(MeasureError):
        cfdmeas.read_table(str(nan), ["time", "out"])


def test_stimulus_without_header_fails(tmp_path):
    bare = tmp_path / "bare.pwl"
    bare.write_text("vpulse src cm pwl(0 0 1n 1)\n")
    with pytest.raises(MeasureError):
        cfdmeas.read_stimulus(str(bare))


def test_walk_command_prints_nothing_on_missing_data(tmp_path, capsys):
    stim = tmp_path / "s.pwl"
    stim.write_text("* onsets_ns 500\n* amplitudes_mv 100\n* stop_ns 1000\nvpulse src cm pwl(0 0)\n")
    code = cfdmeas.main(["--dir", str(tmp_path), "walk", str(stim)])
    assert code != 0
    assert "=" not in capsys.readouterr().out


def write_noise_raw(path, freq, columns, drop=0):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + list(columns)
    spectrum = np.sqrt(sum(np.asarray(v) ** 2 for v in columns.values()))
    data = [freq, np.zeros_like(freq), spectrum] + list(columns.values())
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % len(freq), "Variables:"]
    lines += ["\t%d\t%s\tvoltage-density" % (k, n) for k, n in enumerate(names)]
    lines.append("Values:")
    for i in range(len(freq)):
        for k in range(len(names)):
            lines.append(("%d" % i if k == 0 else "") + "\t%.12e" % data[k][i])
    path.write_text("\n".join(lines[:len(lines) - drop]) + "\n")
    return float(np.sqrt(np.trapezoid(spectrum ** 2, freq)))


def test_jitter_command_from_known_noise_and_slope(tmp_path, capsys):
    stim = tmp_path / "s.pwl"
    stim.write_text("* onsets_ns 500\n* amplitudes_mv 100\n* stop_ns 1000\n")
    t = np.arange(0.0, 1e-6, 10e-12)
    slope = 30e-6 / 1e-12
    base = 0.02
    # negative lobe first, then a rising crossing of the baseline at 30 uV/ps
    dip = np.interp(t, [0.0, 505e-9, 507e-9, 1e-6], [base, base, base - 0.07, base - 0.07])
    ppd = np.minimum(dip + np.clip(t - 507e-9, 0.0, None) * slope, base + 0.3)
    write_table(tmp_path / "slope.dat", ["time", "ppd", "zc"], [t, ppd, np.zeros_like(t)])
    freq = np.linspace(1.0, 1e8, 201)
    # 3 and 4 units of density: 36 % and 64 % of the power
    density = 6e-4 / 5.0 / np.sqrt(1e8 - 1.0)
    total = write_noise_raw(tmp_path / "noise.raw", freq,
                            {"onoise_n.xdut.xcore.xgm.xm1.nsg13_hv_nmos": 3 * density * np.ones_like(freq),
                             "onoise_n.xdut.xcore.xdelay.xr1.nr1": 4 * density * np.ones_like(freq)})
    (tmp_path / "noise.txt").write_text("onoise_total = %.10e\n" % total)
    assert cfdmeas.main(["--dir", str(tmp_path), "jitter", str(stim)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slope_uv_per_ps"]) == pytest.approx(30.0, rel=1e-3)
    assert float(printed["jitter_ps"]) == pytest.approx(20.0, rel=1e-3)
    assert float(printed["share_xgm_pct"]) == pytest.approx(36.0, rel=1e-3)
    assert float(printed["share_xdelay_pct"]) == pytest.approx(64.0, rel=1e-3)

    # a cut raw file, and a total that disagrees with the densities, both fail and print nothing
    write_noise_raw(tmp_path / "noise.raw", freq, {"onoise_n.xdut.xcore.xgm.xm1.nsg13_hv_nmos":
                                                   5 * density * np.ones_like(freq)}, drop=3)
    assert cfdmeas.main(["--dir", str(tmp_path), "jitter", str(stim)]) == 1
    write_noise_raw(tmp_path / "noise.raw", freq, {"onoise_n.xdut.xcore.xgm.xm1.nsg13_hv_nmos":
                                                   10 * density * np.ones_like(freq)})
    assert cfdmeas.main(["--dir", str(tmp_path), "jitter", str(stim)]) == 1
    assert capsys.readouterr().out == ""


def test_threshold_command_counts_arm_outputs(tmp_path, capsys):
    stim = tmp_path / "s.pwl"
    stim.write_text("* onsets_ns 300 800\n* amplitudes_mv 25.5 34.5\n* stop_ns 1300\n")
    t = np.arange(0.0, 1.3e-6, 50e-12)
    good = square_pulses(t, [810e-9], [3e-9])
    write_table(tmp_path / "walk.dat", ["time", "armout"], [t, good])
    assert cfdmeas.main(["--dir", str(tmp_path), "threshold", str(stim)]) == 0
    assert capsys.readouterr().out.strip() == "errors = 0"
    # low pulse arms, high pulse does not: two errors
    swapped = square_pulses(t, [310e-9], [3e-9])
    write_table(tmp_path / "walk.dat", ["time", "armout"], [t, swapped])
    assert cfdmeas.main(["--dir", str(tmp_path), "threshold", str(stim)]) == 0
    assert capsys.readouterr().out.strip() == "errors = 2"


def test_zero_crossing_skips_a_wiggle_at_onset():
    t = np.linspace(0.0, 60e-9, 60001)
    # a small rise at onset, the negative lobe, then the crossing at 12 ns and the positive lobe
    v = 1e-5 * np.exp(-((t - 1e-9) / 0.3e-9) ** 2) - 0.05 * np.sin(np.pi * t / 12e-9) * (t < 12e-9) \
        + 0.15 * np.sin(np.pi * (t - 12e-9) / 20e-9) * (t >= 12e-9) * (t < 32e-9)
    assert cfdmeas.zero_crossing(t, v, 0.0, 60e-9) == pytest.approx(12e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        cfdmeas.zero_crossing(t, np.abs(v), 0.0, 60e-9)


def startup_case(tmp_path, glitch_end, first_delay):
    stim = tmp_path / "s.pwl"
    stim.write_text("* onsets_ns 1700 3200\n* amplitudes_mv 100 100\n* stop_ns 3600\n")
    t = np.arange(0.0, 3.6e-6, 0.2e-9)
    vdd = np.clip(t / 200e-9, 0.0, 1.0) * VDD
    out = square_pulses(t, [210e-9, 1700e-9 + first_delay, 3200e-9 + 15e-9], [glitch_end - 210e-9, 20e-9, 20e-9])
    cf = 0.01 * np.exp(-t / 100e-9)
    write_table(tmp_path / "startup.dat", ["time", "vdd", "out", "cf", "armd", "q"],
                [t, vdd, out, cf, np.zeros_like(t), out])
    assert cfdmeas.main(["--dir", str(tmp_path), "startup", str(stim)]) == 0


def test_startup_allows_a_power_up_output_that_ends(tmp_path, capsys):
    startup_case(tmp_path, 230e-9, 15e-9)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["errors"] == "0"
    # cf is within 2 mV after 161 ns; the output glitch ends at 230 ns, 50 ns after 90 % supply
    assert float(printed["settle_us"]) == pytest.approx(0.05, abs=0.002)


def test_startup_without_timing_prints_no_settle(tmp_path, capsys):
    startup_case(tmp_path, 230e-9, 15.3e-9)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "settle_us" not in printed


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def mode_case(tmp_path, first_range, second_range, extra=()):
    stim = tmp_path / "mode.pwl"
    stim.write_text("* onsets_ns 300 1000 1400 2100\n* amplitudes_mv 100 100 100 100\n* stop_ns 2500\n")
    t = np.arange(0.0, 2.5e-6, 20e-12)
    rises = [300e-9 + first_range[0], 1000e-9 + second_range[0], 1400e-9 + second_range[1],
             2100e-9 + first_range[1]] + list(extra)
    write_table(tmp_path / "mode.dat", ["time", "out"], [t, square_pulses(t, rises, [8e-9] * len(rises))])
    return cfdmeas.main(["--dir", str(tmp_path), "mode", "--switches-ns", "500,1600", str(stim)])


def test_mode_delay_changes_per_range(tmp_path, capsys):
    assert mode_case(tmp_path, (15.0e-9, 15.04e-9), (22.0e-9, 21.92e-9)) == 0
    printed = printed_figures(capsys)
    assert printed["errors"] == "0"
    assert float(printed["delay_change_first_range_ps"]) == pytest.approx(40.0, abs=0.5)
    assert float(printed["delay_change_second_range_ps"]) == pytest.approx(80.0, abs=0.5)


def test_mode_late_pulse_after_a_switch_counts_in_either_range(tmp_path, capsys):
    # 150 ps late after the switch, first back in the first range, then in the second one
    assert mode_case(tmp_path, (15.0e-9, 15.15e-9), (22.0e-9, 22.0e-9)) == 0
    assert printed_figures(capsys)["errors"] == "1"
    assert mode_case(tmp_path, (15.0e-9, 15.0e-9), (22.15e-9, 22.0e-9)) == 0
    assert printed_figures(capsys)["errors"] == "1"


def test_mode_output_at_a_switch_is_counted_apart(tmp_path, capsys):
    assert mode_case(tmp_path, (15e-9, 15e-9), (22e-9, 22e-9), extra=[1620e-9]) == 0
    printed = printed_figures(capsys)
    assert printed["errors"] == "0"
    assert printed["switch_outputs"] == "1"


def test_mode_missing_and_extra_outputs(tmp_path, capsys):
    # a second output after the second range's reference pulse, before the switch
    assert mode_case(tmp_path, (15e-9, 15e-9), (22e-9, 22e-9), extra=[1460e-9]) == 0
    assert printed_figures(capsys)["errors"] == "1"
    (tmp_path / "mode.dat").unlink()
    assert cfdmeas.main(["--dir", str(tmp_path), "mode", "--switches-ns", "500,1600",
                         str(tmp_path / "mode.pwl")]) == 1
    assert capsys.readouterr().out == ""


def overload_case(tmp_path, delays, cf_last=0.0):
    stim = tmp_path / "overload.pwl"
    stim.write_text("* onsets_ns 200 500 700\n* amplitudes_mv 100 740 100\n* stop_ns 1000\n")
    t = np.arange(0.0, 1.0e-6, 20e-12)
    onsets = [200e-9, 500e-9, 700e-9]
    out = square_pulses(t, [o + d for o, d in zip(onsets, delays)], [8e-9] * 3)
    cf = np.where((t > 680e-9) & (t < 700e-9), cf_last, 0.0)
    write_table(tmp_path / "overload.dat", ["time", "out", "cf", "armd"], [t, out, cf, -cf])
    return cfdmeas.main(["--dir", str(tmp_path), "overload", str(stim)])


def test_overload_recovery_is_a_magnitude(tmp_path, capsys):
    assert overload_case(tmp_path, [15.0e-9, 14.0e-9, 15.06e-9], cf_last=-0.004) == 0
    printed = printed_figures(capsys)
    assert float(printed["recovery_ps"]) == pytest.approx(60.0, abs=0.5)
    assert float(printed["cf_base_shift_mv"]) == pytest.approx(-4.0, abs=0.01)
    assert float(printed["armd_base_shift_mv"]) == pytest.approx(4.0, abs=0.01)
    assert overload_case(tmp_path, [15.06e-9, 14.0e-9, 15.0e-9]) == 0
    assert float(printed_figures(capsys)["recovery_ps"]) == pytest.approx(60.0, abs=0.5)


def test_overload_without_the_late_output_prints_no_recovery(tmp_path, capsys):
    stim = tmp_path / "overload.pwl"
    stim.write_text("* onsets_ns 300 700 900\n* amplitudes_mv 100 740 100\n* stop_ns 1300\n")
    t = np.arange(0.0, 1.3e-6, 20e-12)
    out = square_pulses(t, [315e-9, 714e-9], [8e-9, 8e-9])
    write_table(tmp_path / "overload.dat", ["time", "out", "cf", "armd"], [t, out, 0 * t, 0 * t])
    assert cfdmeas.main(["--dir", str(tmp_path), "overload", str(stim)]) == 0
    printed = printed_figures(capsys)
    assert printed["errors"] == "1"
    assert "recovery_ps" not in printed
    # the small pulses must come first and last
    stim.write_text("* onsets_ns 300 700 900\n* amplitudes_mv 740 100 100\n* stop_ns 1300\n")
    assert cfdmeas.main(["--dir", str(tmp_path), "overload", str(stim)]) == 1


def test_noise_counts_outputs_and_gives_the_level(tmp_path, capsys):
    stim = tmp_path / "noise.pwl"
    stim.write_text("* onsets_ns 300 800 1300\n* amplitudes_mv 15 100 370\n* stop_ns 1800\n")
    t = np.arange(0.0, 1.8e-6, 0.5e-9)
    rng = np.random.default_rng(5)
    ppd = 0.7 + 2e-3 * rng.standard_normal(len(t))
    # one output on the 15 mV pulse, a double output on the 100 mV one
    out = square_pulses(t, [310e-9, 815e-9, 830e-9, 1315e-9], [8e-9, 8e-9, 8e-9, 8e-9])
    write_table(tmp_path / "noise.dat", ["time", "out", "ppd"], [t, out, ppd])
    assert cfdmeas.main(["--dir", str(tmp_path), "noise", str(stim)]) == 0
    printed = printed_figures(capsys)
    assert printed["errors"] == "2"
    assert float(printed["noise_pp_mv"]) == pytest.approx(2.0, rel=0.15)
    write_table(tmp_path / "noise.dat", ["time", "out"], [t, out])
    assert cfdmeas.main(["--dir", str(tmp_path), "noise", str(stim)]) == 1


def offset_case(tmp_path, cf_trip_mv, arm_trips, thresholds=(0.034, 0.020)):
    sweep = np.arange(-0.1, 0.1 + 1e-9, 50e-6)
    for name, arm_trip, threshold in zip(("fast", "slow"), arm_trips, thresholds):
        cf = 1.65 * sweep + 0.002
        # the cf comparator trips where cf is cf_trip_mv above its restored baseline of 2 mV
        zc = np.where(cf > 0.002 + cf_trip_mv * 1e-3, VDD, 0.0)
        ppd = 2.0 * sweep - threshold
        ar = np.where(ppd > arm_trip, VDD, 0.0)
        write_table(tmp_path / ("offset_%s.dat" % name), ["sweep", "cf", "zc", "ppd", "ar"],
                    [sweep, cf, zc, ppd, ar])
        (tmp_path / ("offset_base_%s.txt" % name)).write_text(
            "cf_base = 2.0e-03\nthreshold = %.6e\n" % threshold)
    return cfdmeas.main(["--dir", str(tmp_path), "offset"])


def test_offset_and_arming_thresholds_from_known_trips(tmp_path, capsys):
    # cf trips 3 mV above its baseline; the arming trips lie 10 % above and 20 % below nominal
    assert offset_case(tmp_path, 3.0, (0.0034, -0.004)) == 0
    printed = printed_figures(capsys)
    assert float(printed["offset_mv"]) == pytest.approx(3.0, abs=0.1)
    assert float(printed["arm_threshold_fast_pct"]) == pytest.approx(10.0, abs=0.4)
    assert float(printed["arm_threshold_slow_pct"]) == pytest.approx(-20.0, abs=0.6)
    assert offset_case(tmp_path, -3.0, (-0.004, 0.002)) == 0
    printed = printed_figures(capsys)
    assert float(printed["offset_mv"]) == pytest.approx(-3.0, abs=0.1)
    assert float(printed["arm_threshold_fast_pct"]) == pytest.approx(-11.76, abs=0.4)
    assert float(printed["arm_threshold_slow_pct"]) == pytest.approx(10.0, abs=0.6)


def test_offset_without_the_slow_sweep_prints_nothing(tmp_path, capsys):
    assert offset_case(tmp_path, 1.0, (0.0, 0.0)) == 0
    capsys.readouterr()
    (tmp_path / "offset_slow.dat").unlink()
    assert cfdmeas.main(["--dir", str(tmp_path), "offset"]) == 1
    assert capsys.readouterr().out == ""
    with pytest.raises(MeasureError):
        cfdmeas.arm_threshold_pct(np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([0.0, VDD]), -0.01, VDD / 2)


def restored_pulse(t, onset, sign=1.0):
    """a lobe peaking at 1.0 5 ns after onset, an undershoot of -0.2 from 20 to 40 ns, then rest"""
    dt = t - onset
    y = np.where((dt >= 0) & (dt < 5e-9), dt / 5e-9, 0.0)
    y = np.where((dt >= 5e-9) & (dt < 10e-9), (10e-9 - dt) / 5e-9, y)
    y = np.where((dt >= 20e-9) & (dt < 40e-9), -0.2, y)
    return sign * y


def test_lobes_of_a_damped_sine_in_order():
    t = np.linspace(0.0, 100e-9, 100001)
    y = np.exp(-t / 30e-9) * np.sin(2 * np.pi * t / 40e-9)
    found = cfdmeas.lobes(t, y, 0.1)
    assert [s for s, _, _ in found] == [1, -1, 1]
    # extremes of exp(-t/tau) sin(w t) lie where tan(w t) = w tau
    w, tau = 2 * np.pi / 40e-9, 30e-9
    for k in (0, 1):
        tk = (math.atan(w * tau) + k * math.pi) / w
        assert found[k][1] == pytest.approx(math.exp(-tk / tau) * math.sin(w * tk), rel=1e-3)


def test_pulse_settling_known_answer_in_both_signs():
    t = np.arange(0.0, 400e-9, 10e-12)
    for sign in (1.0, -1.0):
        y = 0.3 + restored_pulse(t, 100e-9, sign)
        found, last, settle = cfdmeas.pulse_settling(t, y, 100e-9, 300e-9)
        assert [s for s, _, _ in found] == [int(sign), -int(sign)]
        assert last == pytest.approx(-0.2, abs=1e-6)
        assert settle == pytest.approx(40e-9, abs=0.1e-9)


def test_pulse_settling_fails_when_the_pulse_has_not_settled():
    t = np.arange(0.0, 400e-9, 10e-12)
    y = restored_pulse(t, 100e-9)
    with pytest.raises(MeasureError):
        cfdmeas.pulse_settling(t, y, 100e-9, 130e-9)
    with pytest.raises(MeasureError):
        cfdmeas.lobes(t, y, 0.0)


def test_settle_command_takes_the_largest_pulse(tmp_path, capsys):
    stim = tmp_path / "walk.pwl"
    stim.write_text("* onsets_ns 100 400\n* amplitudes_mv 370 100\n* stop_ns 700\n")
    t = np.arange(0.0, 700e-9, 10e-12)
    cf = restored_pulse(t, 100e-9) + 0.1 * restored_pulse(t, 400e-9)
    armd = restored_pulse(t, 100e-9, -1.0)
    write_table(tmp_path / "walk.dat", ["time", "cf", "armd"], [t, cf, armd])
    assert cfdmeas.main(["--dir", str(tmp_path), "settle", str(stim)]) == 0
    printed = printed_figures(capsys)
    assert printed["cf_lobes"] == "2"
    assert float(printed["cf_last_lobe_pct"]) == pytest.approx(-20.0, abs=0.01)
    assert float(printed["cf_settle_ns"]) == pytest.approx(40.0, abs=0.1)
    assert float(printed["armd_last_lobe_pct"]) == pytest.approx(-20.0, abs=0.01)
    # a missing column and a value that is not finite must fail
    write_table(tmp_path / "walk.dat", ["time", "cf"], [t, cf])
    assert cfdmeas.main(["--dir", str(tmp_path), "settle", str(stim)]) == 1
    armd[5] = np.nan
    write_table(tmp_path / "walk.dat", ["time", "cf", "armd"], [t, cf, armd])
    assert cfdmeas.main(["--dir", str(tmp_path), "settle", str(stim)]) == 1


def train_files(tmp_path, delays, run_end=2.3e-6):
    onsets = 300e-9 + 100e-9 * np.arange(20)
    stim = tmp_path / "train.pwl"
    stim.write_text("* onsets_ns %s\n* amplitudes_mv %s\n* stop_ns 2300\n"
                    % (" ".join("%g" % (x * 1e9) for x in onsets), " ".join(["370"] * 20)))
    t = np.arange(0.0, run_end, 50e-12)
    rises = [onset + delay for onset, delay in zip(onsets, delays) if delay is not None]
    write_table(tmp_path / "rate_bgo.dat", ["time", "out"], [t, square_pulses(t, rises, [8e-9] * len(rises))])
    return str(stim)


def train_figures(tmp_path, capsys, delays):
    stim = train_files(tmp_path, delays)
    assert cfdmeas.main(["--dir", str(tmp_path), "train", stim]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_train_counts_and_shifts(tmp_path, capsys):
    late = [15e-9 + 0.1e-9 * k for k in range(20)]
    figures = train_figures(tmp_path, capsys, late)
    assert int(figures["errors"]) == 0
    assert float(figures["shift_ps"]) == pytest.approx(1900.0, abs=2.0)
    early = [15e-9 - 0.05e-9 * min(k, 4) for k in range(20)]
    assert float(train_figures(tmp_path, capsys, early)["shift_ps"]) == pytest.approx(-200.0, abs=2.0)
    # the last five outputs lost
    figures = train_figures(tmp_path, capsys, [15e-9] * 15 + [None] * 5)
    assert int(figures["errors"]) == 5


def test_largest_shift_keeps_its_sign_in_either_order():
    assert cfdmeas.largest_shift({0: 10e-9, 1: 10.3e-9, 2: 9.6e-9}) == pytest.approx(-0.4e-9)
    assert cfdmeas.largest_shift({0: 10e-9, 1: 9.6e-9, 2: 10.3e-9}) == pytest.approx(-0.4e-9)
    assert cfdmeas.largest_shift({0: 10e-9, 1: 10.5e-9, 2: 9.7e-9}) == pytest.approx(0.5e-9)
    assert cfdmeas.largest_shift({1: 10e-9, 2: 10.5e-9}) is None


def test_train_fails_on_missing_short_or_garbled_input(tmp_path):
    stim = train_files(tmp_path, [15e-9] * 20, run_end=1.5e-6)
    assert cfdmeas.main(["--dir", str(tmp_path), "train", stim]) == 1
    stim = train_files(tmp_path, [15e-9] * 20)
    assert cfdmeas.main(["--dir", str(tmp_path), "train", str(tmp_path / "none.pwl")]) == 1
    (tmp_path / "rate_bgo.dat").write_text("time out\n0 0\nx y\n")
    assert cfdmeas.main(["--dir", str(tmp_path), "train", stim]) == 1
