"""Rule table loader."""

import pytest

from hingecells import kits
from hingecells.kits import KitError

SMALL = '''
kit = "sky130"
grid = 0.005
dbu = 0.001
[devices]
nfet = "sky130_fd_pr__nfet_01v8"
res_xhigh_po_widths = [0.35]
[layers]
poly = [66, 20]
[rules]
"poly.1a" = { value = 0.15, source = "klayout poly.1a" }
'''


def write(tmp_path, text):
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    return path


def test_sky130_loads_every_drawn_layer(kit):
    for name in ("diff", "tap", "nwell", "poly", "nsdm", "psdm", "npc", "licon", "li1", "mcon",
                 "met1", "via", "met2", "urpm", "poly_res", "met1_pin", "met1_label", "li1_label"):
        entry = kit.layer(name)
        assert 0 <= entry.layer < 256 and 0 <= entry.datatype < 256
    assert kit.layer("poly") == kits.Layer("poly", 66, 20)
    assert kit.layer("urpm") == kits.Layer("urpm", 79, 20)
    assert kit.layer("poly_res") == kits.Layer("poly_res", 66, 13)


def test_sky130_rules_name_their_source(kit):
    assert kit.rule("poly.8") == pytest.approx(0.13)
    assert kit.rule("licon.11") == pytest.approx(0.055)
    assert kit.rule("psdm.1") == pytest.approx(0.38)
    for rule in kit.rules.values():
        assert rule.source.split()[0] in ("klayout", "magic"), rule


def test_small_table_loads(tmp_path):
    kit = kits.load_file(write(tmp_path, SMALL))
    assert kit.rule("poly.1a") == 0.15
    assert kit.resistor_widths == (0.35,)


def test_missing_file_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        kits.load_file(tmp_path / "absent.toml")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="no rule table for kit 'nokit'"):
        kits.load("nokit")


def test_unreadable_toml_fails(tmp_path):
    with pytest.raises(KitError, match="not readable TOML"):
        kits.load_file(write(tmp_path, SMALL.replace('grid = 0.005', 'grid = = 0.005')))


@pytest.mark.parametrize("value", ['"0.15"', "-0.15", "0", "true", "nan"])
def test_garbled_rule_value_fails(tmp_path, value):
    with pytest.raises(KitError, match="poly.1a"):
        kits.load_file(write(tmp_path, SMALL.replace("value = 0.15", f"value = {value}")))


def test_rule_off_grid_fails(tmp_path):
    with pytest.raises(KitError, match="off the 0.005 um grid"):
        kits.load_file(write(tmp_path, SMALL.replace("value = 0.15", "value = 0.152")))


def test_rule_without_source_fails(tmp_path):
    with pytest.raises(KitError, match="needs a value and a source"):
        kits.load_file(write(tmp_path, SMALL.replace(', source = "klayout poly.1a"', "")))


@pytest.mark.parametrize("entry", ["[66]", "[66, 300]", '["66", 20]', "66"])
def test_garbled_layer_fails(tmp_path, entry):
    with pytest.raises(KitError, match="layer 'poly'"):
        kits.load_file(write(tmp_path, SMALL.replace("poly = [66, 20]", f"poly = {entry}")))


def test_missing_section_fails(tmp_path):
    with pytest.raises(KitError, match="missing 'rules'"):
        kits.load_file(write(tmp_path, SMALL.split("[rules]")[0]))


def test_unknown_rule_and_layer_fail(kit):
    with pytest.raises(KitError, match="no rule 'poly.99'"):
        kit.rule("poly.99")
    with pytest.raises(KitError, match="no layer 'met9'"):
        kit.layer("met9")
