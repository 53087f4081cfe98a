"""DRC rule table tests"""

import json
import re
import shutil

import pytest

from icduo import rules


@pytest.fixture(scope="module")
def kit():
    return rules.load()


@pytest.fixture
def copies(tmp_path):
    default, tech = rules.table_paths()
    default_copy = tmp_path / "default.json"
    tech_copy = tmp_path / "tech.json"
    shutil.copyfile(default, default_copy)
    shutil.copyfile(tech, tech_copy)
    return default_copy, tech_copy


def edit(path, **changes):
    data = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del data["drc_rules"][key]
        else:
            data["drc_rules"][key] = value
    path.write_text(json.dumps(data))


def load_copies(copies, **options):
    default, tech = copies
    return rules.load(default=default, tech=tech, **options)


# Real kit

def test_kit_loads(kit):
    print(f"kit tables: {kit.sources[0]} and {kit.sources[1]}")
    print(f"Gat_a {kit['Gat_a']}, Cnt_a {kit['Cnt_a']}, grid {kit.grid}")
    assert kit["Gat_a"] == 0.13
    assert kit["Cnt_a"] == 0.16
    assert kit.grid == 0.005
    assert set(kit.values) == set(rules.NEEDED)


def test_rule_not_loaded(kit):
    print("asking for Gat_g, which was not loaded")
    with pytest.raises(rules.RuleError, match="Gat_g"):
        kit["Gat_g"]


def test_missing_kit():
    print("loading the made-up kit nokit")
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.load(kit="nokit")
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.table_paths(kit="nokit")


# Merging the two tables

def test_rule_missing_from_both(copies):
    default, tech = copies
    print("deleting Cnt_f from both tables")
    edit(default, Cnt_f=None)
    edit(tech, Cnt_f=None)
    with pytest.raises(rules.RuleError) as caught:
        load_copies(copies)
    print(f"  {caught.value}")
    assert "Cnt_f" in str(caught.value)
    assert str(default) in str(caught.value)
    assert str(tech) in str(caught.value)


@pytest.mark.parametrize("key", ["Mn_a", "Mn_b", "Mn_c", "Mn_d", "Mn_e", "Mn_e_w",
                                 "V1_a", "V1_b", "V1_c", "V1_c1", "Vn_c1"])
def test_metal2_rule_missing(copies, key):
    default, tech = copies
    print(f"deleting the Metal2 or Via1 rule {key} from both tables")
    edit(default, **{key: None})
    edit(tech, **{key: None})
    with pytest.raises(rules.RuleError, match=rf"rule {key} is in neither"):
        load_copies(copies)


def test_metal2_rules_of_kit(kit):
    print(f"Metal2 width {kit['Mn_a']} and space {kit['Mn_b']}, Via1 {kit['V1_a']} at {kit['V1_b']} spacing")
    assert (kit["Mn_a"], kit["Mn_b"], kit["V1_a"], kit["V1_b"]) == (0.2, 0.21, 0.19, 0.22)


def test_rule_only_in_tech(copies):
    default, tech = copies
    print("deleting Cnt_f from the default table, tech table holds 0.12")
    edit(default, Cnt_f=None)
    edit(tech, Cnt_f=0.12)
    assert load_copies(copies)["Cnt_f"] == 0.12


def test_rule_only_in_default(copies):
    default, tech = copies
    print("deleting Cnt_f from the tech table, default table holds 0.115")
    edit(default, Cnt_f=0.115)
    edit(tech, Cnt_f=None)
    assert load_copies(copies)["Cnt_f"] == 0.115


def test_default_wins(copies):
    default, tech = copies
    print("Gat_a is 0.14 in the default table and 0.15 in the tech table")
    edit(default, Gat_a=0.14)
    edit(tech, Gat_a=0.15)
    assert load_copies(copies)["Gat_a"] == 0.14


def test_key_renamed_in_deck(copies):
    print("asking for Gat_renamed, which both tables hold but no deck file names")
    edit(copies[0], Gat_renamed=0.2)
    edit(copies[1], Gat_renamed=0.2)
    with pytest.raises(rules.RuleError, match="Gat_renamed"):
        load_copies(copies, needed=rules.NEEDED + ("Gat_renamed",))


# Broken tables

@pytest.mark.parametrize("which", [0, 1], ids=["default", "tech"])
def test_bad_json(copies, which):
    path = copies[which]
    print(f"truncating {path.name}")
    path.write_text(path.read_text()[:200])
    with pytest.raises(rules.RuleError, match=re.escape(str(path))):
        load_copies(copies)


@pytest.mark.parametrize("which", [0, 1], ids=["default", "tech"])
def test_missing_file(copies, which):
    path = copies[which]
    print(f"removing {path.name}")
    path.unlink()
    with pytest.raises(rules.RuleError, match=re.escape(str(path))):
        load_copies(copies)


def test_no_rules_object(copies):
    path = copies[1]
    print(f"writing {path.name} without a drc_rules object")
    path.write_text(json.dumps({"techParams": {}}))
    with pytest.raises(rules.RuleError, match=re.escape(str(path))):
        load_copies(copies)


@pytest.mark.parametrize("value", ["wide", -0.16, 0.0, True, float("nan")],
                         ids=["text", "negative", "zero", "bool", "nan"])
def test_bad_value(copies, value):
    print(f"setting M1_a to {value!r} in both tables")
    edit(copies[0], M1_a=value)
    edit(copies[1], M1_a=value)
    with pytest.raises(rules.RuleError) as caught:
        load_copies(copies)
    print(f"  {caught.value}")
    assert "M1_a" in str(caught.value)
    assert repr(value) in str(caught.value)


# Grid snapping

@pytest.mark.parametrize("um, nearest, up", [
    (0.5051, 505, 510),
    (0.5049, 505, 505),
    (0.13 + 2 * 0.11 + 0.16, 510, 510),
    (0.1 + 0.2, 300, 300),
    (3 * 0.07, 210, 210),
    (1.15 + 3 * 0.05, 1300, 1300),
], ids=["past", "under", "sum", "noise_up", "noise_up2", "noise_down"])
def test_snap(kit, um, nearest, up):
    print(f"{um!r} um: dbu {kit.dbu(um)}, dbu_up {kit.dbu_up(um)}, snap {kit.snap(um)}")
    assert kit.dbu(um) == nearest
    assert kit.dbu_up(um) == up
    assert kit.snap(um) == nearest / 1000
