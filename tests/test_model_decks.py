"""Tests of the decks that the model benches write, without ngspice."""

import re

import pytest

from terda_model import decks
from terda_model.decks import DeckWriter

PARAMETERS = {"rin": 97.0, "gm_cell": 4.7e-3}


def writer(tmp_path, parameters=None):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".param vdd=2.5\n")
    netlist.write_text(".subckt terda_bias a b\n.ends terda_bias\n")
    return DeckWriter(tmp_path, header, netlist, parameters)


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert match, name
    return match.group(0)


def test_static_fixture_puts_the_model_behind_the_package():
    static = subcircuit(decks.model_fixture(), "terda_fixture_static")
    assert "terda_package" in static
    # every die pad of the package reaches the model, nothing bypasses it
    assert re.search(r"^xdut die_vdd die_logic die_vss die_in1p", static, re.M)
    assert not re.search(r"^xdut vdd ", static, re.M)
    assert subcircuit(decks.model_fixture(), "terda_fixture_model").count("terda_package") == 1


def test_bench_deck_keeps_its_title_and_runs_on_the_corner(tmp_path):
    deck = writer(tmp_path).bench_deck("oip3")
    text = deck.read_text()
    assert text.splitlines()[0] == "* TERDA OIP3, tones at 696 and 702 MHz, path 1 at maximum gain, path 2 powered down"
    assert f".include {tmp_path / 'header.spice'}" in text
    assert "$ROOT" not in text and "benches/bench.inc" not in text
    # the netlist holds terda_bias, so bench.inc's copy of it is left out and the levels above stay
    assert "spice/terda_bias.spice" not in text
    assert "spice/terda_path.spice" in text
    assert "+ terda_fixture\n" in text


def test_bench_deck_of_the_model_takes_the_static_fixture(tmp_path):
    text = writer(tmp_path, PARAMETERS).bench_deck("oip3").read_text()
    assert "+ terda_fixture_static\n" in text
    assert "+ terda_fixture\n" not in text
    assert ".model terda_va terda_path_model" in text


def test_bench_deck_without_its_include_fails(tmp_path, monkeypatch):
    benches = tmp_path / "root" / "benches"
    benches.mkdir(parents=True)
    (benches / "bare.sp").write_text("* a deck without the bench elements\nvdd vdd 0 1\n.end\n")
    monkeypatch.setattr(decks, "ROOT", tmp_path / "root")
    with pytest.raises(ValueError, match="bench.inc"):
        writer(tmp_path).bench_deck("bare")


def test_compression_deck_drives_its_carrier(tmp_path):
    text = writer(tmp_path).compression("sweep", [-30, 2], carrier=500e6).read_text()
    assert "sin(0 0.01 500000000)" in text
    assert text.count("alter vdrive sin = [ 0") == 2
    assert "900meg" not in text and "900000000" not in text


def test_held_drain_deck_holds_the_drains_and_writes_pins_and_current(tmp_path):
    text = writer(tmp_path).held_drain("held", [-30, 4], supply=2.375).read_text()
    assert text.startswith("* TERDA block run, drain current at 900 MHz")
    assert re.search(r"^vsp outp vdd dc 0", text, re.M) and re.search(r"^vsn outn vdd dc 0", text, re.M)
    assert ".param supply=2.375 " in text
    assert "terda_fixture" not in subcircuit_free(text)
    assert text.count("alter vdrive sin = [ 0") == 2
    assert text.count("wrdata held_") == 2 and "vin idiff" in text


def subcircuit_free(text):
    """The deck's own lines, without the bench elements' subcircuits."""
    return re.sub(r"^\.subckt .*?^\.ends.*?$", "", text, flags=re.M | re.S)


def test_held_drain_deck_of_the_model_uses_the_model(tmp_path):
    text = writer(tmp_path, PARAMETERS).held_drain("model_held", [-30]).read_text()
    assert re.search(r"^ndut vdd vdd_logic 0 inp inn outp outn .* terda_va$", text, re.M)
    assert "xdut vdd vdd_logic 0 inp inn" not in text
