import json
import os
import sys

import klayout.db as db

RULE_TABLE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")

# metal, layer and the name of its rules in the kit's table
METALS = [("Metal1", (8, 0), "M1"), ("Metal2", (10, 0), "Mn"), ("Metal3", (30, 0), "Mn"), ("Metal4", (50, 0), "Mn"),
          ("Metal5", (67, 0), "Mn")]


def rules(table):
    """Space, width and parallel run (um) of rules e and f for each metal, from the kit's table."""
    values = table["drc_rules"]
    found = []
    for metal, layer, prefix in METALS:
        for rule in ("e", "f"):
            key = f"{prefix}_{rule}"
            found.append((f"{metal}.{rule}", layer, float(values[key]), float(values[key + "_w"]), float(values[key + "_cr"])))
    return found


def facing(edge, other, space, run):
    """Whether edge faces other closer than space over a parallel run longer than run (both in database units)."""
    pairs = db.Edges(edge).separation_check(db.Edges(other), space, False, db.Metrics.Euclidian, None, run + 1, None)
    return not pairs.is_empty()


def violations(layout, cell, rule):
    """Edge pairs closer than the rule's space where at least one side is the edge of a line wider than its width.
    The space check is shielded as usual, and the width is tested on each side alone, so two wide lines count too."""
    _, (number, datatype), space, width, run = rule
    unit = layout.dbu
    space, width, run = round(space / unit), round(width / unit), round(run / unit)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    wide_edges = metal.sized(-width // 2).sized(width // 2).edges()
    found = []
    for pair in metal.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None).each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(facing(part, other, space, run) for part in (db.Edges(edge) & wide_edges).each()):
                found.append(pair)
                break
    return found


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: wide_metal_space.py GDS TOPCELL")
    path, top = arguments
    if not os.path.isfile(path):
        sys.exit(f"no layout at {path}")
    table_path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULE_TABLE)
    if not os.path.isfile(table_path):
        sys.exit(f"no rule table at {table_path}")
    with open(table_path) as stream:
        table = json.load(stream)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"unreadable layout {path}: {error}")
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"no cell {top} in {path}")

    count = 0
    for rule in rules(table):
        found = violations(layout, cell, rule)
        count += len(found)
        print(f"{rule[0]}: {len(found)} at spaces under {rule[2]} um beside lines wider than {rule[3]} um")
        for pair in found:
            box = pair.bbox()
            print(f"  {pair.distance() * layout.dbu:.3f} um at ({box.center().x * layout.dbu:.2f}, {box.center().y * layout.dbu:.2f})")
    print(f"wide metal space: {count} violations")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
