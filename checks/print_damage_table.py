"""Print the damage table (class, copies made, copies caught) from build/damage/*.json."""
import json
import sys
from pathlib import Path

rows = [json.loads(p.read_text()) for p in sorted(Path(sys.argv[1]).glob("*.json"))]
print(f"\n{'damage class':<16}{'copies made':>12}{'copies caught':>15}")
for r in rows:
    print(f"{r['class']:<16}{r['made']:>12}{r['caught']:>15}" + (f"   ESCAPED: {r['escaped']}" if r["escaped"] else ""))
