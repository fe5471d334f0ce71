"""Bazring logic flow: counts the kit DRC's violations (flow/run.sh).

  python3 flow/drc_count.py FULL.lyrdb DENSITY.log
FULL.lyrdb is run_drc.py's merged result database (main tables, antenna,
density and maximal decks); DENSITY.log is the density deck's own log, whose
"Executing rule NAME" lines name the density rules it ran. Prints
drc_violations (every item of the database), density_violations (the items
of density rules) and one line "drc_rule_NAME = count" for each rule with
items (NAME with its dots made underscores). Exits non-zero if the log names no rule or the database
can't be read.
"""
import collections
import re
import sys

import klayout.rdb as rdb

db_path, log_path = sys.argv[1], sys.argv[2]
with open(log_path) as f:
    density_rules = set(re.findall(r"Executing rule (\S+)", f.read()))
if not density_rules:
    sys.exit(f"drc_count.py: {log_path} names no density rule")

r = rdb.ReportDatabase("")
r.load(db_path)
count = collections.Counter()
for item in r.each_item():
    count[r.category_by_id(item.category_id()).name().strip("'")] += 1
total = sum(count.values())
density = {k: v for k, v in count.items() if k in density_rules}
for name, n in sorted(count.items()):
    print(f"drc_rule_{re.sub(r'[^A-Za-z0-9]', '_', name)} = {n}")
print(f"density_violations = {sum(density.values())}")
print(f"drc_violations = {total}")
