# study/rc/drc/rules.py: the categories of a KLayout DRC report (.lyrdb) with their item counts, one `rule N` a line
# (signoff/klayout_items.py counts them; this names them). usage: klayout -b -r rules.py -rd report=R.lyrdb
import collections
import xml.etree.ElementTree as ET

root = ET.parse(report).getroot()
n = collections.Counter()
for item in root.find("items"):
    cat = (item.findtext("category") or "").strip().strip("'")
    n[cat] += int(item.findtext("multiplicity") or "1")
for cat, k in sorted(n.items()):
    print(f"{cat} {k}")
