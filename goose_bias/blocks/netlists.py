# ============================================================================
# netlists.py: block netlists written from the parts' own views
# ============================================================================

# Nets before the model name on each kind of CDL line
CDL_TERMINALS = {"M": 4, "Q": 4, "R": 2, "C": 2, "D": 2}


def schematic(params, generator, connections):
    """The parts' subcircuits and the block over them, from the parameter set alone."""
    text = "".join(generator(part).schematic(part) for part in params.parts)
    lines = [f".subckt {params.name} {' '.join(params.ports)}"]
    for part in params.parts:
        nets = connections(part)
        lines.append(f"X{part.name} {' '.join(nets[port] for port in part.ports)} {part.name}")
    lines.append(f".ends {params.name}")
    return text + "\n".join(lines) + "\n"


def cdl(params, generator, connections):
    """The kit deck's view, flat: the deck reads the layout flat and merges the taps of every part
    into one device, which subcircuits with their own substrate nets could not match."""
    lines = [f".SUBCKT {params.name} {' '.join(params.ports)}"]
    for part in params.parts:
        nets = connections(part)
        for line in generator(part).cdl(part).splitlines():
            if not line or line.startswith((".SUBCKT", ".ENDS", "*")):
                continue
            words = line.split()
            count = CDL_TERMINALS.get(words[0][0].upper())
            if count is None:
                raise ValueError(f"{part.name}: CDL line {line!r} is of no kind the block knows")
            terminals = [nets.get(net, net if net == "sub" else f"{part.name}_{net}")
                         for net in words[1:1 + count]]
            lines.append(" ".join([f"{words[0]}_{part.name}"] + terminals + words[1 + count:]))
    lines.append(f".ENDS {params.name}")
    return "\n".join(lines) + "\n"


def dummy_rails(params, generator):
    """Tied dummies of every part, by rail; a primitive that gives one total has them all on VSS."""
    rails = {}
    for part in params.parts:
        module = generator(part)
        counts = module.dummy_rails(part) if hasattr(module, "dummy_rails") else {"VSS": module.dummy_count(part)}
        for rail, count in counts.items():
            rails[rail] = rails.get(rail, 0) + count
    return rails


def views(generator, connections):
    """A block's schematic, CDL and dummy count, from the generator and the nets of its parts."""
    return (lambda params: schematic(params, generator, connections),
            lambda params: cdl(params, generator, connections),
            lambda params: dummy_rails(params, generator))
