"""The dark bench's own set-up: mismatch samples and the row position."""

import pytest

from discas import darkbench
from discas.decks import BenchError

HEADER = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 reltol=1e-4
.param vdd=1.8
"""


def test_sample_header_switches_mismatch_on_with_its_seed(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    path = darkbench.sample_header(tmp_path / "header.spice", tmp_path, 117)
    text = path.read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_PR_SWITCH=0" in text
    assert ".option seed=117 reltol=1e-4" in text
    assert (tmp_path / "header.spice").read_text() == HEADER


@pytest.mark.parametrize("text", [HEADER.replace(".option seed=1 ", ".option "),
                                  HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")])
def test_sample_header_without_switch_or_seed(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(BenchError, match="MC_MM_SWITCH"):
        darkbench.sample_header(tmp_path / "header.spice", tmp_path, 117)


def test_seeds_are_fixed_and_distinct():
    assert len(set(darkbench.SEEDS)) == darkbench.SAMPLES == 30


@pytest.mark.parametrize("value, position", [("0.03", 0.03), ("1", 1.0)])
def test_row_position(monkeypatch, value, position):
    monkeypatch.setenv("SIGNOFF_ROWPOS", value)
    assert darkbench.row_position() == position


@pytest.mark.parametrize("value", [None, "far"])
def test_row_position_missing_or_garbled(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_ROWPOS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_ROWPOS", value)
    with pytest.raises(BenchError, match="SIGNOFF_ROWPOS"):
        darkbench.row_position()
