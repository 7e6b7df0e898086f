import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane_sweep  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "sweep" / "12db"
LOG = Path("signoff") / "spec" / "lane" / "tt" / "command.log"


@pytest.fixture
def output(tmp_path):
    shutil.copytree(CASE, tmp_path / "12db")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_run(output):
    run = lane_sweep.read_run(output / "12db")
    assert run["channel_db"] == 12
    assert (run["ctle"], run["tap"], run["tap2"], run["dlev"]) == (12, 3, -4, 27)
    assert run["errors"] == 0 and run["bits"] == 183
    assert run["eye_height_mv"] == 310.42 and run["model_eye_height_mv"] == 305.11
    assert run["margin_mv"] == 151.37 and run["model_margin_mv"] == 148.02
    assert run["eye_width_ui"] == 0.891
    assert run["clock_phase_ps"] == 912.5
    assert (run["error_slicer_disagreements"], run["error_slicer_near"], run["error_slicer_compared"]) == (0, 3, 183)
    assert run["tap2_update_lane"] == -0.2 and run["tap2_update_model"] == -0.244
    assert run["lane_cpu_s"] == 238.4 and run["bench_cpu_s"] == 402.6
    assert run["commit"] == "abc1234" and not run["changed"]


def test_table_keeps_lane_and_model_apart(output):
    page = lane_sweep.document(lane_sweep.read_sweep(output))
    lines = [line.strip() for line in page.splitlines()]
    lane_row = lines.index("* - 12")
    assert lines[lane_row + 1:lane_row + 10] == [
        "- 12/3/-4/27", "- 912.5", "- 183", "- 0", "- 310.42", "- 0.891", "- 151.37", "- 238.4", "- 6.7"]
    model_row = lines.index("* - 12", lane_row + 1)
    assert lines[model_row + 1:model_row + 7] == ["- 310.42", "- 305.11", "- 1.71", "- 151.37", "- 148.02", "- 2.21"]
    slicer_row = lines.index("* - 12", model_row + 1)
    assert lines[slicer_row + 1:slicer_row + 11] == [
        "- 183", "- 0", "- 3", "- 0", "- +0.067", "- -0.022", "- +0.156", "- +0.111", "- -0.200", "- -0.244"]
    assert "commit abc1234." in page


def test_other_channels_are_failures(output):
    runs = lane_sweep.read_sweep(output)
    assert isinstance(runs[12], dict)
    assert "no run record" in runs[6] and "no run record" in runs[16]
    assert "The run on the 6 dB channel failed: no run record" in lane_sweep.document(runs)


def test_run_on_another_channel_fails(output):
    shutil.copytree(output / "12db", output / "14db")
    edit(output / "14db" / "run.json", '"channel_db": 12', '"channel_db": 14')
    shutil.copy(output / "14db" / LOG.parent / "codes_12db.json", output / "14db" / LOG.parent / "codes_14db.json")
    with pytest.raises(lane_sweep.SweepError, match="not on the 14 dB channel"):
        lane_sweep.read_run(output / "14db")


def test_commits_are_named(output):
    shutil.copytree(output / "12db", output / "16db")
    edit(output / "16db" / "run.json", '"channel_db": 12', '"channel_db": 16')
    edit(output / "16db" / LOG.parent / "lane.sp", "12 dB", "16 dB")
    shutil.copy(output / "16db" / LOG.parent / "codes_12db.json", output / "16db" / LOG.parent / "codes_16db.json")
    edit(output / "16db" / "run.json", '"abc1234"', '"def5678"')
    edit(output / "16db" / "run.json", '"changed": false', '"changed": true')
    text = lane_sweep.commit_text(lane_sweep.read_sweep(output))
    assert text == "The runs were made on commits abc1234 (12 dB) and def5678 with uncommitted changes (16 dB)."


def test_missing_run_record(output):
    (output / "12db" / "run.json").unlink()
    with pytest.raises(lane_sweep.SweepError, match="no run record"):
        lane_sweep.read_run(output / "12db")


def test_garbled_run_record(output):
    (output / "12db" / "run.json").write_text('{"channel_db": 12')
    with pytest.raises(lane_sweep.SweepError, match="not a run record"):
        lane_sweep.read_run(output / "12db")


def test_missing_bench_log(output):
    (output / "12db" / LOG).unlink()
    with pytest.raises(lane_sweep.SweepError, match="without a bench log: lane tt"):
        lane_sweep.read_run(output / "12db")


def test_garbled_figure(output):
    edit(output / "12db" / LOG, "errors = 0", "errors = O")
    with pytest.raises(lane_sweep.SweepError, match="unreadable figure: errors = O"):
        lane_sweep.read_run(output / "12db")


def test_missing_figure(output):
    edit(output / "12db" / LOG, "margin_mv = 151.37\n", "")
    with pytest.raises(lane_sweep.SweepError, match="no margin_mv"):
        lane_sweep.read_run(output / "12db")


def test_unparsed_line(output):
    edit(output / "12db" / LOG, "errors = 0\n", "errors = 0\nwarning: step too small\n")
    with pytest.raises(lane_sweep.SweepError, match="unparsed line"):
        lane_sweep.read_run(output / "12db")


def test_comment_lines_are_skipped(output):
    edit(output / "12db" / LOG, "errors = 0\n", "errors = 0\n# errors = 7\n")
    assert lane_sweep.read_run(output / "12db")["errors"] == 0


def test_failed_bench_gives_its_reason(output):
    (output / "12db" / LOG).write_text("clock_phase_ps = 912.5\nlane.py lane: ngspice lane exited 1; see lane.log\n")
    with pytest.raises(lane_sweep.SweepError, match="lane bench failed: lane.py lane: ngspice lane exited 1"):
        lane_sweep.read_run(output / "12db")


def test_signoff_failure_is_not_a_missed_row(output):
    edit(output / "12db" / "run.json", '"exit_code": 0', '"exit_code": 2')
    with pytest.raises(lane_sweep.SweepError, match="signoff exited 2"):
        lane_sweep.read_run(output / "12db")
    edit(output / "12db" / "run.json", '"exit_code": 2', '"exit_code": 1')
    assert lane_sweep.read_run(output / "12db")["errors"] == 0


def test_errors_are_read(output):
    edit(output / "12db" / LOG, "errors = 0", "errors = 5")
    assert lane_sweep.read_run(output / "12db")["errors"] == 5


def test_garbled_codes(output):
    codes = output / "12db" / LOG.parent / "codes_12db.json"
    codes.write_text(json.dumps({"ctle": 12, "tap": 3, "dlev": 27}))
    with pytest.raises(lane_sweep.SweepError, match="no ctle, tap, tap2 or dlev"):
        lane_sweep.read_run(output / "12db")


def test_each_run_has_its_own_folder(tmp_path):
    first = lane_sweep.command(6, lane_sweep.run_folder(tmp_path, 6))
    second = lane_sweep.command(16, lane_sweep.run_folder(tmp_path, 16))
    assert first[first.index("--out") + 1] != second[second.index("--out") + 1]
    assert "lane_channel=6" in first and "lane_channel=16" in second
    assert first[:6] == ["signoff", "sim", "signoff/lane.toml", "lane", "--corner", "tt"]
