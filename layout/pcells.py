import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

DEVICES = {
    "dev_input": ("nmos", {"w": "80u", "l": "0.13u", "ng": "40"}),
    "dev_cascode": ("nmos", {"w": "40u", "l": "0.13u", "ng": "20"}),
    "dev_switch": ("nmos", {"w": "20u", "l": "0.13u", "ng": "10"}),
    "dev_varactor": ("pmos", {"w": "210u", "l": "0.5u", "ng": "42"}),
    "dev_cgs": ("cmim", {"w": "17.1u", "l": "17.1u"}),
    "dev_cfix": ("cmim", {"w": "25.65u", "l": "25.65u"}),
    "dev_cunit": ("cmim", {"w": "8.6u", "l": "8.6u"}),
    "dev_rgate": ("rppd", {"w": "0.5u", "l": "40u"}),
    "dev_rbank": ("rhigh", {"w": "0.5u", "l": "50u"}),
    "dev_ptap_row": ("ptap1", {"w": "86u", "l": "1u"}),
    "dev_ptap_unit": ("ptap1", {"w": "1u", "l": "1u"}),
    "dev_ntap_row": ("ntap1", {"w": "78u", "l": "1u"}),
}


def write(name, pcell, params, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", params)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(os.path.join(folder, name + ".gds"), options)


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    for name, (pcell, params) in DEVICES.items():
        write(name, pcell, params, folder)


if __name__ == "__main__":
    main()
