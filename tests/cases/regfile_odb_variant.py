import sys

import odb

ACTIONS = ("remove", "keep_one", "unplace", "unplace_one", "remove_port")

source, out, *steps = sys.argv[sys.argv.index("--") + 1:] if "--" in sys.argv else sys.argv[1:]
if not steps or len(steps) % 2 or any(action not in ACTIONS for action in steps[::2]):
    sys.exit(f"regfile_odb_variant: give SOURCE OUT and pairs of ACTION NAME, ACTION one of {', '.join(ACTIONS)}")

database = odb.dbDatabase.create()
odb.read_db(database, source)
block = database.getChip().getBlock()

for action, name in zip(steps[::2], steps[1::2]):
    if action == "remove_port":
        terms = [term for term in block.getBTerms() if term.getName() == name or term.getName().startswith(name + "[")]
        if not terms:
            sys.exit(f"regfile_odb_variant: the block has no port {name}")
        for term in terms:
            odb.dbBTerm.destroy(term)
        continue

    instances = [instance for instance in block.getInsts() if instance.getMaster().getName() == name]
    if not instances:
        sys.exit(f"regfile_odb_variant: the block has no {name}")
    if action == "keep_one":
        instances = instances[1:]
    if action == "unplace_one":
        instances = instances[:1]
    for instance in instances:
        # dbInst.destroy stops with ODB-0362 on a dont_touch instance.
        instance.setDoNotTouch(False)
        if action.startswith("unplace"):
            instance.setPlacementStatus("UNPLACED")
        else:
            odb.dbInst.destroy(instance)

odb.write_db(database, out)
