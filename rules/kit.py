import json
import os

import klayout.db as db


class Undecided(Exception):
    pass


# KIT FILES
def kit_path(*parts):
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", *parts)
    if not os.path.isfile(path):
        raise Undecided(f"no kit file {path}")
    return path


def rule_values():
    path = kit_path("drc", "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as stream:
            return json.load(stream)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise Undecided(f"cannot read the kit's rule values {path}: {problem}")


# LAYOUT
def read_cell(path, cell_name):
    if not os.path.isfile(path):
        raise Undecided(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise Undecided(f"cannot read {path}: {problem}")
    if not layout.has_cell(cell_name):
        raise Undecided(f"no cell {cell_name} in {path}")
    return layout, layout.cell(cell_name)
