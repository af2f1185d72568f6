# ============================================================================
# classes.py: analog, switch and neutral devices by traced nets
# ============================================================================

import re

from goose_bias import kit
from goose_bias.checks import plural

RAILS        = {"VDD", "VSS"}
DIGITAL_PORT = re.compile(r"D(\d+|\[\d+\])|RST")
UNTRACED     = "(open)"
CLASSES      = ("analog", "switch", "neutral")


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

# The tracer joins the labels of one net with commas (VDD,well), so rails and
# ports are looked for among the names of a net and not in the whole string.

def names(net):
    return set(net.split(","))


def rail(net):
    """VDD or VSS when the net carries exactly one rail's name, otherwise None."""
    found = names(net) & RAILS
    return found.pop() if len(found) == 1 else None


def port(net):
    return any(DIGITAL_PORT.fullmatch(name) for name in names(net))


def is_part(device):
    """An npn, resistor or capacitor, which has named terminals and no gate."""
    return hasattr(device, "terminals")


# ----------------------------------------------------------------------------
# Digital nets
# ----------------------------------------------------------------------------

def digital_nets(devices):
    """The digital ports and every inverter output driven from them, until no net changes."""
    devices = [device for device in devices if not is_part(device)]
    digital = {net for device in devices for net in (device.gate, device.source, device.drain)
               if port(net) and not rail(net)}

    # The tracer gives source and drain in either order, so a device drives
    # whichever diffusion does not sit on the rail.
    changed = True
    while changed:
        changed = False
        for device in devices:
            if device.gate not in digital:
                continue
            for held, driven in ((device.source, device.drain), (device.drain, device.source)):
                if rail(held) and not rail(driven) and driven not in digital and driven != UNTRACED:
                    digital.add(driven)
                    changed = True
    return digital


# ----------------------------------------------------------------------------
# Device classes
# ----------------------------------------------------------------------------

def device_class(device, digital):
    """An npn, resistor or capacitor is analog unless every terminal sits on one rail."""
    if is_part(device):
        held = {rail(net) for net in device.nets}
        return "neutral" if len(held) == 1 and None not in held else "analog"
    if device.gate in digital:
        return "switch"
    if rail(device.gate) and rail(device.gate) == rail(device.source) == rail(device.drain):
        return "neutral"
    return "analog"


def device_classes(devices):
    """The class of each device, in the order given."""
    digital = digital_nets(devices)
    return [device_class(device, digital) for device in devices]


def counts_text(classes, noun="device"):
    """For example "135 devices (127 switch, 8 neutral)"."""
    counts = [f"{classes.count(name)} {name}" for name in CLASSES if name in classes]
    return f"{plural(len(classes), noun)} ({', '.join(counts)})" if counts else plural(0, noun)


def position(device):
    """A sort key that orders devices from the bottom left, whatever order they were traced in."""
    if is_part(device):
        return (device.y, device.x, device.kind) + device.nets
    return (device.y, device.x, device.kind, device.gate, device.source, device.drain)


def describe(device, class_name):
    if is_part(device):
        nets = ", ".join(f"{name} {net}" for name, net in device.terminals)
    else:
        nets = f"gate {device.gate}"
    return f"{class_name} {device.kind} ({nets}) at {device.x * kit.DBU_UM:.3f}, {device.y * kit.DBU_UM:.3f} um"
