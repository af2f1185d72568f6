# ============================================================================
# layout.py: nets and MOS devices traced from a GDS
# ============================================================================

import os
from dataclasses import dataclass

import klayout.db as db

from goose_bias import kit

# Layers the tracer connects, and layers it reads past because they carry no
# net of their own in these cells (an implant, the PCells' markers and the
# buried layer).
TRACED = {"Activ", "GatPoly", "Cont", "pSD", "Metal1", "Metal2", "Metal3", "Via1", "Via2", "NWell"}
MARKERS = {(7, 0): "nSD", (40, 0): "Substrate", (32, 0): "nBuLay", (51, 0): "HeatTrans", (63, 0): "TEXT"}
LABELLED = ("Metal1", "Metal2", "Metal3")


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    gate: str
    source: str
    drain: str
    x: int
    y: int
    width_um: float
    length_um: float


@dataclass
class Traced:
    cell: str
    devices: list
    regions: dict


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def known_layer(layer, datatype):
    for name in TRACED:
        number, drawing = kit.LAYERS[name]
        if layer == number and datatype in (drawing, kit.PIN_PURPOSE, kit.LABEL_PURPOSE):
            return True
    return (layer, datatype) in MARKERS


def read(path):
    """The flattened top cell of a GDS; any layer the tracer does not know stops it."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read ({error})") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if kit.DBU_UM != round(layout.dbu, 6):
        raise LayoutError(f"{path}: database unit {layout.dbu} um, expected {kit.DBU_UM} um")

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if top.bbox_per_layer(index).empty():
            continue
        if not known_layer(info.layer, info.datatype):
            raise LayoutError(f"{path}: layer {info.layer}/{info.datatype} is not one this check traces")
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


# ----------------------------------------------------------------------------
# Tracing
# ----------------------------------------------------------------------------

def trace(path):
    """MOS devices with their nets, named by the port labels, and the drawn regions."""
    layout, top = read(path)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return netlist.make_layer(layout.layer(*kit.LAYERS[name]), name)

    activ, poly, cont, psd, nwell = (drawn(name) for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell"))
    metals = [drawn(name) for name in LABELLED]
    vias = [drawn("Via1"), drawn("Via2")]
    labels = [netlist.make_text_layer(layout.layer(kit.LAYERS[name][0], kit.LABEL_PURPOSE), f"{name}.label")
              for name in LABELLED]

    # diffusion by implant and well
    gate = poly & activ
    diffusion = activ - poly
    n_diffusion = diffusion - psd - nwell
    p_diffusion = (diffusion & psd) & nwell
    ptap = (diffusion & psd) - nwell
    ntap = (diffusion - psd) & nwell
    nmos_gate = gate - nwell
    pmos_gate = gate & nwell

    for kind, channel, terminals in (("NMOS", nmos_gate, n_diffusion), ("PMOS", pmos_gate, p_diffusion)):
        extractor = db.DeviceExtractorMOS3Transistor(kind)
        netlist.extract_devices(extractor, {"SD": terminals, "G": channel, "P": poly})

    # connectivity
    for region in [n_diffusion, p_diffusion, ptap, ntap, poly, cont, nwell] + metals + vias:
        netlist.connect(region)
    for region in (n_diffusion, p_diffusion, ptap, ntap, poly):
        netlist.connect(region, cont)
    netlist.connect(cont, metals[0])
    netlist.connect(ntap, nwell)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        netlist.connect(lower, via)
        netlist.connect(via, upper)
    for metal, label in zip(metals, labels):
        netlist.connect(metal, label)
    netlist.extract_netlist()

    circuit = netlist.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise LayoutError(f"{path}: no circuit was traced for {top.name}")
    devices = []
    for device in circuit.each_device():
        nets = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = net.expanded_name() if net else "(open)"
        centre = device.trans.disp
        devices.append(Device(kind=device.device_class().name.lower(), gate=nets["G"], source=nets["S"],
                              drain=nets["D"], x=int(round(centre.x / layout.dbu)),
                              y=int(round(centre.y / layout.dbu)), width_um=device.parameter("W"),
                              length_um=device.parameter("L")))

    def flat(region):
        return db.Region(list(region.each())).merged()

    # A ring is judged as drawn, so poly over it shows as a channel and not as a notch
    regions = {"gate": flat(gate), "ptap": flat((activ & psd) - nwell), "metal1": flat(metals[0]), "cont": flat(cont),
               "nwell": flat(nwell)}
    return Traced(cell=top.name, devices=devices, regions=regions)


def trace_devices(path, error, judged):
    """trace(), with a layout that cannot be read or holds no device raised as the check's own error."""
    try:
        traced = trace(path)
    except LayoutError as raised:
        raise error(str(raised)) from raised
    if not traced.devices:
        raise error(f"{path}: no device was found, so no {judged} can be judged")
    return traced
