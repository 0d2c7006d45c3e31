"""Prints the figures not yet met (checks/not_met.json): what, target, measured, command.
`make test` ends with this list; tests/test_sizing.py checks each row still holds as written."""
import json
import sys
from pathlib import Path

rows = json.loads((Path(__file__).resolve().parent / "not_met.json").read_text())
print(f"\nFigures not yet met: {len(rows)}")
for r in rows:
    print(f"- {r['what']}\n    target {r['target']}, measured {r['measured']}\n    command: {r['command']}")
sys.exit(0)
