import os

import numpy as np
import pytest

import cfdmeas
import pileupmeas
from cfdmeas import MeasureError
from conftest import ROOT

VDD = 3.3
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def square_pulses(time, rises, width=20e-9, edge=100e-12):
    # linear edges centred on each rise, so the half-supply crossing is exact on any grid
    out = np.zeros_like(time)
    for rise in rises:
        out += VDD * (np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1))
    return out


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join("%.12e" % x for x in row) + "\n")


def printed(capsys):
    lines = capsys.readouterr().out.strip().splitlines()
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in lines}


# pairs

def test_roles_of_a_pair_stimulus():
    reference, pairs, late = pileupmeas.pair_roles([0.1, 0.37, 0.1, 0.37, 0.1, 0.1])
    assert reference == 0
    assert pairs == [(1, 2), (3, 4)]
    assert late == [5]


@pytest.mark.parametrize("amplitudes", [[0.37, 0.1, 0.37, 0.1], [0.1, 0.37, 0.37, 0.1], [0.1, 0.37],
                                        [0.1, 0.1, 0.1], [0.1, 0.37, 0.1, 0.37]])
def test_garbled_pair_stimulus_fails(amplitudes):
    with pytest.raises(MeasureError):
        pileupmeas.pair_roles(amplitudes)


def pair_waveforms(onsets, probe_delays, missing=()):
    """out and cf for pulses at onsets: large pulses at 16.70 ns, others at their own delay"""
    time = np.arange(0.0, 2e-6, 10e-12)
    rises = [onset + delay for k, (onset, delay) in enumerate(zip(onsets, probe_delays)) if k not in missing]
    cf = np.zeros_like(time)
    armd = np.full_like(time, -0.02)
    return time, square_pulses(time, rises), cf, armd


def test_pair_shifts_from_known_delays():
    onsets, amplitudes, stop = cfdmeas.read_stimulus(case("pileup_pairs.pwl"))
    delays = [16.80e-9, 16.70e-9, 17.05e-9, 16.70e-9, 16.76e-9, 16.805e-9]
    time, out, cf, armd = pair_waveforms(onsets, delays)
    cf[(time >= onsets[2] - 10e-9) & (time < onsets[2])] = 2e-3
    armd[(time >= onsets[0] + 10e-9) & (time < onsets[0] + 14e-9)] = 0.0386
    # an arming bump before the probe's onset and one past its 40 ns window are not its own
    armd[(time >= onsets[2] - 5e-9) & (time < onsets[2])] = 0.1
    armd[(time >= onsets[2] + 41e-9) & (time < onsets[2] + 45e-9)] = 0.1
    armd[(time >= onsets[2] + 12e-9) & (time < onsets[2] + 13e-9)] = -0.0098
    figures = {n: v for n, v, _ in pileupmeas.pair_figures(time, out, cf, armd, onsets, amplitudes, stop, VDD / 2, 30.0)}
    assert figures["errors"] == 0
    assert figures["delay_isolated_ns"] == pytest.approx(16.80, abs=0.001)
    # a later probe reads positive, an earlier one negative
    assert figures["shift_30ns_ps"] == pytest.approx(250.0, abs=1.0)
    assert figures["shift_100ns_ps"] == pytest.approx(-40.0, abs=1.0)
    assert figures["late_shift_1_ps"] == pytest.approx(5.0, abs=1.0)
    assert figures["outputs_30ns"] == 1 and figures["large_outputs_100ns"] == 1
    assert figures["cf_before_30ns_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["cf_before_100ns_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["arm_peak_isolated_mv"] == pytest.approx(38.6, abs=1e-6)
    assert figures["arm_peak_30ns_mv"] == pytest.approx(-9.8, abs=1e-6)
    assert figures["arm_peak_100ns_mv"] == pytest.approx(-20.0, abs=1e-6)


def test_pair_order_in_time_does_not_matter():
    # the 100 ns pair first, then the 30 ns pair
    onsets = np.array([300e-9, 700e-9, 800e-9, 1130e-9, 1160e-9])
    amplitudes = np.array([0.1, 0.37, 0.1, 0.37, 0.1])
    delays = [16.80e-9, 16.70e-9, 16.76e-9, 16.70e-9, 17.05e-9]
    time, out, cf, armd = pair_waveforms(onsets, delays)
    figures = {n: v for n, v, _ in pileupmeas.pair_figures(time, out, cf, armd, onsets, amplitudes, 1.6e-6, VDD / 2, 30.0)}
    assert figures["shift_30ns_ps"] == pytest.approx(250.0, abs=1.0)
    assert figures["shift_100ns_ps"] == pytest.approx(-40.0, abs=1.0)


def test_lost_probe_has_no_shift_and_counts():
    onsets, amplitudes, stop = cfdmeas.read_stimulus(case("pileup_pairs.pwl"))
    delays = [16.80e-9, 16.70e-9, 17.05e-9, 16.70e-9, 16.76e-9, 16.805e-9]
    time, out, cf, armd = pair_waveforms(onsets, delays, missing=(2,))
    figures = {n: v for n, v, _ in pileupmeas.pair_figures(time, out, cf, armd, onsets, amplitudes, stop, VDD / 2, 30.0)}
    assert figures["errors"] == 1
    assert figures["outputs_30ns"] == 0
    assert "shift_30ns_ps" not in figures
    assert "shift_100ns_ps" in figures


def test_lost_reference_fails():
    onsets, amplitudes, stop = cfdmeas.read_stimulus(case("pileup_pairs.pwl"))
    time, out, cf, armd = pair_waveforms(onsets, [16.8e-9] * 6, missing=(0,))
    with pytest.raises(MeasureError):
        pileupmeas.pair_figures(time, out, cf, armd, onsets, amplitudes, stop, VDD / 2, 30.0)


def test_pairs_command_fails_on_missing_data_and_garbled_stimulus(tmp_path, capsys):
    assert pileupmeas.main(["--dir", str(tmp_path), "pairs", case("pileup_pairs.pwl")]) == 1
    onsets, _, _ = cfdmeas.read_stimulus(case("pileup_pairs.pwl"))
    time, out, cf, armd = pair_waveforms(onsets, [16.8e-9] * 6)
    write_table(tmp_path / "pileup.dat", ["time", "out", "cf"], [time[::10], out[::10], cf[::10]])
    assert pileupmeas.main(["--dir", str(tmp_path), "pairs", case("pileup_pairs.pwl")]) == 1
    write_table(tmp_path / "pileup.dat", ["time", "out", "cf", "armd"], [time[::10], out[::10], cf[::10], armd[::10]])
    assert pileupmeas.main(["--dir", str(tmp_path), "pairs", case("pileup_pairs_no_probe.pwl")]) == 1
    assert pileupmeas.main(["--dir", str(tmp_path), "pairs", case("pileup_train_garbled.pwl")]) == 1
    assert capsys.readouterr().out == ""


# trains

ISOLATED = [16.80e-9, 16.76e-9, 16.74e-9, 16.70e-9]


def test_isolated_curve_interpolates_in_either_order():
    forward = pileupmeas.isolated_curve([0.1, 0.15, 0.22, 0.37], ISOLATED)
    backward = pileupmeas.isolated_curve([0.37, 0.22, 0.15, 0.1], ISOLATED[::-1])
    for curve in (forward, backward):
        assert curve(0.235) == pytest.approx(16.736e-9, abs=1e-15)
        assert curve(0.1) == pytest.approx(16.80e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        forward(0.40)
    with pytest.raises(MeasureError):
        pileupmeas.isolated_curve([0.1, 0.1], ISOLATED[:2])


def test_nearest_output_is_kept_in_either_order():
    expected = np.array([100e-9, 200e-9])
    for rises in ([100.3e-9, 100.05e-9], [100.05e-9, 100.3e-9]):
        errors, extra = pileupmeas.train_errors(rises, expected - 16e-9, expected)
        assert errors[0] == pytest.approx(50e-12, abs=1e-15)
        assert errors[1] is None
        assert extra == 1


def test_train_summary_known_answer():
    summary = pileupmeas.train_summary([50e-12, -300e-12, None, 20e-12, -10e-12])
    assert summary["pulses"] == 5
    assert summary["lost_pct"] == pytest.approx(20.0)
    assert summary["mistimed_pct"] == pytest.approx(20.0)
    assert summary["rms"] == pytest.approx(np.sqrt(1000.0) * 1e-12, rel=1e-9)
    assert summary["mean"] == pytest.approx(20e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        pileupmeas.train_summary([])


def train_case(tmp_path, drop_reference=False):
    onsets, amplitudes, _ = cfdmeas.read_stimulus(case("pileup_train.pwl"))
    curve = pileupmeas.isolated_curve(amplitudes[:4], ISOLATED)
    references = [] if drop_reference else [onsets[i] + ISOLATED[i] for i in range(4)]
    train = onsets[4:] + curve(amplitudes[4:])
    # +50 ps, -300 ps, lost, +20 ps with an extra output 43 ns later, -10 ps
    rises = references + [train[0] + 50e-12, train[1] - 300e-12, train[3] + 20e-12, train[3] + 43e-9,
                          train[4] - 10e-12]
    time = np.arange(0.0, 2.7e-6, 10e-12)
    out = square_pulses(time, rises)
    write_table(tmp_path / "pileup.dat", ["time", "out"], [time, out])


def test_train_command_known_answer(tmp_path, capsys):
    train_case(tmp_path)
    assert pileupmeas.main(["--dir", str(tmp_path), "train", "--references", "4", case("pileup_train.pwl")]) == 0
    figures = printed(capsys)
    assert figures["pulses"] == 5
    assert figures["lost"] == 1 and figures["mistimed"] == 1 and figures["extra_outputs"] == 1
    assert figures["lost_pct"] == pytest.approx(20.0)
    assert figures["mistimed_pct"] == pytest.approx(20.0)
    assert figures["rms_ps"] == pytest.approx(31.6, abs=0.2)
    assert figures["mean_ps"] == pytest.approx(20.0, abs=0.2)
    assert figures["delay_220mv_ns"] == pytest.approx(16.74, abs=0.001)
    rows = (tmp_path / "pulses.csv").read_text().splitlines()
    assert len(rows) == 6
    assert rows[3].endswith(",")


def test_train_command_fails_without_a_reference_output(tmp_path, capsys):
    train_case(tmp_path, drop_reference=True)
    assert pileupmeas.main(["--dir", str(tmp_path), "train", "--references", "4", case("pileup_train.pwl")]) == 1
    assert capsys.readouterr().out == ""


def test_train_command_fails_on_missing_or_garbled_input(tmp_path, capsys):
    assert pileupmeas.main(["--dir", str(tmp_path), "train", "--references", "4", case("pileup_train.pwl")]) == 1
    train_case(tmp_path)
    assert pileupmeas.main(["--dir", str(tmp_path), "train", "--references", "4",
                            case("pileup_train_garbled.pwl")]) == 1
    assert pileupmeas.main(["--dir", str(tmp_path), "train", "--references", "9", case("pileup_train.pwl")]) == 1
    (tmp_path / "pileup.dat").write_text("time out\n0 0\n1e-9 nan\n")
    assert pileupmeas.main(["--dir", str(tmp_path), "train", "--references", "4", case("pileup_train.pwl")]) == 1
    assert capsys.readouterr().out == ""
