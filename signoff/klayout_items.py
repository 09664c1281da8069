# The count of a KLayout DRC report (.lyrdb), read as XML: the items of its <items> section.
# usage: klayout -b -r signoff/klayout_items.py -rd report=R.lyrdb -rd top_cell=TOP
# Prints `items N` and exits 0; or one line naming the report and what is wrong, and exits 1. A report that is
# missing or does not parse, lacks its <categories> or <items> section, names another top cell, or holds an
# element in <items> that is not a whole item (a category the report declares, a cell, a multiplicity of 1 or
# more, values) is never counted: a grep for `<item>` would read such a file as a number.
import sys
import xml.etree.ElementTree as ET


def fail(why):
    print(f"klayout_items: {report}: {why}", file=sys.stderr)
    sys.exit(1)


try:
    root = ET.parse(report).getroot()
except FileNotFoundError:
    fail("no such report (KLayout wrote none)")
except (ET.ParseError, OSError, UnicodeDecodeError) as e:
    fail(f"does not parse as XML ({e})")
if root.tag != "report-database":
    fail(f"its root is <{root.tag}>, not <report-database>")
tops = [t.text or "" for t in root.findall("top-cell")]
if tops != [top_cell]:
    fail(f"its top cell is {tops}, not {top_cell}")
sections = {tag: root.findall(tag) for tag in ("categories", "items")}
for tag, found in sections.items():
    if len(found) != 1:
        fail(f"it holds {len(found)} <{tag}> sections, not one")
# the deck's categories, nested ones by their dotted path as items name them
known = set()


def walk(cats, prefix):
    for c in cats.findall("category"):
        name = c.findtext("name")
        if not name:
            fail("a <category> without a <name>")
        known.add(prefix + name)
        for sub in c.findall("categories"):
            walk(sub, prefix + name + ".")


walk(sections["categories"][0], "")
n = 0
for k, item in enumerate(sections["items"][0]):
    where = f"element {k + 1} of <items>"
    if item.tag != "item":
        fail(f"{where} is <{item.tag}>, not an <item>")
    cat = (item.findtext("category") or "").strip()
    # the category is written quoted when its name holds a dot
    cat = cat[1:-1] if len(cat) >= 2 and cat[0] == cat[-1] == "'" else cat
    if cat not in known:
        fail(f"{where} names category '{cat}', which the report does not declare")
    if not (item.findtext("cell") or "").strip():
        fail(f"{where} ({cat}) names no cell")
    mult = (item.findtext("multiplicity") or "").strip()
    if not mult.isdigit() or int(mult) < 1:
        fail(f"{where} ({cat}) has multiplicity '{mult}', not a whole number of 1 or more")
    if item.find("values") is None:
        fail(f"{where} ({cat}) has no <values>")
    n += 1
print(f"items {n}")
