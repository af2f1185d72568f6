# ============================================================================
# layout.py: nets and devices traced from a GDS
# ============================================================================

import os
from dataclasses import dataclass

import klayout.db as db

from goose_bias import kit
from goose_bias.checks.classes import UNTRACED

# Layers the tracer connects or reads devices from, and layers it reads past
# because they carry no net of their own in these cells (implant and salicide
# blocks, the PCells' markers, the buried layer and the kit's floating fill).
TRACED = {"Activ", "GatPoly", "Cont", "pSD", "nSD", "nSDBlock", "NWell", "TRANS", "EmWind", "PolyRes", "MIM",
          "Vmim", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "Via1", "Via2", "Via3", "Via4",
          "TopVia1"}
MARKERS = {(1, 20): "Activ mask", (24, 0): "RES", (28, 0): "SalBlock", (32, 0): "nBuLay", (40, 0): "Substrate",
           (51, 0): "HeatTrans", (52, 0): "HeatRes", (63, 0): "TEXT", (99, 31): "Recog.diode",
           (111, 0): "EXTBlock"}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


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


@dataclass(frozen=True)
class Part:
    """An npn, resistor or MIM capacitor, with its terminals as (name, net) pairs."""
    kind: str
    terminals: tuple
    x: int
    y: int

    @property
    def nets(self):
        return tuple(net for _, net in self.terminals)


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
    return (layer, datatype) in MARKERS or (datatype == kit.FILL_PURPOSE and layer in kit.FILL_LAYERS.values())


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
    """MOS devices and parts with their nets, named by the port labels, and the drawn regions."""
    layout, top = read(path)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return netlist.make_layer(layout.layer(*kit.LAYERS[name]), name)

    activ, poly, cont, psd, nwell = (drawn(name) for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell"))
    emitter, mim, vmim = (drawn(name) for name in ("EmWind", "MIM", "Vmim"))
    metals = [drawn(name) for name in METALS]
    vias = [drawn(name) for name in VIAS]
    labels = [netlist.make_text_layer(layout.layer(kit.LAYERS[name][0], kit.LABEL_PURPOSE), f"{name}.label")
              for name in METALS]

    # The resistor PCells draw GatPoly on the heads only, with PolyRes as the
    # body between them. The body carries no net, so the heads stay apart.
    body = drawn("PolyRes")
    wiring = poly - body

    # diffusion by implant and well
    gate = wiring & activ
    diffusion = activ - poly
    n_diffusion = diffusion - psd - nwell
    p_diffusion = (diffusion & psd) & nwell
    ptap = (diffusion & psd) - nwell
    ntap = (diffusion - psd) & nwell
    nmos_gate = gate - nwell
    pmos_gate = gate & nwell

    for kind, channel, terminals in (("NMOS", nmos_gate, n_diffusion), ("PMOS", pmos_gate, p_diffusion)):
        extractor = db.DeviceExtractorMOS3Transistor(kind)
        netlist.extract_devices(extractor, {"SD": terminals, "G": channel, "P": wiring})

    # connectivity
    for region in [n_diffusion, p_diffusion, ptap, ntap, wiring, cont, nwell, emitter, mim, vmim] + metals + vias:
        netlist.connect(region)
    for region in (n_diffusion, p_diffusion, ptap, ntap, wiring):
        netlist.connect(region, cont)
    netlist.connect(cont, metals[0])
    netlist.connect(emitter, metals[0])
    netlist.connect(ntap, nwell)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        netlist.connect(lower, via)
        netlist.connect(via, upper)
    netlist.connect(mim, vmim)
    netlist.connect(vmim, metals[METALS.index("TopMetal1")])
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
            nets[terminal.name] = net.expanded_name() if net else UNTRACED
        centre = device.trans.disp
        devices.append(Device(kind=device.device_class().name.lower(), gate=nets["G"], source=nets["S"],
                              drain=nets["D"], x=int(round(centre.x / layout.dbu)),
                              y=int(round(centre.y / layout.dbu)), width_um=device.parameter("W"),
                              length_um=device.parameter("L")))

    def flat(region):
        return db.Region(list(region.each())).merged()

    shapes = {"activ": flat(activ), "cont": flat(cont), "emitter": flat(emitter), "wiring": flat(wiring),
              "n_block": flat(drawn("nSDBlock")), "nsd": flat(drawn("nSD"))}
    layers = {"cont": cont, "emitter": emitter, "wiring": wiring, "mim": mim, "bottom": metals[METALS.index("Metal5")]}
    devices += trace_parts(netlist, layers, shapes, flat(drawn("TRANS")), flat(body), flat(mim))

    # A ring is judged as drawn, so poly over it shows as a channel and not as a notch
    regions = {"gate": flat(gate), "ptap": flat((activ & psd) - nwell), "metal1": flat(metals[0]),
               "cont": shapes["cont"], "nwell": flat(nwell)}
    return Traced(cell=top.name, devices=devices, regions=regions)


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def _net_at(netlist, layer, region):
    """The net of a layer at the centre of the first polygon of a region, or UNTRACED."""
    for polygon in region.each():
        net = netlist.probe_net(layer, polygon.bbox().center())
        return net.expanded_name() if net else UNTRACED
    return UNTRACED


def _centre(polygon):
    centre = polygon.bbox().center()
    return centre.x, centre.y


def trace_parts(netlist, layers, shapes, markers, bodies, plates):
    """npn13G2 devices by their TRANS marker, resistors by their PolyRes body and MIM capacitors by their
    plate, each with the nets at its contacts as the kit's LVS deck finds them."""
    parts = []

    # npn13G2: collector contacts on Activ, base contacts on the nSD block, emitter window to Metal1
    for marker in markers.each():
        area = db.Region(marker)
        contacts = shapes["cont"] & area
        terminals = (("C", _net_at(netlist, layers["cont"], (contacts & shapes["activ"]) - shapes["n_block"])),
                     ("B", _net_at(netlist, layers["cont"], contacts & shapes["n_block"])),
                     ("E", _net_at(netlist, layers["emitter"], shapes["emitter"] & area)))
        parts.append(Part("npn13G2", terminals, *_centre(marker)))

    # rppd and rhigh: the poly heads at both ends of each body, rhigh under nSD
    for resistor in bodies.each():
        area = db.Region(resistor)
        heads = sorted(shapes["wiring"].interacting(area).each(), key=lambda head: (head.bbox().bottom,
                                                                                     head.bbox().left))
        nets = [_net_at(netlist, layers["wiring"], db.Region(head)) for head in heads[:2]]
        nets += [UNTRACED] * (2 - len(nets))
        kind = "rhigh" if not (shapes["nsd"] & area).is_empty() else "rppd"
        parts.append(Part(kind, (("1", nets[0]), ("2", nets[1])), *_centre(resistor)))

    # cap_cmim: top plate through Vmim, bottom plate on Metal5
    for plate in plates.each():
        area = db.Region(plate)
        parts.append(Part("cap_cmim", (("top", _net_at(netlist, layers["mim"], area)),
                                       ("bottom", _net_at(netlist, layers["bottom"], area))), *_centre(plate)))
    return parts


def trace_devices(path, error, judged):
    """trace(), with a layout that cannot be read or holds no device raised as the check's own error."""
    try:
        traced = trace(path)
    except LayoutError as raised:
        raise error(str(raised)) from raised
    if not traced.devices:
        raise error(f"{path}: no device was found, so no {judged} can be judged")
    return traced
