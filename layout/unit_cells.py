# Unit cells for the front-end core

import pya

output = globals().get("output", "build/layout/fe_core_units.gds")
names = ["mirror_w", "mirror_l", "ncascode_w", "ncascode_l", "signal_w", "signal_l",
         "pcascode_w", "pcascode_l", "res_w", "res_l", "tap_l", "ntap_row_w",
         "ptap_row_w"]
sizes = {name: globals()[name] for name in names}
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("no SG13_dev library: set KLAYOUT_PATH to the kit's klayout folder")
layout = pya.Layout()
layout.dbu = 0.001

units = [
    ("fe_nmos_mirror", "nmosHV", {"w": sizes["mirror_w"], "l": sizes["mirror_l"], "ng": "1"}),
    ("fe_nmos_cascode", "nmosHV", {"w": sizes["ncascode_w"], "l": sizes["ncascode_l"], "ng": "1"}),
    ("fe_pmos_signal", "pmosHV", {"w": sizes["signal_w"], "l": sizes["signal_l"], "ng": "1"}),
    ("fe_pmos_cascode", "pmosHV", {"w": sizes["pcascode_w"], "l": sizes["pcascode_l"], "ng": "1"}),
    ("fe_rppd_unit", "rppd", {"w": sizes["res_w"], "l": sizes["res_l"], "b": "0"}),
    ("fe_ptap", "ptap1", {"w": "1u", "l": sizes["tap_l"]}),
    ("fe_ptap_row", "ptap1", {"w": sizes["ptap_row_w"], "l": "1u"}),
    ("fe_ntap_row", "ntap1", {"w": sizes["ntap_row_w"], "l": "1u"}),
]

# Draw each PCell one at a time and freeze it under its own name
for name, pcell, params in units:
    print(f"unit {name}: {pcell} {params}", flush=True)
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"no PCell {pcell} in SG13_dev")
    frozen = layout.create_cell(name)
    frozen.copy_tree(variant)
    layout.delete_cell(variant.cell_index())

# Keep only the frozen cells
for index in [c.cell_index() for c in layout.each_cell() if not c.name.startswith("fe_")]:
    if layout.is_valid_cell_index(index):
        layout.delete_cell(index)
layout.write(output)
for cell in layout.each_cell():
    box = cell.dbbox()
    print(f"{cell.name}: {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
