#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drc_count.py
# Violations of a KLayout DRC report, density rules apart
# ------------------------------------------------------------------------------
"""Count the items of a KLayout report database by kind of rule.

The kit deck's global density and coverage rules judge a whole chip's fill,
so they are counted on their own (density_violations), and every other rule
is counted in drc_violations.
"""

import re
import sys
import xml.etree.ElementTree as ElementTree

DENSITY = re.compile(r"density|coverage", re.IGNORECASE)


def main(argv):
    if len(argv) != 2:
        print("usage: drc_count.py REPORT.lyrdb", file=sys.stderr)
        return 2
    try:
        root = ElementTree.parse(argv[1]).getroot()
    except (OSError, ElementTree.ParseError) as error:
        print(f"drc_count.py: cannot read {argv[1]}: {error}", file=sys.stderr)
        return 1

    kinds = {}
    for category in root.iter("category"):
        name, description = category.findtext("name"), category.findtext("description") or ""
        if name:
            kinds[name] = bool(DENSITY.search(description))
    items = root.find("items")
    if items is None or not kinds:
        print(f"drc_count.py: {argv[1]} has no categories or no items section", file=sys.stderr)
        return 1

    counts = {"drc": 0, "density": 0}
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in kinds:
            print(f"drc_count.py: item of unknown rule '{name}'", file=sys.stderr)
            return 1
        counts["density" if kinds[name] else "drc"] += 1
    print(f"drc_violations = {counts['drc']}")
    print(f"density_violations = {counts['density']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
