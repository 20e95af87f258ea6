import argparse
import json
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LISTED_MISSES = ROOT / "tb" / "listed_misses.txt"


def listed_misses(path=LISTED_MISSES):
    """Case and check of each listed miss, one a line as "case | check | reason"; # starts a comment."""
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = [part.strip() for part in line.split("|")]
        if len(parts) != 3 or not all(parts):
            raise ValueError(f"{path.name} line {number}: want case | check | reason")
        listed[(parts[0], parts[1])] = parts[2]
    return listed


def simulate(run_dir, test_module, environment):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = run_dir / "sim_build"
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), includes=[ROOT / "rtl"], hdl_toplevel="addax_logic",
                 build_dir=build, timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                 log_file=run_dir / "build.log")
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "tb"), os.environ.get("PYTHONPATH")]))
    runner.test(test_module=test_module, hdl_toplevel="addax_logic", build_dir=build, test_dir=run_dir,
                extra_env=environment, seed=1, log_file=run_dir / "sim.log",
                results_xml=str(run_dir / "results.xml"))


def main():
    parser = argparse.ArgumentParser(description="Logic bench closed around the event-driven loop")
    parser.add_argument("--measure", metavar="PARAMS.json", help="print the cold start, gate shut and relock figures")
    parser.add_argument("--cases", default="", help="case groups to run, space separated (default: all)")
    args = parser.parse_args()

    base = os.environ.get("SIGNOFF_DIR")
    run_dir = Path(base) if base else Path(tempfile.mkdtemp(prefix="logic_"))
    run_dir = run_dir / ("logic_measure" if args.measure else "logic_bench")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    results = run_dir / "results.json"
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_CASES": args.cases}
    if args.measure:
        environment["LOGIC_MEASURE"] = str(Path(args.measure).resolve())

    started = time.time()
    try:
        simulate(run_dir, "logic_bench", environment)
    except Exception as error:
        print(f"logic bench: simulation did not run: {error}", file=sys.stderr)
        return 2
    if not results.exists():
        log = run_dir / "sim.log"
        reasons = [line.strip() for line in log.read_text(errors="replace").splitlines()
                   if "Error" in line] if log.exists() else []
        print(f"logic bench: no results, see {log}", *reasons[-1:], sep="\n", file=sys.stderr)
        return 2
    with open(results) as handle:
        data = json.load(handle)

    try:
        listed = listed_misses()
    except (OSError, ValueError) as error:
        print(f"logic bench: listed misses: {error}", file=sys.stderr)
        return 2
    # A listed miss is printed and counted apart; one that no longer misses must come off the list.
    misses, known = [], []
    for check in data["checks"]:
        key = (check["case"], check["check"])
        if not check["passed"]:
            (known if key in listed else misses).append(check)
            label = "listed miss" if key in listed else "miss"
            print(f"{label}: {check['case']}: {check['check']} {check['detail']}")
    seen = {(check["case"], check["check"]) for check in data["checks"]}
    missed = {(check["case"], check["check"]) for check in known}
    stale = [] if args.measure else [key for key in listed if key not in missed]
    for case, name in stale:
        state = "passes" if (case, name) in seen else "was not run"
        print(f"miss: {case}: {name} is listed as a miss but {state}")
    print(f"logic bench wall time {time.time() - started:.0f} s", file=sys.stderr)
    if args.measure:
        names = ("coldstart_us", "gate_shut_ns", "relock_us")
        missing = [name for name in names if name not in data["figures"] or name in data["unmeasured"]]
        for name in names:
            if name not in missing:
                print(f"{name} = {data['figures'][name]:.6g}")
        if missing:
            print(f"logic bench: never reached the event for {', '.join(missing)}", file=sys.stderr)
            return 2
        return 0
    if not data["checks"]:
        print("logic bench: no checks were made", file=sys.stderr)
        return 2
    print(f"failures = {len(misses) + len(stale)}")
    print(f"listed_misses = {len(known)}")
    print(f"checks = {len(data['checks'])}")
    print(f"cal_fail_flagged = {data['cal_fail_flagged']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
