"""hdl21 generators of the slice's cells, run in .venv-hdl21: python generators/wurx_cells.py DESIGN FOLDER [CELL ...]"""
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21.primitives import primitives

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from wurx import netlist  # noqa: E402

KIT = {
    "sky130_fd_pr__nfet_01v8_lvt": (primitives.NMOS_1p8V_LOW, sky130.Sky130MosParams),
    "sky130_fd_pr__pfet_01v8_lvt": (primitives.PMOS_1p8V_LOW, sky130.Sky130MosParams),
    "sky130_fd_pr__res_xhigh_po_0p35": (primitives.PM_PREC_0p35, sky130.Sky130PrecResParams),
    "sky130_fd_pr__cap_mim_m3_1": (primitives.MIM_M3, sky130.Sky130MimParams),
}
PORTS = {"input": h.Input, "output": h.Output}


def kit_instance(device):
    if device.model not in KIT:
        raise netlist.NetlistError(f"device {device.name}: {device.model} has no generator")
    module, params = KIT[device.model]
    values = {key.lower() if key in ("W", "L") else key: value for key, value in device.params.items()}
    return module(params(**values))


def instance_name(device):
    return device.name[1:] if device.name[0] in "Xx" else device.name


def cell_module(cell, built):
    # nets and instances share one namespace in an hdl21 module
    clashes = sorted({net.name for net in cell.nets} & {instance_name(device) for device in cell.devices})
    if clashes:
        raise netlist.NetlistError(f"cell {cell.name}: net and instance names meet in hdl21 as {', '.join(clashes)}")
    module = h.Module(name=cell.name)
    for net in cell.nets:
        setattr(module, net.name, PORTS.get(net.role, h.Inout)() if net.external else h.Signal())
    for device in cell.devices:
        connections = {pin.role.lower(): getattr(module, pin.net) for pin in device.pins}
        if device.type == "other":
            connections = {pin.role: getattr(module, pin.net) for pin in device.pins}
            instance = built[device.model]()
        else:
            instance = kit_instance(device)
        # hdl21 writes an x ahead of every instance name, so the X of the design's name is left to it
        setattr(module, instance_name(device), instance(**connections))
    return module


def main(design_path, folder, names):
    design = netlist.load(design_path)
    built = {}
    for name in netlist.in_order(design):
        built[name] = cell_module(design.cells[name], built)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names or list(design.cells):
        path = folder / f"{name}.spice"
        with path.open("w") as file:
            file.write(f"* {name}, written by generators/wurx_cells.py with hdl21 {h.__version__} from {design_path}\n")
            h.netlist(built[name], file, fmt="spice")
        print(path)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3:])
    except netlist.NetlistError as error:
        sys.exit(f"wurx_cells: {error}")
