# ============================================================================
# domains.py    clock-domain crossings of the synthesised logic
# ============================================================================

FLOP_PREFIXES = ("$_DFF", "$_SDFF", "$_ALDFF", "$_DLATCH")
PASSING       = ("$_BUF_", "$_NOT_")

# Asynchronous clears released from another domain by design, as (flop, source)
DOCUMENTED    = (
    ("u_registers.", "csn"),    # frame reset, falls half an SCK period before the first rise
)


class Netlist:
    """Flops, their clock domains and the cones of their inputs, from yosys's JSON of a flat top."""

    def __init__(self, data, top):
        module = data["modules"][top]
        self.names = {}
        for name, net in module["netnames"].items():
            if net.get("hide_name"):
                continue
            for bit in net["bits"]:
                if isinstance(bit, int):
                    self.names.setdefault(bit, []).append((len(net["bits"]), len(name), name))
        self.drivers = {}
        self.ports = {}
        for name, port in module["ports"].items():
            if port["direction"] == "input":
                for bit in port["bits"]:
                    self.ports[bit] = name
        self.cells = module["cells"]
        self.flops = {}
        for key, cell in self.cells.items():
            for pin, direction in cell["port_directions"].items():
                if direction == "output":
                    for bit in cell["connections"][pin]:
                        self.drivers[bit] = (key, pin)
            if cell["type"].startswith(FLOP_PREFIXES):
                self.flops[key] = cell
        self.clocks = {key: self.clock(cell) for key, cell in self.flops.items()}

    def name(self, bit):
        """The name of the narrowest net holding a bit, or the bit's number."""
        names = self.names.get(bit)
        return min(names)[2] if names else str(bit)

    def cone(self, bit):
        """(sources, gates): the flops, ports and constants feeding a bit, and whether logic lies between."""
        sources, gates, seen, stack = set(), False, set(), [bit]
        while stack:
            bit = stack.pop()
            if not isinstance(bit, int):
                sources.add(("constant", bit))
                continue
            if bit in seen:
                continue
            seen.add(bit)
            if bit in self.ports:
                sources.add(("port", self.ports[bit]))
                continue
            if bit not in self.drivers:
                sources.add(("constant", "x"))
                continue
            key, _ = self.drivers[bit]
            if key in self.flops:
                sources.add(("flop", key))
                continue
            cell = self.cells[key]
            if cell["type"] not in PASSING:
                gates = True
            for pin, direction in cell["port_directions"].items():
                if direction == "input":
                    stack.extend(cell["connections"][pin])
        return sources, gates

    def clock(self, cell):
        """The input port that clocks a flop, through buffers and inverters only."""
        pin = "C" if "C" in cell["connections"] else "E"
        sources, gates = self.cone(cell["connections"][pin][0])
        ports = [name for kind, name in sources if kind == "port"]
        if gates or len(sources) != 1 or len(ports) != 1:
            return None
        return ports[0]

    def domain(self, source):
        kind, name = source
        if kind == "flop":
            return self.clocks[name]
        if kind == "port" and name in set(self.clocks.values()):
            return name
        return None

    def describe(self, source):
        kind, name = source
        if kind == "flop":
            return self.name(self.flops[name]["connections"]["Q"][0])
        return name


def reset_pin(cell):
    return next((pin for pin in ("R", "S") if pin in cell["connections"]), None)


def reset_stages(netlist):
    """Flop pairs of reset synchronisers: a constant into the first, the first into the second, whose
    output is an asynchronous reset elsewhere, both on one clock and one reset."""
    released = set()
    for cell in netlist.flops.values():
        pin = reset_pin(cell)
        if pin:
            sources, _ = netlist.cone(cell["connections"][pin][0])
            released |= {name for kind, name in sources if kind == "flop"}
    stages = set()
    for key in released:
        cell = netlist.flops[key]
        pin = reset_pin(cell)
        sources, gates = netlist.cone(cell["connections"]["D"][0])
        if not pin or gates or len(sources) != 1:
            continue
        kind, first = next(iter(sources))
        if kind != "flop":
            continue
        head = netlist.flops[first]
        constant, head_gates = netlist.cone(head["connections"]["D"][0])
        if (not head_gates and len(constant) == 1 and next(iter(constant))[0] == "constant"
                and netlist.clocks[first] == netlist.clocks[key]
                and head["connections"].get(pin) == cell["connections"][pin]):
            stages |= {key, first}
    return stages


def documented(netlist, key, source):
    flop = netlist.name(netlist.flops[key]["connections"]["Q"][0])
    names = [name for _, _, name in netlist.names.get(netlist.flops[key]["connections"]["Q"][0], [])] or [flop]
    described = netlist.describe(source)
    return any(any(name.startswith(target) for name in names) and described.endswith(origin)
               for target, origin in DOCUMENTED)


def unsafe_crossings(data, top):
    """Each register input that crosses clock domains unsafely, one line a register and fault."""
    netlist = Netlist(data, top)
    stages = reset_stages(netlist)
    found = {}
    for key, cell in sorted(netlist.flops.items()):
        domain = netlist.clocks[key]
        flop = netlist.name(cell["connections"]["Q"][0])
        if domain is None:
            found.setdefault(f"{flop}: clock not taken straight from an input", 0)
            continue

        # Asynchronous reset or set
        pin = reset_pin(cell)
        if pin and key not in stages:
            sources, gates = netlist.cone(cell["connections"][pin][0])
            source = next(iter(sources)) if len(sources) == 1 else None
            safe = source is not None and (
                source[0] == "constant"
                or (not gates and source[0] == "flop" and netlist.domain(source) == domain)
                or (not gates and documented(netlist, key, source)))
            if not safe:
                released = ", ".join(sorted({netlist.describe(source) for source in sources}))
                text = (f"{flop} ({domain}): asynchronous {'reset' if pin == 'R' else 'set'} released by "
                        f"{released}{' through logic' if gates else ''}, not synchronised")
                found[text] = found.get(text, 0) + 1

        # Data and enable
        for pin in ("D", "E"):
            if pin not in cell["connections"] or cell["type"].startswith("$_DLATCH"):
                continue
            sources, gates = netlist.cone(cell["connections"][pin][0])
            foreign = sorted({netlist.describe(source) for source in sources
                              if netlist.domain(source) not in (None, domain)})
            if not foreign or (pin == "D" and not gates and len(sources) == 1):
                continue
            text = (f"{flop} ({domain}): {'data' if pin == 'D' else 'enable'} from {', '.join(foreign)} "
                    f"crosses through logic")
            found[text] = found.get(text, 0) + 1
    return [f"{text} ({bits} bit{'s' if bits > 1 else ''})" if bits else text for text, bits in found.items()]
