"""Wiring hand check"""

import os
import shutil
import subprocess

import pytest

from sg13blocks.checks import wiring
from sg13blocks.checks.gds import CheckError

from cases import wiring_layouts as layouts
from conftest import CASES, ROOT

TECH = CASES / "wiring" / "made_up.tech"
EXTRACT = CASES / "wiring" / "made_up-extract.tech"
NETLIST = CASES / "wiring" / "lines.spice"
PAIR_INPUT = ROOT / "build" / "layout" / "pair_input.gds"


@pytest.fixture
def made_up():
    return wiring.read_tech(TECH)


@pytest.fixture(scope="module")
def pair_input_netlist(tmp_path_factory):
    """pair_input extracted by signoff from the GDS in build/layout."""
    assert PAIR_INPUT.is_file(), f"{PAIR_INPUT} is missing: run make all"
    out = tmp_path_factory.mktemp("extracted")
    command = ["signoff", "extract", "signoff/opamp.toml", "pair_input", "-j", "1",
               "--to", str(out), "--out", str(out / "logs")]
    print(" ".join(command))
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    path = out / "pair_input.spice"
    assert path.is_file()
    return path


def copy_tech(folder, extract_text=None, include=True):
    """Both made-up tech files in a folder, the extract part optionally rewritten."""
    main = TECH.read_text()
    if not include:
        main = main.replace("include made_up-extract\n", "")
    (folder / TECH.name).write_text(main)
    if extract_text is not None:
        (folder / EXTRACT.name).write_text(extract_text)
    return folder / TECH.name


def test_kit_tech_file_gives_every_rule():
    coefficients = wiring.read_tech()
    print(coefficients)
    assert coefficients.style == "ngspice()"
    for layer in wiring.WIRING:
        assert coefficients.areacap[layer] > 0 and coefficients.perimeter[layer] > 0
        assert coefficients.sidewall[layer][0] > 0
        for below in wiring.BELOW[layer]:
            assert coefficients.overlap[(layer, below)] > 0
            assert coefficients.sideoverlap[(layer, below)] > 0


def test_made_up_tech_file_gives_its_default_variant(made_up):
    # The (high) variant and the second style hold other values for Metal1
    print(made_up)
    assert made_up.style == "ngspice()" and made_up.halo == 4
    assert made_up.areacap == {"Metal1": 30, "Metal2": 15, "Metal3": 12}
    assert made_up.perimeter == {"Metal1": 40, "Metal2": 35, "Metal3": 32}
    assert made_up.sidewall == {"Metal1": (20, 0), "Metal2": (40, -0.2), "Metal3": (38, -0.1)}
    assert made_up.overlap[("Metal2", "Metal1")] == 60
    assert made_up.overlap[("Metal3", "Metal2")] == 67
    assert made_up.sideoverlap[("Metal1", "GatPoly")] == 45


EXTRACT_TEXT = EXTRACT.read_text()


@pytest.mark.parametrize("text, message", [
    (EXTRACT_TEXT.replace(" units microns", " units lambda"), "does not state 'units microns'"),
    (EXTRACT_TEXT.replace("aF/um^2 for area", "fF/um^2 for area"),
     "does not state its capacitance"),
    (EXTRACT_TEXT.replace(" cscale 1\n", " cscale 1000\n"), "only cscale 1"),
    (EXTRACT_TEXT.replace(" sidehalo 4\n", ""), "no sidehalo"),
    (EXTRACT_TEXT.replace(" defaultareacap     allm2 metal2 15\n", ""),
     "no defaultareacap for Metal2"),
    (EXTRACT_TEXT.replace(" defaultoverlap     allm2 metal2 allm1 metal1 60\n", ""),
     "no defaultoverlap of Metal2 over Metal1"),
    (EXTRACT_TEXT.replace("allm1 metal1 40\n", "allm1 metal1 4O\n"), "'4O' is not a number"),
    (EXTRACT_TEXT.replace("allm1 metal1 20 0\n", "allm1 metal1 20\n"),
     "unparsed defaultsidewall"),
    (EXTRACT_TEXT.replace("# metal2\n", "# metal2\n areacap m2 15\n"),
     "areacap statements are not read"),
    (EXTRACT_TEXT.replace("# metal2\n", "# metal2\n defaultareacap allm1 metal1 31\n"),
     "a second defaultareacap rule for Metal1"),
    (EXTRACT_TEXT.replace("extract\n", "extracted\n"), "has no extract section"),
])
def test_garbled_tech_file_fails(tmp_path, text, message):
    path = copy_tech(tmp_path, text)
    with pytest.raises(CheckError, match=message) as error:
        wiring.read_tech(path)
    print(error.value)


def test_missing_tech_file_or_include_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        wiring.read_tech(tmp_path / "nokit.tech")
    with pytest.raises(CheckError, match="included file made_up-extract is missing"):
        wiring.read_tech(copy_tech(tmp_path))
    with pytest.raises(CheckError, match="has no extract section"):
        wiring.read_tech(copy_tech(tmp_path, include=False))


def test_hand_figure_of_a_made_up_layout(tmp_path, made_up):
    figure = wiring.hand_figure(layouts.lines(tmp_path), "A", made_up)
    print(figure.terms)

    # Metal1: 5 um2, of which 0.5 over the floating poly and 1 over A's own diffusion; 21 um
    # of edge, of which 2 over the poly and 4 over A's diffusion; 10 um facing B at 1 um,
    # while B shields C
    assert figure.terms["Metal1 area"] == pytest.approx(3.5 * 30 + 0.5 * 70)
    assert figure.terms["Metal1 fringe"] == pytest.approx(15 * 40 + 2 * 45)
    assert figure.terms["Metal1 sidewall"] == pytest.approx(20 * 10 / 1.0)

    # Metal2: 7 um2, of which 0.5 over A's own Metal1 and 1 over B and C; 16 um of edge, of
    # which 1 over A's Metal1 and 2 over B and C; 7 um facing D at 1 um
    assert figure.terms["Metal2 area"] == pytest.approx(5.5 * 15 + 1.0 * 60)
    assert figure.terms["Metal2 fringe"] == pytest.approx(13 * 35 + 2 * 48)
    assert figure.terms["Metal2 sidewall"] == pytest.approx(40 * 7 / (1.0 - 0.2))
    assert figure.total == pytest.approx(2073.5e-18)


@pytest.mark.parametrize("options, net, message", [
    ({"label_a": False}, "A", "has no label A"),
    ({"stray_label": "E"}, "E", "label E at .* lies on no Metal1"),
    ({"second_a": True}, "A", "labels A lie on 2 different nets"),
    ({"metal4": True}, "A", "has Metal4 shapes"),
    ({"slanted": True}, "A", "not Manhattan"),
])
def test_faulty_layout_fails(tmp_path, made_up, options, net, message):
    path = layouts.lines(tmp_path, **options)
    with pytest.raises(CheckError, match=message) as error:
        wiring.hand_figure(path, net, made_up)
    print(error.value)


def test_missing_or_garbled_gds_fails(tmp_path, made_up):
    with pytest.raises(CheckError, match="not found"):
        wiring.hand_figure(tmp_path / "lines.gds", "A", made_up)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a library")
    with pytest.raises(CheckError, match="can't read GDS"):
        wiring.hand_figure(garbled, "A", made_up)


@pytest.mark.parametrize("hand, good", [(1.19, True), (1.21, False), (0.81, True),
                                        (0.79, False)])
def test_hand_figure_just_past_twenty_percent_fails(hand, good):
    print(hand, wiring.within(hand * 1e-15, 1e-15))
    assert wiring.within(hand * 1e-15, 1e-15) is good


@pytest.mark.parametrize("hands, extracted, good", [
    ((12e-15, 10e-15), (11.2e-15, 10e-15), True),
    ((10e-15, 12e-15), (10e-15, 11.2e-15), True),
    ((10e-15, 12e-15), (11.2e-15, 10e-15), False),
    ((12e-15, 10e-15), (10e-15, 11.2e-15), False),
    # Extracted totals 9 percent apart may come out in either order
    ((10e-15, 12e-15), (10.9e-15, 10e-15), True),
    ((12e-15, 10e-15), (10e-15, 10.9e-15), True),
])
def test_pair_ordered_against_extraction_fails(hands, extracted, good):
    print(hands, extracted, wiring.ordered(hands, extracted))
    assert wiring.ordered(hands, extracted) is good


def test_netlist_faults_fail(tmp_path):
    gds = layouts.lines(tmp_path)
    with pytest.raises(CheckError, match="is missing"):
        wiring.extracted_totals(tmp_path / "lines.spice", ["A"], gds)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(NETLIST.read_text().replace("1.2e-15", "one"))
    with pytest.raises(CheckError, match="unparsed capacitor"):
        wiring.extracted_totals(garbled, ["A"], gds)
    with pytest.raises(CheckError, match="no capacitance on net Z"):
        wiring.extracted_totals(NETLIST, ["Z"])

    # Age the netlist behind the GDS
    stale = tmp_path / "lines.spice"
    shutil.copy(NETLIST, stale)
    os.utime(stale, (gds.stat().st_mtime - 10, gds.stat().st_mtime - 10))
    with pytest.raises(CheckError, match="older than"):
        wiring.extracted_totals(stale, ["A"], gds)


def test_command_line(tmp_path, capsys):
    layouts.lines(tmp_path)
    options = ["--layouts", str(tmp_path), "--netlists", str(tmp_path), "--tech", str(TECH)]

    # A of lines: hand 2.07 fF, extracted 2.0 fF
    shutil.copy(NETLIST, tmp_path / "lines.spice")
    assert wiring.main(options + ["lines", "A"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "ok   lines A: hand 2.07 fF, extracted 2.00 fF, ratio 1.037" in out

    # Double the extracted total
    text = NETLIST.read_text().replace("1.2e-15", "3.2e-15")
    (tmp_path / "lines.spice").write_text(text)
    assert wiring.main(options + ["lines", "A"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "FAIL lines A" in out

    (tmp_path / "lines.spice").unlink()
    assert wiring.main(options + ["lines", "A"]) == 1
    assert wiring.main(options + ["lines"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "is missing" in out and "has no matched nets" in out


def test_da_of_pair_input_matches_its_extraction(pair_input_netlist):
    _, _, lines, passed = wiring.compare(PAIR_INPUT, pair_input_netlist, ["DA"],
                                         wiring.read_tech())
    print("\n".join(lines))
    assert passed


def test_pair_input_drains_are_ordered_as_extracted(pair_input_netlist):
    _, _, lines, passed = wiring.compare(PAIR_INPUT, pair_input_netlist, ["DA", "DB"],
                                         wiring.read_tech())
    print("\n".join(lines))
    assert passed


# A listed miss: the two-row pair puts DA and DB within 0.01 percent of each other, so comparing
# each hand figure with the other net's extracted total can no longer show a swap. The order
# check still catches it in a pair whose drains differ by more than ORDER_MARGIN.
@pytest.mark.xfail(strict=True, reason="DA and DB of the two-row pair_input match too closely "
                   "for a swap of the two to show")
def test_swapped_drains_fail(pair_input_netlist):
    figures, extracted, _, _ = wiring.compare(PAIR_INPUT, pair_input_netlist, ["DA", "DB"],
                                              wiring.read_tech())
    apart = max(extracted) / min(extracted) - 1
    print(f"extracted totals {apart * 100:.3f} percent apart")
    lines, passed = wiring.judge("pair_input", figures, extracted[::-1])
    print("\n".join(lines))
    assert not passed


def test_da_against_the_tail_net_fails(pair_input_netlist):
    figures, _, _, _ = wiring.compare(PAIR_INPUT, pair_input_netlist, ["DA"], wiring.read_tech())
    wrong = wiring.extracted_totals(pair_input_netlist, ["S"])
    lines, passed = wiring.judge("pair_input", figures, wrong)
    print("\n".join(lines))
    assert not passed
