import json
import pya

# KLayout runs this with -rd spec=FILE -rd out=FILE, and draws the PCells one at a time.
specs = json.loads(open(spec).read())  # noqa: F821
ly = pya.Layout()
ly.technology_name = "sg13g2"
lib = pya.Library.library_by_name("SG13_dev", "sg13g2")
if lib is None:
    raise SystemExit("the SG13_dev PCell library is not loaded")
for item in specs:
    pc = ly.create_cell(item["pcell"], "SG13_dev", item["params"])
    if pc is None:
        raise SystemExit("no PCell " + item["pcell"])
    # The PCell variant is copied into a static cell of the project's name.
    cell = ly.create_cell(item["name"])
    cell.copy_tree(pc)
ly.cleanup()
ly.write(out)  # noqa: F821
