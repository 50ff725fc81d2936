#!/usr/bin/env python3
"""Check capm.10 (capm must not straddle nwell, diff, tap, poly, li or met1) with the kit's older KLayout deck."""
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

RULE = "capm.10"
KIT_DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*)$")
STRING = re.compile(r'"[^"]*"')
NAME = re.compile(r"(?<![.\w])[A-Za-z_]\w*")


class RuleError(Exception):
    pass


def kit_text(path):
    """The DRC script inside a .lydrc macro."""
    try:
        body = ET.parse(path).getroot().find("text")
    except (OSError, ET.ParseError) as error:
        raise RuleError(f"{path}: not a readable KLayout macro ({error})") from error
    if body is None or not body.text:
        raise RuleError(f"{path}: the macro holds no script")
    return body.text


def names(expression):
    return set(NAME.findall(STRING.sub("", expression)))


def build_deck(text):
    """A deck of the kit's capm.10 lines and the layer definitions they need, in the kit's own order."""
    lines = text.splitlines()
    rules = [n for n, line in enumerate(lines) if re.search(rf'\.output\(\s*"{re.escape(RULE)}"', line)]
    if not rules:
        raise RuleError(f"the kit deck has no {RULE} lines")

    defined = {}
    for n, line in enumerate(lines):
        match = ASSIGNMENT.match(line)
        if match and match.group(1) not in defined:
            defined[match.group(1)] = n

    # layer definitions, and the wildcards they read
    wanted, pending = set(), set().union(*(names(lines[n]) for n in rules))
    while pending:
        name = pending.pop()
        if name in defined and defined[name] not in wanted:
            wanted.add(defined[name])
            pending |= names(ASSIGNMENT.match(lines[defined[name]]).group(2))

    modes = [line.strip() for line in lines if line.strip() in ("deep", "flat")]
    head = ["source($input)", f'report("{RULE}", $report)', *modes[:1], "threads(1)"]
    return "\n".join(head + [lines[n].strip() for n in sorted(wanted)] + [lines[n].strip() for n in rules]) + "\n"


def count_errors(report):
    """Items of the rule's category in a KLayout report database (lyrdb)."""
    try:
        root = ET.parse(report).getroot()
    except FileNotFoundError as error:
        raise RuleError(f"no report at {report}") from error
    except (OSError, ET.ParseError) as error:
        raise RuleError(f"{report}: unreadable report ({error})") from error
    if root.tag != "report-database":
        raise RuleError(f"{report}: not a KLayout report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise RuleError(f"{report}: no categories or no items section")
    if RULE not in [(one.findtext("name") or "").strip() for one in categories.findall("category")]:
        raise RuleError(f"{report}: no {RULE} category")

    count = 0
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise RuleError(f"{report}: an item without a category")
        if category.strip().strip("'") == RULE:
            count += 1
    return count


def run(gds, report, kit_deck=KIT_DECK):
    deck_text = build_deck(kit_text(kit_deck))

    # klayout reads relative names from the deck's folder, so every path goes in whole
    gds, report = Path(gds).resolve(), Path(report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    deck = report.with_suffix(".drc")
    deck.write_text(deck_text)

    # a report left by an earlier run must never be read as this run's
    report.unlink(missing_ok=True)
    result = subprocess.run(["klayout", "-b", "-rd", f"input={gds}", "-rd", f"report={report}", "-r", str(deck)],
                            capture_output=True, text=True, timeout=600)
    if result.returncode:
        raise RuleError(f"klayout failed ({result.returncode}): {(result.stderr or result.stdout).strip()[-2000:]}")
    return count_errors(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--report", help="lyrdb to write (default build/capm_rule/CELL.lyrdb)")
    parser.add_argument("--kit-deck", default=str(KIT_DECK))
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"capm_rule: no GDS at {args.gds}", file=sys.stderr)
        return 2
    report = args.report or os.path.join("build", "capm_rule", Path(args.gds).stem + ".lyrdb")
    try:
        errors = run(args.gds, report, args.kit_deck)
    except RuleError as error:
        print(f"capm_rule: {error}", file=sys.stderr)
        return 2
    print(f"{RULE} errors = {errors}")
    print(f"report: {report}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
