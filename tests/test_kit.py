import pytest

from gumwood.kit import RULES, Kit, KitError


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="kit nokit is not installed"):
        Kit("nokit")


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_layers_come_from_the_kit():
    kit = Kit()
    assert kit.layer("Activ.drawing") == (1, 0)
    assert kit.layer("EmWind.drawing") == (33, 0)
    assert kit.layer("Metal1.text") == (8, 25)


def test_every_rule_has_a_value():
    kit = Kit()
    assert set(kit.rules) == set(RULES)
    assert kit.rule("pSD.b") == 310
    assert kit.rule("V1.a") == 190


def test_area_rules_stay_in_um2():
    kit = Kit()
    assert kit.rule("Mn.d") == 0.144
    assert kit.rule("Mn.c") == 5
