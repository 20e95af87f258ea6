import os

from benches import wall_times


def run_folder(root, bench, corner, seconds, log="run.log", own=None):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    started = folder / f"{log}.cmd"
    started.write_text("ngspice -b run.sp\n")
    os.utime(started, (1000.0, 1000.0))
    if seconds is not None:
        ended = folder / log
        ended.write_text(f"wall time: {own} s\n" if own is not None else "done\n")
        os.utime(ended, (1000.0 + seconds, 1000.0 + seconds))


def test_seconds_from_command_to_log_and_budgets(tmp_path):
    run_folder(tmp_path, "lvlst", "tt", 12)
    run_folder(tmp_path, "pfd", "fast", 240)
    run_folder(tmp_path, "loop", "slow", 1900, log="command.log", own=1890)
    lines, over = wall_times.report(tmp_path)
    text = "\n".join(lines)
    assert "spec/lvlst/tt" in text and "     12 s" in text
    assert "spec/pfd/fast" in text and "240 s  over its 3 min budget" in text
    assert "1900 s (bench's own 1890 s)" in text and "over its 35" not in text
    assert over == 1


def test_longer_loop_run_is_flagged_and_order_does_not_matter(tmp_path):
    run_folder(tmp_path, "loop", "fast", 2200, log="command.log")
    run_folder(tmp_path, "loop", "tt", 1000, log="command.log")
    lines, over = wall_times.report(tmp_path)
    assert over == 1
    assert any("spec/loop/fast" in line and "over its 35 min budget" in line for line in lines)


def test_unfinished_run_and_missing_folder_fail(tmp_path):
    run_folder(tmp_path, "ring", "tt", None, log="command.log")
    lines, over = wall_times.report(tmp_path)
    assert over == 1 and "did not finish" in lines[0]
    assert wall_times.report(tmp_path / "nothing")[0] == []
