"""DRC rule values"""

import json
import math
import os
import re
from pathlib import Path


class RuleError(Exception):
    pass


NEEDED = (
    "grid",
    "Act_a", "Act_b", "Act_c",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "Act_d", "Gat_e",
    "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "M1_e_w", "M1_e_cr",
    "pSD_a", "pSD_b", "pSD_c", "pSD_d", "pSD_i", "pSD_j",
    "NW_a", "NW_b", "NW_c", "NW_d", "NW_e",
    "Mn_a", "Mn_b", "Mn_c", "Mn_d", "Mn_e", "Mn_e_w",
    "V1_a", "V1_b", "V1_c", "V1_c1", "Vn_c1",
)

DECK_FOLDER = Path("libs.tech/klayout/tech/drc/rule_decks")
DEFAULT_TABLE = DECK_FOLDER / "sg13g2_tech_default.json"
TECH_TABLE = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")

# Allow for float noise when a length is divided into grid steps
STEP_SLACK = 1e-6


def kit_folder(pdk_root=None, kit="ihp-sg13g2"):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RuleError("PDK_ROOT is not set")
    folder = Path(pdk_root) / kit
    if not folder.is_dir():
        raise RuleError(f"kit folder {folder} does not exist")
    return folder


def table_paths(pdk_root=None, kit="ihp-sg13g2"):
    folder = kit_folder(pdk_root, kit)
    return folder / DEFAULT_TABLE, folder / TECH_TABLE


def read_table(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"cannot read rule table {path}: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"rule table {path} is not valid JSON: {error}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise RuleError(f"rule table {path} has no drc_rules object")
    return rules


def deck_words(folder):
    if not folder.is_dir():
        raise RuleError(f"deck rule folder {folder} does not exist")
    words = set()
    for path in folder.rglob("*"):
        if path.is_file():
            words.update(re.findall(r"\w+", path.read_text(encoding="utf-8", errors="replace")))
    return words


def is_positive(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    return math.isfinite(value) and value > 0


def load(pdk_root=None, kit="ihp-sg13g2", needed=NEEDED, default=None, tech=None):
    # Find the kit and its tables
    folder = kit_folder(pdk_root, kit)
    default = Path(default) if default else folder / DEFAULT_TABLE
    tech = Path(tech) if tech else folder / TECH_TABLE
    keys = list(needed) if "grid" in needed else ["grid", *needed]

    # Merge the way the deck does, default table last
    merged = {**read_table(tech), **read_table(default)}

    # Pick the needed rules
    values = {}
    for key in keys:
        if key not in merged:
            raise RuleError(f"rule {key} is in neither {default} nor {tech}")
        value = merged[key]
        if not is_positive(value):
            raise RuleError(f"rule {key} has value {value!r}, which is not a positive number")
        values[key] = float(value)

    # Check every key is still spelt this way in the deck
    words = deck_words(folder / DECK_FOLDER)
    for key in keys:
        if key not in words:
            raise RuleError(
                f"rule {key} is not named in any file under {folder / DECK_FOLDER}, "
                "so the deck may have renamed it")

    return RuleTable(values, (default, tech))


class RuleTable:
    def __init__(self, values, sources):
        self.values = dict(values)
        self.sources = tuple(sources)
        self.grid = self.values["grid"]

        # Keep the grid as a whole number of nanometres
        self.grid_nm = round(self.grid * 1000)
        if self.grid_nm < 1 or abs(self.grid_nm - self.grid * 1000) > STEP_SLACK:
            raise RuleError(f"rule grid has value {self.grid!r}, which is not a whole number of nm")

    def __getitem__(self, key):
        try:
            return self.values[key]
        except KeyError:
            raise RuleError(f"rule {key} was not loaded") from None

    def __repr__(self):
        return f"RuleTable({len(self.values)} rules from {self.sources[0]} and {self.sources[1]})"

    def steps(self, um):
        return um * 1000 / self.grid_nm

    def dbu(self, um):
        return math.floor(self.steps(um) + 0.5 + STEP_SLACK) * self.grid_nm

    def dbu_up(self, um):
        return math.ceil(self.steps(um) - STEP_SLACK) * self.grid_nm

    def snap(self, um):
        return self.dbu(um) / 1000
