"""Rule table loader and its citations of the kit's decks."""

import functools
import os
import re
from pathlib import Path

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


# Citations of the kit's decks

NOTES = {"klayout": (), "magic": ("cifoutput:", "sky130A.tcl:")}


def deck_paths():
    """Return the KLayout deck and the Magic tech file, or fail the test."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the rule sources cannot be checked against the kit's decks")
    tech = Path(root) / "sky130A" / "libs.tech"
    paths = {"klayout": tech / "klayout" / "drc" / "sky130A_mr.drc",
             "magic": tech / "magic" / "sky130A.tech"}
    for deck, path in paths.items():
        if not path.is_file():
            pytest.fail(f"{deck} deck {path} is missing (PDK_ROOT={root})")
    return paths


def klayout_names(text):
    """Return the first arguments of the deck's .output() calls."""
    # Drop comments, which hold retired checks such as ct.1_a/b
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("#")]
    return set(re.findall(r"""\.output\(\s*["']([^"']+)["']""", "\n".join(lines)))


def magic_names(text):
    """Return the rule names that end the messages of the drc section."""
    lines = [line.rstrip() for line in text.splitlines()]
    start = lines.index("drc")
    end = lines.index("end", start)
    section = "\n".join(lines[start:end])

    # Take the parentheses that close a quoted message
    return set(re.findall(r'\(([^()"]*)\)"', section))


def citation_errors(source, names):
    """Return what is wrong with one source string, given the names of each deck."""
    errors = []

    # Split only before a deck word, since cifoutput wording holds commas
    for citation in re.split(r",\s*(?=(?:klayout|magic) )", source):
        deck, _, name = citation.strip().partition(" ")
        if deck not in names or not name:
            errors.append(f"'{citation}' does not start with a deck word and a name")
        elif name.split()[0] in NOTES[deck]:
            continue
        elif name not in names[deck]:
            errors.append(f"'{citation}': {deck} has no rule named '{name}'")
    return errors


@functools.cache
def deck_names():
    """Read the rule names of both decks once."""
    paths = deck_paths()
    names = {"klayout": klayout_names(paths["klayout"].read_text()),
             "magic": magic_names(paths["magic"].read_text())}
    print(f"read {len(names['klayout'])} klayout and {len(names['magic'])} magic rule names")
    return names


def test_sky130_sources_name_deck_rules(kit):
    names = deck_names()
    errors = []
    for rule in kit.rules.values():
        print(f"checking {rule.name}: {rule.source}")
        errors += [f"{rule.name}: {error}" for error in citation_errors(rule.source, names)]
    assert not errors, "\n".join(errors)


def test_known_citations_pass():
    names = deck_names()
    for source in ("klayout ct.1_a, magic mcon.1", "klayout 791_m1.4, magic met1.4",
                   "magic licon.9 + psdm.5a", "magic cifoutput: layer CONT xpc slots 80 190 520 80 2000 350"):
        print(f"checking {source}")
        assert citation_errors(source, names) == []


@pytest.mark.parametrize("source", ["klayout ct.9z", "magic met1.99",
                                    "klayout ct.1_a, magic ct.1_a", "magic nsd.10b, psd.10b"])
def test_made_up_citation_is_caught(source):
    print(f"checking {source}")
    errors = citation_errors(source, deck_names())
    assert len(errors) == 1 and "has no rule named" in errors[0], errors


@pytest.mark.parametrize("source", ["ct.1_a", "drc ct.1_a", "klayout", "klayout ct.1_a; magic mcon.1",
                                    "calibre m1.4"])
def test_garbled_source_is_caught(source):
    print(f"checking {source}")
    errors = citation_errors(source, deck_names())
    assert errors, f"'{source}' passed"


def test_missing_decks_fail(monkeypatch, tmp_path):
    print("checking with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        deck_paths()

    print(f"checking with PDK_ROOT={tmp_path}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="klayout deck .*sky130A_mr.drc is missing"):
        deck_paths()


def klayout_values(text):
    """Return the figures in um that each .output() message of the deck states, by name."""
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("#")]
    values = {}
    for match in re.finditer(r"""\.output\(\s*["']([^"']+)["']\s*,\s*["']([^"']*)["']""", "\n".join(lines)):
        found = {float(value) for value in re.findall(r"(\d+(?:\.\d+)?)\s*um", match.group(2))}
        values.setdefault(match.group(1), set()).update(found)
    return values


def value_errors(name, value, source, values):
    """Return each klayout citation of a rule whose deck message does not state the rule's value."""
    errors = []
    for citation in re.split(r",\s*(?=(?:klayout|magic) )", source):
        deck, _, cited = citation.strip().partition(" ")
        if deck == "klayout" and not any(abs(value - stated) < 1e-9 for stated in values.get(cited, ())):
            errors.append(f"{name} = {value}: klayout {cited} states {sorted(values.get(cited, ())) or 'no figure'}")
    return errors


def test_klayout_citations_state_the_rule_value(kit):
    values = klayout_values(deck_paths()["klayout"].read_text())
    errors = []
    for rule in kit.rules.values():
        print(f"checking the value of {rule.name} = {rule.value}")
        errors += value_errors(rule.name, rule.value, rule.source, values)
    assert not errors, "\n".join(errors)


@pytest.mark.parametrize("name, value, source", [("ct.1", 0.19, "klayout ct.1_a, magic mcon.1"),
                                                 ("m1.4", 0.06, "klayout 791_m1.4"),
                                                 ("via.1a", 0.15, "klayout ct.1_a")])
def test_wrong_value_behind_a_real_name_is_caught(name, value, source):
    values = klayout_values(deck_paths()["klayout"].read_text())
    errors = value_errors(name, value, source, values)
    print(errors)
    assert len(errors) == 1
