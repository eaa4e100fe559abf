"""Process-fit table of the hand analysis"""

import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

DOC = ROOT / "doc" / "hand_analysis.rst"
FRAGMENT = ROOT / "doc" / "process_fit_table.rst"
FIT_TABLE = ROOT / "sg13blocks" / "analysis" / "data" / "process_fit.toml"
COMMAND = "python3 -m sg13blocks.analysis.doc_tables"
SECTION = "Process fit"
HEADINGS = ["Device", "L (um)", "Finger (um)", "K' (uA/V2)", "VT (V)", "lambda (1/V)"]

# Printed quantities: fit key and the factor to the printed unit
QUANTITIES = (("K'", "kprime", 1e6), ("VT", "vt", 1.0), ("lambda", "lambda", 1.0))


def section_lines(path, title):
    lines = path.read_text().splitlines()
    start = None
    for index in range(len(lines) - 1):
        underline = lines[index + 1]
        if underline and set(underline) == {underline[0]} and len(underline) >= len(lines[index]) \
                and underline[0] in "=-~^" and lines[index].strip():
            if start is not None:
                return lines[start:index]
            if lines[index] == title:
                start = index + 2
    if start is None:
        raise AssertionError(f"{path.name} has no section {title!r}")
    return lines[start:]


def expand_includes(lines, folder):
    expanded = []
    for line in lines:
        match = re.fullmatch(r"\.\. include:: (\S+)", line.strip())
        if match:
            included = folder / match.group(1)
            assert included.is_file(), f"included file {included} is missing"
            expanded.extend(included.read_text().splitlines())
        else:
            expanded.append(line)
    return expanded


def list_tables(lines):
    """Rows of every list-table in the lines, each row a list of cell texts."""
    tables = []
    rows = None
    for line in lines:
        if line.startswith(".. list-table::"):
            rows = []
            tables.append(rows)
            continue
        if rows is None:
            continue
        if line.strip() and not line.startswith(" "):
            rows = None
            continue
        row = re.fullmatch(r"\s+\* - (.*)", line)
        cell = re.fullmatch(r"\s+- (.*)", line)
        if row:
            rows.append([row.group(1).strip()])
        elif cell:
            assert rows, f"cell outside a row: {line!r}"
            rows[-1].append(cell.group(1).strip())
    return tables


def document_rows(path=DOC):
    lines = expand_includes(section_lines(path, SECTION), path.parent)
    tables = list_tables(lines)
    assert len(tables) == 1, f"section {SECTION!r} holds {len(tables)} list-tables, not one"
    header, *rows = tables[0]
    assert header == HEADINGS, f"unexpected headings {header}"
    assert rows, f"the table of section {SECTION!r} is empty"
    return rows


def tt_fits(path=FIT_TABLE):
    fits = [fit for fit in tomllib.loads(path.read_text()).get("fit", []) if fit["corner"] == "tt"]
    assert fits, f"{path.name} holds no fit at tt"
    return fits


def decimals(text):
    assert re.fullmatch(r"-?\d+(\.\d+)?", text), f"{text!r} is not a plain number"
    return len(text.partition(".")[2])


def printed(value, like):
    """The value at the digits of the printed text."""
    return f"{value:.{decimals(like)}f}"


def mismatches(rows, fits):
    problems = []
    matched = set()
    for row in rows:
        assert len(row) == len(HEADINGS), f"row {row} has {len(row)} cells"
        device, length, finger = row[:3]
        found = [index for index, fit in enumerate(fits) if fit["device"] == device and
                 printed(fit["length"], length) == length and printed(fit["width"], finger) == finger]
        if not found:
            problems.append(f"row {device} L {length} um finger {finger} um has no fit at tt")
            continue
        fit = fits[found[0]]
        matched.add(found[0])
        for (name, key, scale), text in zip(QUANTITIES, row[3:]):
            value = printed(fit[key] * scale, text)
            print(f"  {device} L {length} finger {finger}: {name} printed {text}, fit {value}")
            if value != text:
                problems.append(f"row {device} L {length} um finger {finger} um: {name} is "
                                f"printed {text}, the fit gives {value}")
    for index, fit in enumerate(fits):
        if index not in matched:
            problems.append(f"fit {fit['device']} L {fit['length']:g} um finger {fit['width']:g} um "
                            f"(K' {fit['kprime'] * 1e6:.1f}, VT {fit['vt']:.3f}, lambda "
                            f"{fit['lambda']:.3f}) has no row")
    return problems


def generate(fit, out):
    return subprocess.run([sys.executable, "-m", "sg13blocks.analysis.doc_tables", "--fit", str(fit),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def write_fits(path, fits):
    blocks = []
    for fit in fits:
        lines = ["[[fit]]"]
        for key, value in fit.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
        blocks.append("\n".join(lines) + "\n")
    path.write_text("\n".join(blocks))


def test_document_table_matches_the_fit():
    rows = document_rows()
    fits = tt_fits()
    print(f"comparing {len(rows)} rows of {DOC.name} with {len(fits)} fits at tt")
    problems = mismatches(rows, fits)
    assert not problems, "\n".join(problems)


def test_document_includes_the_generated_table():
    section = "\n".join(section_lines(DOC, SECTION))
    print(f"looking for the include of {FRAGMENT.name} in section {SECTION!r}")
    assert f".. include:: {FRAGMENT.name}" in section
    assert ".. list-table::" not in section, "a hand-typed table is left in the section"


def test_fragment_says_it_is_generated():
    first = FRAGMENT.read_text().splitlines()[0]
    print(f"{FRAGMENT.name}: {first}")
    assert first.startswith(f".. Generated by {COMMAND} from "
                            "sg13blocks/analysis/data/process_fit.toml")
    assert "Do not edit" in first


def test_committed_fragment_matches_a_new_run(tmp_path):
    out = tmp_path / FRAGMENT.name
    result = generate(FIT_TABLE, out)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    print(f"comparing {out} with the committed {FRAGMENT.name}")
    assert out.read_text() == FRAGMENT.read_text()


def test_missing_fit_table_fails(tmp_path):
    out = tmp_path / "table.rst"
    result = generate(tmp_path / "absent.toml", out)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "absent.toml is missing" in result.stderr
    assert not out.exists()


# Garbled fit tables in tests/cases/fit_tables, and what the error must say
GARBLED = {
    "not_toml": "can't be read",
    "empty": "no fit at tt",
    "other_corner_only": "no fit at tt",
    "fit_not_a_table": "not a list of tables",
    "missing_kprime": "has no kprime",
    "text_vt": "vt is not a number",
    "nan_lambda": "lambda is not a number",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_fit_table_fails(tmp_path, name):
    message = GARBLED[name]
    fit = ROOT / "tests" / "cases" / "fit_tables" / f"{name}.toml"
    assert fit.is_file(), f"case {fit} is missing"
    out = tmp_path / "table.rst"
    result = generate(fit, out)
    print(f"{name}: exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("name, key, scale", QUANTITIES)
def test_value_just_past_the_printed_digits_changes_the_table(tmp_path, name, key, scale):
    fits = tt_fits()
    write_fits(tmp_path / "base.toml", fits)
    assert generate(tmp_path / "base.toml", tmp_path / "base.rst").returncode == 0
    base = (tmp_path / "base.rst").read_text()
    rows = list_tables((tmp_path / "base.rst").read_text().splitlines())[0][1:]
    column = 3 + [quantity[1] for quantity in QUANTITIES].index(key)
    places = decimals(rows[0][column])
    edge = float(rows[0][column]) + 0.5 / 10 ** places
    step = 1e-4 / 10 ** places

    # Move the first fit just inside, then just past, the half-unit of its last printed digit
    for offset, changes in ((-step, False), (step, True)):
        moved = [dict(fit) for fit in fits]
        moved[0][key] = (edge + offset) / scale
        write_fits(tmp_path / "moved.toml", moved)
        assert generate(tmp_path / "moved.toml", tmp_path / "moved.rst").returncode == 0
        text = (tmp_path / "moved.rst").read_text()
        problems = mismatches(rows, moved)
        print(f"{name} of {fits[0]['device']} L {fits[0]['length']:g} at {edge + offset:.7f}: "
              f"table {'changed' if text != base else 'unchanged'}, {len(problems)} mismatches")
        assert (text != base) == changes
        assert bool(problems) == changes
