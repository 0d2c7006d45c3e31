"""Print the damage table (class, copies made, caught, escaped, crashed) from DIR/*.json.
Exit 1 when any copy escaped or crashed, or a table lacks the crashed list (an old format)."""
import json
import sys
from pathlib import Path

rows = [json.loads(p.read_text()) for p in sorted(Path(sys.argv[1]).glob("*.json"))]
print(f"\n{'damage class':<16}{'copies made':>12}{'caught':>8}{'escaped':>9}{'crashed':>9}")
bad = 0
for r in rows:
    crashed = r.get("crashed")
    print(f"{r['class']:<16}{r['made']:>12}{r['caught']:>8}{len(r['escaped']):>9}"
          f"{len(crashed) if crashed is not None else '?':>9}"
          + (f"   ESCAPED: {r['escaped']}" if r["escaped"] else "") + (f"   CRASHED: {crashed}" if crashed else ""))
    bad += len(r["escaped"]) + (len(crashed) if crashed is not None else 1)
sys.exit(1 if bad or not rows else 0)
