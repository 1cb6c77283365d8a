"""ngspice runs of the command benches' own decks."""

import pytest

from discas import decks, measure

# a cell whose inner net is named as a drawn core names it
DECK = """* inner net of a drawn cell
.subckt cell a
r1 a xsink_ng 1k
r2 xsink_ng 0 1k
.ends cell
.param level = 1
v1 in 0 {level}
xc in cell
.control
op
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(in) v(xc.xsink.ng)
echo level = $&v(xc.xsink.ng)
.endc
.end
"""


def test_inner_nets_of_a_drawn_and_a_schematic_core(tmp_path):
    (tmp_path / "drawn.spice").write_text(".subckt colcore col\nX0 xsink_no xsink_ng vss vss n\n.ends\n")
    (tmp_path / "schematic.spice").write_text(".subckt colcore col\nxsink col ng sink\n.ends\n")
    assert decks.inner_nets(tmp_path / "drawn.spice") == {".xsink.": ".xsink_"}
    assert decks.inner_nets(tmp_path / "schematic.spice") == {}
    with pytest.raises(decks.BenchError, match="cannot read"):
        decks.inner_nets(tmp_path / "missing.spice")


def test_simulate_reaches_a_drawn_net_and_reads_it_under_its_schematic_name(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    folder = tmp_path / "run"
    folder.mkdir()
    text = decks.simulate(folder, tmp_path, "deck.sp", ["levels.txt"], params={"level": 2},
                          replace={".xsink.": ".xsink_"})
    assert decks.echoed(text, "level", "deck.sp") == pytest.approx(1.0)
    data = measure.read_wrdata(folder / "levels.txt", ["v(in)", "v(xc.xsink.ng)"])
    assert data["v(xc.xsink.ng)"][0] == pytest.approx(1.0)
    assert data["v(in)"][0] == pytest.approx(2.0)


def test_simulate_without_the_replacement_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(decks.BenchError):
        decks.simulate(folder, tmp_path, "deck.sp", ["levels.txt"])


def test_simulate_with_a_parameter_the_deck_lacks(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    with pytest.raises(decks.BenchError, match="no single .param width"):
        decks.simulate(tmp_path, tmp_path, "deck.sp", [], params={"width": 1})
