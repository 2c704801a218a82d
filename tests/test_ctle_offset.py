import importlib.util
import os

import pytest

from nyanza import sim

SPEC = importlib.util.spec_from_file_location("ctle_offset", sim.ROOT / "benches" / "ctle_offset.py")
ctle_offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctle_offset)


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/kit"))


def test_header_takes_each_corner_section_as_its_mismatch_variant():
    text = ctle_offset.header("ss", 7)
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"):
        assert f" {section}\n" in text
    assert "cornerMOSlv.lib mos_ss_mismatch" in text and "cornerMOShv.lib mos_ss_mismatch" in text
    assert "dio_ss\n" in text
    assert ".option seed=7\n" in text
    assert ".temp 105\n" in text and ".param vcc=2.375\n" in text


def test_typical_corner_takes_the_typical_passives_and_diodes():
    text = ctle_offset.header("tt", 1)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt"):
        assert f" {section}\n" in text


def test_deck_prints_every_figure_the_runner_reads():
    deck = ctle_offset.DECK.read_text()
    for name in ctle_offset.FIGURES:
        assert f'echo "{name} = $&{name}"' in deck
