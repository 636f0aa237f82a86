import os

import pytest

import pileup_record

RECORD = "Pileup\n======\n\n.. begin pairs\n\nold\n\n.. end pairs\n\ntext\n\n.. begin train\n\n.. end train\n"


def make_run(root, bench, figures, minutes=10.0, csv=None):
    folder = root / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "pileup.dat").write_text("time out\n")
    (folder / "post.log").write_text("".join("%s = %s\n" % item for item in figures.items()))
    start = os.path.getmtime(folder / "run.sp")
    os.utime(folder / "pileup.dat", (start + 60.0 * minutes, start + 60.0 * minutes))
    if csv is not None:
        (folder / "pulses.csv").write_text("onset_ns,amplitude_mv,gap_ns,expected_ns,error_ps\n" + csv)


def pair_figures(shift_30, shift_100, late):
    figures = {"errors": 0 if shift_30 is not None else 1, "delay_isolated_ns": 16.8, "arm_peak_isolated_mv": 38.6,
               "outputs_30ns": 1 if shift_30 is not None else 0, "cf_before_30ns_mv": -20.0, "arm_peak_30ns_mv": -9.8,
               "outputs_100ns": 1, "cf_before_100ns_mv": -2.5, "arm_peak_100ns_mv": 30.5, "shift_100ns_ps": shift_100,
               "late_shift_1_ps": late}
    if shift_30 is not None:
        figures["shift_30ns_ps"] = shift_30
    return figures


def test_pair_table_and_plot(tmp_path):
    make_run(tmp_path, "pileup_fast", pair_figures(None, 950.0, -4.0), minutes=9.6)
    make_run(tmp_path, "pileup_slow", pair_figures(1700.0, -80.0, 7.0), minutes=11.4)
    record = tmp_path / "pileup.rst"
    record.write_text(RECORD)
    plot = tmp_path / "plot.png"
    assert pileup_record.main(["x", "pairs", str(tmp_path), str(record), str(plot), "label"]) == 0
    text = record.read_text()
    assert "old" not in text and text.endswith(".. end train\n") and "text" in text
    assert "10 min (fast) and 11 min (slow)" in text
    fast, slow = text.split("Fast range, LSO\n")[1].split("Slow range, BGO\n")
    assert "shifted by -4.0 ps" in fast and "shifted by +7.0 ps" in slow

    def cells(part, separation):
        block = part.split("   * - %d\n" % separation)[1]
        return [line[len("     - "):] for line in block.splitlines()[:4]]
    assert cells(fast, 30) == ["-", "0", "-20.00", "-9.8"]
    assert cells(fast, 100) == ["+950.0", "1", "-2.50", "+30.5"]
    assert cells(slow, 30) == ["+1700.0", "1", "-20.00", "-9.8"]
    assert cells(slow, 100) == ["-80.0", "1", "-2.50", "+30.5"]
    assert plot.stat().st_size > 1000


def test_pairs_fail_on_missing_or_mismatched_figures(tmp_path):
    record = tmp_path / "pileup.rst"
    record.write_text(RECORD)
    bad = pair_figures(None, 950.0, -4.0)
    bad["shift_30ns_ps"] = 10.0
    make_run(tmp_path, "pileup_fast", bad)
    make_run(tmp_path, "pileup_slow", pair_figures(1700.0, -80.0, 7.0))
    plot = tmp_path / "plot.png"
    assert pileup_record.main(["x", "pairs", str(tmp_path), str(record), str(plot), "label"]) == 1
    assert pileup_record.main(["x", "pairs", str(tmp_path / "none"), str(record), str(plot), "label"]) == 1
    assert record.read_text() == RECORD and not plot.exists()


def test_record_without_its_block_fails(tmp_path):
    make_run(tmp_path, "pileup_fast", pair_figures(None, 950.0, -4.0))
    make_run(tmp_path, "pileup_slow", pair_figures(1700.0, -80.0, 7.0))
    record = tmp_path / "pileup.rst"
    record.write_text("Pileup\n======\n\n.. begin train\n\n.. end train\n")
    assert pileup_record.main(["x", "pairs", str(tmp_path), str(record), str(tmp_path / "p.png"), "label"]) == 1


TRAIN = {"delay_100mv_ns": 16.8, "delay_150mv_ns": 16.78, "delay_220mv_ns": 16.76,
         "delay_370mv_ns": 16.71, "pulses": 4, "lost": 1, "mistimed": 1, "extra_outputs": 0, "short_outputs": 0,
         "lost_pct": 25.0, "mistimed_pct": 25.0, "rms_ps": 31.6, "mean_ps": 20.0}


def test_train_table_with_the_gaps_of_lost_and_mistimed_pulses(tmp_path):
    csv = "1900,100,400,1916.8,50.0\n1950,370,50,1966.71,-300.0\n1955,235,5,1971.7,\n2100,160,145,2116.8,-10.0\n"
    make_run(tmp_path, "pileup_train", TRAIN, minutes=55.0, csv=csv)
    record = tmp_path / "pileup.rst"
    record.write_text(RECORD)
    assert pileup_record.main(["x", "train", str(tmp_path), str(record), "label"]) == 0
    text = record.read_text()
    assert "55 min" in text and "1 (25.0 %)" in text and "31.6 ps" in text
    assert text.split("Longest gap before a lost pulse\n")[1].split()[1:3] == ["5.0", "ns"]
    assert text.split("Longest gap before a mistimed pulse\n")[1].split()[1:3] == ["50.0", "ns"]
    # pulses, timed, mistimed and lost in each bin of the time since the pulse before
    by_gap = {}
    for block in text.split("   * - ")[1:]:
        words = [line[len("     - "):] if line.startswith("     - ") else line for line in block.splitlines()]
        by_gap[words[0]] = words[1:5]
    assert by_gap["0 to 20"] == ["1", "0", "0", "1"]
    assert by_gap["20 to 50"] == ["0", "0", "0", "0"]
    assert by_gap["50 to 100"] == ["1", "0", "1", "0"]
    assert by_gap["100 to 200"] == ["1", "1", "0", "0"]
    assert by_gap["200 and over"] == ["1", "1", "0", "0"]


@pytest.mark.parametrize("csv", ["1900,100,400,1916.8,50.0\n",
                                 "1900,100,400,1916.8,50.0\n1950,370,x,1966.71,-300.0\n1955,235,5,1971.7,\n"
                                 "2100,160,145,2116.8,-10.0\n"])
def test_train_fails_on_a_short_or_garbled_pulse_table(tmp_path, csv):
    make_run(tmp_path, "pileup_train", TRAIN, csv=csv)
    record = tmp_path / "pileup.rst"
    record.write_text(RECORD)
    assert pileup_record.main(["x", "train", str(tmp_path), str(record), "label"]) == 1
    assert record.read_text() == RECORD
