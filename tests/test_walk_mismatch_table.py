import pytest

import walk_mismatch_table as wmt

wmt.LIMITS_PS.update(wmt.read_limits())


def test_limits_come_from_the_locked_file(tmp_path):
    assert wmt.read_limits() == {"walk_fast": 150.0, "walk_slow": 250.0}
    bad = tmp_path / "limits.toml"
    for text in ('[[spec]]\nname = "walk_fast"\nmax = 150\n', "[[spec]\n"):
        bad.write_text(text)
        with pytest.raises(wmt.TableError):
            wmt.read_limits(str(bad))


def make_runs(root, fast, slow):
    """run folders with post.log files; a value of None leaves a folder whose run stopped"""
    for bench, values in (("walk_fast", fast), ("walk_slow", slow)):
        for i, value in enumerate(values):
            label = "tt" if i == 0 else "tt_sample_%d" % i
            folder = root / bench / label
            folder.mkdir(parents=True)
            if value is None:
                (folder / "run.log").write_text("Note: start\ndoAnalyses: TRAN:  Timestep too small\n")
            else:
                (folder / "post.log").write_text("errors = 0\ndelay_100mv_ns = 16.8\nwalk_ps = %g\n" % value)


def test_worst_and_failing_samples_in_either_order(tmp_path):
    fast = [90.0] + [100.0] * 30
    fast[3], fast[7] = 226.1, 160.0
    slow = [120.0] + [200.0] * 30
    slow[30] = None
    make_runs(tmp_path, fast, slow)
    rows = wmt.collect(str(tmp_path))
    worst, over, missing = wmt.summary(rows, "walk_fast")
    assert worst[0] == "tt_sample_3" and worst[1] == 226.1
    assert over == ["tt_sample_3", "tt_sample_7"]
    worst, over, missing = wmt.summary(rows, "walk_slow")
    assert worst[1] == 200.0 and over == [] and missing == ["tt_sample_30"]
    # the same values in the other order give the other sample as the worst
    other = tmp_path / "other"
    fast[3], fast[7] = 160.0, 226.1
    make_runs(other, fast, [120.0] + [200.0] * 30)
    worst, _, _ = wmt.summary(wmt.collect(str(other)), "walk_fast")
    assert worst[0] == "tt_sample_7"
    out = tmp_path / "table.rst"
    assert wmt.main(["x", str(tmp_path), str(out), "test run"]) == 0
    text = out.read_text()
    assert "Worst sample: sample 3 at 226.1 ps" in text and "Timestep too small" in text


def test_reason_of_a_missing_figure(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "post.log").write_text("errors = 2\ndelay_150mv_ns = 16.8\n")
    assert "2 output(s) missed" in wmt.failure(str(folder), wmt.read_figures(str(folder)))
    (folder / "post.log").write_text("cfdmeas: no arming or clock edge before the output\n")
    assert wmt.failure(str(folder), wmt.read_figures(str(folder))).startswith("cfdmeas: no arming")


def test_missing_folder_and_garbled_figure_fail(tmp_path):
    make_runs(tmp_path, [90.0] * 31, [120.0] * 30)
    assert wmt.main(["x", str(tmp_path), str(tmp_path / "t.rst"), "run"]) == 1
    (tmp_path / "walk_slow" / "tt_sample_30").mkdir()
    (tmp_path / "walk_slow" / "tt_sample_30" / "post.log").write_text("walk_ps = nan\n")
    assert wmt.main(["x", str(tmp_path), str(tmp_path / "t.rst"), "run"]) == 1
    (tmp_path / "walk_slow" / "tt_sample_30" / "post.log").write_text("walk_ps = 1o0\n")
    assert wmt.main(["x", str(tmp_path), str(tmp_path / "t.rst"), "run"]) == 1
