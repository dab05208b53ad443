# One cmim unit from the kit's PCell, for Magic to read as a fixed cell.
# klayout -zz -rd side=67.22 -rd name=mim_67p22 -rd out=FILE -r layout/cmim_unit.py
import pya

side = float(side)
layout = pya.Layout()
layout.dbu = 0.001
pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
if pcell is None:
    raise SystemExit("the SG13_dev library has no cmim PCell")

# Copy the variant into a plain cell of our own name, without PCell context.
unit = layout.create_cell(name)
unit.copy_tree(pcell)
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.add_cell(unit.cell_index())
layout.write(out, options)
