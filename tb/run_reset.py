import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["addax_lor.sv", "addax_window.sv", "addax_search.sv", "addax_cal.sv", "addax_handover.sv",
           "addax_lockdet.sv", "addax_sequencer.sv", "addax_regs.sv", "addax_logic.sv"]
FIGURES = ("unknown_outputs", "outputs_checked")


def main():
    base = os.environ.get("SIGNOFF_DIR")
    run_dir = (Path(base) if base else Path(tempfile.mkdtemp(prefix="reset_"))) / "reset_test"
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "reset_test.vvp"
    sources = [str(ROOT / "rtl" / name) for name in SOURCES] + [str(ROOT / "tb" / "reset_test.sv")]
    try:
        subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "reset_test", "-o", str(image),
                        *sources],
                       check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True,
                                timeout=300)
    except (OSError, subprocess.SubprocessError) as error:
        detail = getattr(error, "stderr", "") or ""
        print(f"reset test: did not run: {error}\n{detail}", file=sys.stderr)
        return 2
    (run_dir / "reset_test.log").write_text(result.stdout)

    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        if match:
            found[name] = int(match.group(1))
    if len(found) != len(FIGURES):
        print("reset test: the simulation printed no counts", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
