# Splitter unit device from the kit's PCell
#
# Run as: klayout -zz -rd length=5u -rd width=10u -rd output=FILE -r layout/unit_device.py
# with KLAYOUT_PATH pointing at the kit's klayout folder, so that the SG13_dev library loads.
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("the SG13_dev PCell library did not load; check KLAYOUT_PATH")

# draw one PMOS unit and write it flat
variant = layout.create_cell("pmos", "SG13_dev", {"w": width, "l": length, "ng": "1"})
unit = layout.create_cell("unit")
unit.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
unit.flatten(True)
layout.write(output)
print(f"unit_device: {width} by {length} PMOS in {output}, box {unit.dbbox()}")
