import re
import sys
from pathlib import Path

folder = Path(sys.argv[1]) / "spec"
found = sorted(folder.glob("*/*/command.log")) if folder.is_dir() else []
print("bench wall times (from each command bench's own log):")
for log in found:
    match = re.search(r"(?m)wall time:? ([\d.]+) s", log.read_text(errors="replace"))
    print(f"  {log.parent.parent.name:<18} {log.parent.name:<10} {match[1] + ' s' if match else 'no wall time in its log'}")
if not found:
    print("  no command bench ran")
