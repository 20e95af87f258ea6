import re
import sys
from pathlib import Path

# minutes on one core, set-up included
BUDGETS = {"loop": 35, "transistor_loop": 35, "capture": 15, "model": 10, "ring": 6}
BLOCK_BUDGET = 3
NO_CORNER_BUDGET = 10


def runs(folder):
    """Each run under a signoff build folder: its path, its bench, and its seconds from command to log.

    signoff writes the command line (run.log.cmd or command.log.cmd) as a run starts and the log as it ends.
    """
    found = []
    for started in sorted(Path(folder).glob("**/*.log.cmd")):
        log = started.with_suffix("")
        seconds = log.stat().st_mtime - started.stat().st_mtime if log.exists() else None
        relative = started.parent.relative_to(folder)
        bench = relative.parts[-2] if len(relative.parts) >= 2 else relative.parts[-1]
        found.append((relative, bench, seconds, log))
    return found


def budget_minutes(bench, command):
    if bench in BUDGETS:
        return BUDGETS[bench]
    return NO_CORNER_BUDGET if command else BLOCK_BUDGET


def own_time(log):
    match = re.search(r"(?m)wall time:? ([\d.]+) s", log.read_text(errors="replace")) if log.exists() else None
    return float(match[1]) if match else None


def report(folder):
    lines, over = [], 0
    for relative, bench, seconds, log in runs(folder):
        budget = budget_minutes(bench, log.name == "command.log")
        if seconds is None:
            lines.append(f"  {str(relative):<44} no log: the run did not finish")
            over += 1
            continue
        own = own_time(log)
        flag = ""
        if seconds > 60 * budget:
            flag = f"  over its {budget} min budget"
            over += 1
        reported = f" (bench's own {own:.0f} s)" if own is not None else ""
        lines.append(f"  {str(relative):<44} {seconds:7.0f} s{reported}{flag}")
    return lines, over


def main():
    folder = Path(sys.argv[1])
    print(f"bench wall times, each run from its command to its log ({folder}):")
    lines, over = report(folder) if folder.is_dir() else ([], 0)
    if not lines:
        print("  no run found: the signoff run left no build folder")
        return 1
    print("\n".join(lines))
    print(f"  {over} runs over their budget or unfinished")
    return 0


if __name__ == "__main__":
    sys.exit(main())
