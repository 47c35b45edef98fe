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


def test_compression_deck_drives_its_carrier(tmp_path):
    text = writer(tmp_path).compression("sweep", [-30, 2], carrier=500e6).read_text()
    assert "sin(0 0.01 500000000)" in text
    assert text.count("alter vdrive sin = [ 0") == 2
    assert "900meg" not in text and "900000000" not in text


def test_model_path_keeps_the_passives_and_drops_the_transistor_blocks():
    path = decks.model_path()
    assert path.splitlines()[0] == ".subckt terda_path_model vdd vdd_logic vss inp inn outp outn iref pd g1 g2 g3 g4"
    assert re.search(r"^npath vdd vdd_logic vss inp inn outp outn iref pd g1 g2 g3 g4 terda_va$", path, re.M)
    assert "cparasitic" in path
    for block in ("terda_input", "terda_bias", "terda_vc", "terda_core"):
        assert block not in path


def test_model_macro_keeps_the_snubber():
    macro = decks.model_analog()
    assert len(re.findall(r"^xpath[12] .* terda_path_model$", macro, re.M)) == 2
    assert re.search(r"^xdamp outp outn vdd vss terda_damp$", macro, re.M)


def test_model_path_without_a_modelled_block_fails(tmp_path, monkeypatch):
    source = tmp_path / "terda_path.spice"
    source.write_text(
        ".subckt terda_path vdd vdd_logic vss inp inn outp outn iref pd g1 g2 g3 g4\n"
        "xinput inp inn gp gn vss terda_input\n.ends terda_path\n"
    )
    monkeypatch.setattr(decks, "PATH", source)
    with pytest.raises(ValueError, match="lacks terda_bias"):
        decks.model_path()


def test_model_macro_has_both_paths_as_models():
    analog = subcircuit(decks.model_analog(), "terda_analog_model")
    assert analog.count("terda_path_model") == 2
    assert not re.search(r"terda_path$", analog, re.M)


def test_packaged_held_deck_holds_the_drain_wires_and_reads_the_die(tmp_path):
    text = writer(tmp_path).held_package("package", [-30, 4], supply=2.375).read_text()
    own = subcircuit_free(text)
    assert text.startswith("* TERDA block run behind the package")
    assert re.search(r"^vsp outp vdd dc 0$", own, re.M) and re.search(r"^vsn outn vdd dc 0$", own, re.M)
    assert "+ terda_package" in own and "+ terda_analog\n" in own
    assert ".param supply=2.375 " in text
    assert "let vin = v(die_in1p) - v(die_in1n)" in text
    assert "let icommon = -(i(vsp) + i(vsn))" in text
    assert text.count("alter vdrive sin = [ 0") == 2
    # path 2 is held down by its pd, with its bits low
    assert re.search(r"^xlpd2 hi pd2_in ", own, re.M) and re.search(r"^xl21 lo g2_1 ", own, re.M)


def test_packaged_held_deck_of_the_model_uses_the_model_macro(tmp_path):
    own = subcircuit_free(writer(tmp_path, PARAMETERS).held_package("model_package", [-30]).read_text())
    assert "+ terda_analog_model\n" in own
    assert "sg13g2" not in own and "terda_logic" not in own


def test_knee_deck_sweeps_both_drains_at_each_reference(tmp_path):
    text = writer(tmp_path).knee("knee", [0.0, 233e-6], 0.1, 2.5, 0.05).read_text()
    own = subcircuit_free(text)
    assert re.search(r"^vsp outp drains dc 0$", own, re.M) and re.search(r"^vsn outn drains dc 0$", own, re.M)
    assert text.count("dc vdrain 0.1 2.5 0.05") == 2
    assert "alterparam iref_extra=0.000233" in text and "iextra 0 iref1 dc {iref_extra}" in text
    assert "let drain = (v(die_outp) + v(die_outn)) / 2 - v(die_vss)" in text


def test_two_tone_deck_saves_from_before_its_record(tmp_path):
    text = writer(tmp_path).two_tone("two", (696e6, 702e6), 0.1, 40e-9, 1e-6 / 6).read_text()
    assert "sin(0 0.1 696000000)" in text and "sin(0 0.1 702000000)" in text
    match = re.search(r"^tran 1e-11 (\S+) (\S+)$", text, re.M)
    assert float(match.group(1)) == pytest.approx(40e-9 + 1e-6 / 6)
    assert float(match.group(2)) < 40e-9
    assert "+ terda_fixture\n" in text
    assert "+ terda_fixture_static\n" in writer(tmp_path, PARAMETERS).two_tone("two", (696e6, 702e6), 0.1, 40e-9, 1e-6 / 6).read_text()


def test_common_mode_deck_drives_both_pins_together(tmp_path):
    text = writer(tmp_path).ac_common("common", 1.8e9).read_text()
    assert re.search(r"^vcp inp 0 dc 0 ac 1$", text, re.M) and re.search(r"^vcn inn 0 dc 0 ac 1$", text, re.M)
    assert "ac lin 1 1.8e+09 1.8e+09" in text
    assert "let y = -(i(vcp) + i(vcn))" in text


def subcircuit_free(text):
    """The deck's own lines, without the bench elements' subcircuits."""
    return re.sub(r"^\.subckt .*?^\.ends.*?$", "", text, flags=re.M | re.S)


def test_package_pins_follow_the_package_of_the_bench_elements():
    text = decks.BENCH_ELEMENTS.read_text()
    match = re.search(r"^\.subckt terda_package (.*?)\n(?!\+)", text, re.M | re.S)
    pins = match.group(1).replace("\n+", " ").split()
    ours = decks.PACKAGE_PINS.replace("\n+", " ").split()
    die = decks.DIE_PINS.replace("\n+", " ").split()
    assert len(ours) == len(pins)
    assert pins[-len(die):] == die
