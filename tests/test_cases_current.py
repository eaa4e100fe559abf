"""Committed cases match their generator"""

import json
import subprocess
import sys

from conftest import CASES, ROOT


def test_generated_cases_are_current(tmp_path):
    copy = tmp_path / "cases"
    copy.mkdir()
    script = copy / "make_cases.py"
    text = (CASES / "make_cases.py").read_text()
    # Point the copied generator at the project so it imports the same package
    text = text.replace("Path(__file__).resolve().parents[2]", repr(str(ROOT)))
    script.write_text(text)
    subprocess.run([sys.executable, str(script)], check=True, cwd=copy)

    fresh = sorted(copy.glob("*.json"))
    assert fresh
    for path in fresh:
        committed = CASES / path.name
        print(f"comparing {path.name}")
        assert committed.is_file(), f"{path.name} is generated but not committed"
        assert json.loads(committed.read_text()) == json.loads(path.read_text())
        assert committed.read_text().splitlines()[0].startswith('{ "generated"')
