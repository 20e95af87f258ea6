"""Synthesises addax_logic on the SG13G2 standard cells with Yosys and checks the netlist."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "addax_logic"
SOURCES = ["addax_lor.sv", "addax_window.sv", "addax_search.sv", "addax_cal.sv", "addax_handover.sv",
           "addax_lockdet.sv", "addax_sequencer.sv", "addax_regs.sv", "addax_logic.sv"]
LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

# Yosys internal cells that hold state, by kind. The letter after the first underscore
# group is the clock or enable polarity.
LATCH = re.compile(r"^\$_(DLATCH|DLATCHSR|SR)_")
FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_([NP])")


class SynthesisError(Exception):
    pass


def liberty_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SynthesisError("PDK_ROOT is not set")
    path = Path(root) / LIBERTY
    if not path.is_file():
        raise SynthesisError(f"no liberty file at {path}")
    return path


def liberty_cells(path):
    """Cell names in the liberty file, with the ones that hold state (ff or latch groups)."""
    cells, sequential, current = set(), {}, None
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', line)
        if match:
            current = match.group(1)
            cells.add(current)
            continue
        match = re.match(r"\s*(ff|latch)\s*\(", line)
        if match and current:
            sequential[current] = match.group(1)
    if not cells:
        raise SynthesisError(f"no cells read from {path}")
    return cells, sequential


def script(liberty, sources, top, generic_json, mapped_json, netlist):
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang -I {ROOT / 'rtl'} --top {top} {' '.join(str(path) for path in sources)}",
        f"hierarchy -check -top {top}",
        f"synth -top {top} -flatten",
        f"tee -q -o {generic_json} stat -json",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
        f"tee -q -o {mapped_json} stat -json -liberty {liberty}",
        f"write_verilog -noattr {netlist}",
    ]) + "\n"


def cell_counts(path, top):
    text = Path(path).read_text()
    try:
        data = json.loads(text[text.index("{"):])
    except ValueError as error:
        raise SynthesisError(f"could not parse {path}: {error}") from None
    modules = data.get("modules", {})
    module = modules.get(f"\\{top}") or modules.get(top)
    if module is None or "num_cells_by_type" not in module:
        raise SynthesisError(f"no cell counts for {top} in {path}")
    return {name: int(count) for name, count in module["num_cells_by_type"].items()}


def synthesise(run_dir, sources=None, top=TOP):
    """Maps top to the kit's cells in run_dir and returns the counts and every problem found."""
    sources = sources or [ROOT / "rtl" / name for name in SOURCES]
    yosys = shutil.which("yosys")
    if not yosys:
        raise SynthesisError("yosys is not on PATH")
    liberty = liberty_path()
    cells, sequential = liberty_cells(liberty)

    run_dir.mkdir(parents=True, exist_ok=True)
    generic_json, mapped_json = run_dir / "generic_stat.json", run_dir / "mapped_stat.json"
    netlist = run_dir / f"{top}_mapped.v"
    for stale in (generic_json, mapped_json, netlist):
        stale.unlink(missing_ok=True)
    (run_dir / "synth.ys").write_text(script(liberty, sources, top, generic_json, mapped_json, netlist))
    done = subprocess.run([yosys, "-q", "-l", str(run_dir / "yosys.log"), "-s", str(run_dir / "synth.ys")],
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise SynthesisError(f"yosys failed with {done.returncode}, see {run_dir / 'yosys.log'}\n"
                             f"{done.stderr.strip()[-2000:]}")

    generic, mapped = cell_counts(generic_json, top), cell_counts(mapped_json, top)
    problems = []
    latches = {name: n for name, n in generic.items() if LATCH.match(name)}
    falling = {name: n for name, n in generic.items() if (m := FLOP.match(name)) and m.group(2) == "N"}
    unknown = {name: n for name, n in mapped.items() if name not in cells}
    mapped_latches = {name: n for name, n in mapped.items() if sequential.get(name) == "latch"}
    if latches or mapped_latches:
        problems.append(f"latches: {latches or mapped_latches}")
    if falling:
        problems.append(f"falling-edge flops: {falling}")
    if unknown:
        problems.append(f"cells not in {liberty.name}: {unknown}")
    flops = sum(n for name, n in mapped.items() if sequential.get(name) == "ff")
    generic_flops = sum(n for name, n in generic.items() if FLOP.match(name))
    if flops != generic_flops:
        problems.append(f"{generic_flops} flops before mapping but {flops} after")
    if flops == 0:
        problems.append("no flops in the mapped netlist")
    return {"cells": sum(mapped.values()), "flops": flops, "by_type": mapped, "problems": problems}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: a new temporary folder)")
    args = parser.parse_args()
    run_dir = Path(args.out) if args.out else Path(tempfile.mkdtemp(prefix="synth_"))
    try:
        result = synthesise(run_dir)
    except (SynthesisError, OSError, subprocess.SubprocessError) as error:
        print(f"synthesis: {error}", file=sys.stderr)
        return 2
    for problem in result["problems"]:
        print(f"synthesis: {problem}", file=sys.stderr)
    print(f"cells = {result['cells']}")
    print(f"flops = {result['flops']}")
    return 1 if result["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
