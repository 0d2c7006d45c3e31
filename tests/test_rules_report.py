"""`ortap rules` names, for every rule the generator uses, the deck file and line it came from;
those lines really hold the rule; docs/row_template.md is what the solver writes today; and no
rule value is typed into the C++ sources."""
import re

from helpers import DRC_DIR, ROOT, ortap


def test_every_rule_points_at_its_deck_line():
    lines = ortap("rules").stdout.splitlines()[1:]
    assert len(lines) >= 20
    for l in lines:
        name, value, where = l.split(None, 2)
        key = name.replace(".", "_", 1)
        for src in re.findall(r"(\S+):(\d+) \((\w+)\)", where):
            text = (DRC_DIR / src[0]).read_text().splitlines()[int(src[1]) - 1]
            wanted = f'"{name}"' if src[2] == "maximal" else key
            assert wanted in text, f"{name}: {src[0]}:{src[1]} does not hold it: {text}"


def test_committed_template_doc_is_current():
    assert (ROOT / "docs/row_template.md").read_text() == ortap("template").stdout


def test_no_rule_value_in_the_sources():
    # A decimal literal such as 0.62 in the generator would be a rule typed in.
    for f in list((ROOT / "solve").glob("*.[ch]pp")) + list((ROOT / "generate").glob("*.[ch]pp")):
        for i, l in enumerate(f.read_text().splitlines(), 1):
            code = re.sub(r'"(\\.|[^"\\])*"', '""', l.split("//")[0])  # strings may say "3.3 V"
            assert not re.search(r"\b\d+\.\d+\b", code), f"{f.name}:{i}: {l.strip()}"


def test_committed_cell_table_is_current():
    import subprocess, sys
    r = subprocess.run([sys.executable, str(ROOT / "tools/cells_table.py"), str(ROOT / "build/row.json"),
                        str(ROOT / "cells")], capture_output=True, text=True, check=True)
    assert (ROOT / "docs/cells.md").read_text() == r.stdout
