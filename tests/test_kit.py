import pytest

from schwerpunkt.kit import KitError, kit_root, read_layers, read_rules


def test_rules_come_from_the_kit(kit):
    assert kit.rules.cont_size == pytest.approx(0.16)
    assert kit.rules.gate_length_min == pytest.approx(0.13)
    assert kit.layer("Activ") == (1, 0)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")


def test_unset_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root("ihp-sg13g2")


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(KitError, match="missing"):
        read_rules(tmp_path / "absent.json")


def test_garbled_rule_table_fails(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text('{"techParams": {"Cnt_a": 0.16')
    with pytest.raises(KitError, match="cannot be read"):
        read_rules(path)


def test_rule_left_out_fails(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text('{"techParams": {"Cnt_a": 0.16}}')
    with pytest.raises(KitError, match="SG13G2 layout rules"):
        read_rules(path)


def test_garbled_layers_fail(tmp_path):
    path = tmp_path / "layers.lyp"
    path.write_text("<layer-properties><properties>")
    with pytest.raises(KitError, match="cannot be read"):
        read_layers(path)


def test_layers_without_activ_fail(tmp_path):
    path = tmp_path / "layers.lyp"
    path.write_text("<layer-properties></layer-properties>")
    with pytest.raises(KitError, match="Activ"):
        read_layers(path)


def test_unknown_layer_fails(kit):
    with pytest.raises(KitError, match="Nothing.drawing"):
        kit.layer("Nothing")
