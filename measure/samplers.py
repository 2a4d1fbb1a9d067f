"""Flip-flops that sample each decision pin in a gate netlist"""

import json
from dataclasses import dataclass, field
from pathlib import Path

DECISIONS = ("dp", "dn", "md")
REQUIRED_PORTS = ("clk", "en") + DECISIONS

# Every net carries one bit for each of the eight combinations of dp, dn and
# md, lane dp * 4 + dn * 2 + md, so one pass through the gates gives a flop's
# next state for all of them.
LANES = 8
ALL = (1 << LANES) - 1
PIN_LANES = {"dp": 0xF0, "dn": 0xCC, "md": 0xAA}
PIN_SHIFTS = {"dp": 4, "dn": 2, "md": 1}
PIN_MASKS = {"dp": 0x0F, "dn": 0x33, "md": 0x55}

GATES = {
    "$_BUF_": (("A",), lambda a: a),
    "$_NOT_": (("A",), lambda a: ~a & ALL),
    "$_AND_": (("A", "B"), lambda a, b: a & b),
    "$_NAND_": (("A", "B"), lambda a, b: ~(a & b) & ALL),
    "$_OR_": (("A", "B"), lambda a, b: a | b),
    "$_NOR_": (("A", "B"), lambda a, b: ~(a | b) & ALL),
    "$_XOR_": (("A", "B"), lambda a, b: a ^ b),
    "$_XNOR_": (("A", "B"), lambda a, b: ~(a ^ b) & ALL),
    "$_ANDNOT_": (("A", "B"), lambda a, b: a & ~b & ALL),
    "$_ORNOT_": (("A", "B"), lambda a, b: (a | ~b) & ALL),
    "$_MUX_": (("A", "B", "S"), lambda a, b, s: (b & s) | (a & ~s & ALL)),
    "$_NMUX_": (("A", "B", "S"), lambda a, b, s: ~((b & s) | (a & ~s)) & ALL),
    "$_AOI3_": (("A", "B", "C"), lambda a, b, c: ~((a & b) | c) & ALL),
    "$_OAI3_": (("A", "B", "C"), lambda a, b, c: ~((a | b) & c) & ALL),
    "$_AOI4_": (("A", "B", "C", "D"), lambda a, b, c, d: ~((a & b) | (c & d)) & ALL),
    "$_OAI4_": (("A", "B", "C", "D"), lambda a, b, c, d: ~((a | b) & (c | d)) & ALL),
}
FLOPS = {"$_DFF_P_": "rise", "$_DFF_N_": "fall"}
IGNORED = {"$scopeinfo"}


class NetlistError(ValueError):
    """A netlist that is missing, garbled or outside the gates read here."""


def depends(lanes, pin):
    """Whether a value over the eight lanes changes with pin for some values of the others."""
    return ((lanes ^ (lanes >> PIN_SHIFTS[pin])) & PIN_MASKS[pin]) != 0


def lane(dp, dn, md):
    return (int(dp) << 2) | (int(dn) << 1) | int(md)


@dataclass
class Flop:
    name: str
    edge: str
    d: object
    q: int


@dataclass
class Netlist:
    """A flat netlist of Yosys's internal gates and plain D flip-flops."""

    ports: dict
    gates: list
    flops: list
    names: dict = field(default_factory=dict)

    @classmethod
    def read(cls, path, top=None):
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"no netlist at {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise NetlistError(f"{path} is not JSON: {error}") from None
        modules = data.get("modules") if isinstance(data, dict) else None
        if not isinstance(modules, dict) or not modules:
            raise NetlistError(f"{path} holds no module")
        if top is None:
            tops = [name for name, module in modules.items()
                    if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
            if len(tops) != 1:
                raise NetlistError(f"{path} has {len(tops)} top modules, expected one")
            top = tops[0]
        if top not in modules:
            raise NetlistError(f"{path} has no module {top}")
        try:
            return cls._build(modules[top])
        except (KeyError, TypeError, AttributeError) as error:
            raise NetlistError(f"{path} is garbled near {error!r}") from None

    @classmethod
    def _build(cls, module):
        ports = {}
        for name, port in module["ports"].items():
            ports[name] = (port["direction"], port["bits"])
        missing = [name for name in REQUIRED_PORTS if name not in ports]
        if missing:
            raise NetlistError(f"the netlist lacks the ports {', '.join(missing)}")
        for name in REQUIRED_PORTS:
            direction, bits = ports[name]
            if direction != "input" or len(bits) != 1:
                raise NetlistError(f"port {name} is not a one-bit input")
        clock = ports["clk"][1][0]

        names = {}
        for name, net in module.get("netnames", {}).items():
            for index, bit in enumerate(net["bits"]):
                label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
                if isinstance(bit, int) and (bit not in names or not net.get("hide_name")):
                    names[bit] = label

        gates, flops, driven = [], [], {}
        for cell_name, cell in module["cells"].items():
            kind = cell["type"]
            connections = cell["connections"]
            if kind in IGNORED:
                continue
            if kind in FLOPS:
                if connections["C"] != [clock]:
                    raise NetlistError(f"flip-flop {cell_name} is not clocked by the clk port")
                q = cls._bit(connections["Q"], cell_name)
                flops.append(Flop(names.get(q, cell_name), FLOPS[kind], cls._bit(connections["D"], cell_name), q))
                driven[q] = cell_name
                continue
            if kind not in GATES:
                raise NetlistError(f"cell {cell_name} is a {kind}, which is not a plain gate or D flip-flop")
            inputs, function = GATES[kind]
            sources = [cls._bit(connections[pin], cell_name) for pin in inputs]
            if clock in sources:
                raise NetlistError(f"clk drives logic at {cell_name}")
            output = cls._bit(connections["Y"], cell_name)
            if output in driven:
                raise NetlistError(f"net {output} has two drivers")
            driven[output] = cell_name
            gates.append((cell_name, function, sources, output))
        if not flops:
            raise NetlistError("the netlist has no flip-flop")
        return cls(ports, cls._order(gates, ports, {flop.q for flop in flops}, driven), flops, names)

    @staticmethod
    def _bit(bits, cell_name):
        if not isinstance(bits, list) or len(bits) != 1:
            raise NetlistError(f"cell {cell_name} has a pin that is not one bit")
        bit = bits[0]
        if bit in ("0", "1"):
            return bit
        if not isinstance(bit, int):
            raise NetlistError(f"cell {cell_name} has an undefined pin ({bit})")
        return bit

    @staticmethod
    def _order(gates, ports, states, driven):
        """Gates in an order where each one's inputs are known before it."""
        known = {"0", "1"} | states
        for direction, bits in ports.values():
            if direction == "input":
                known.update(bits)
        ordered, waiting = [], list(gates)
        while waiting:
            ready = [gate for gate in waiting if all(source in known for source in gate[2])]
            if not ready:
                undriven = {source for gate in waiting for source in gate[2]} - known - set(driven)
                if undriven:
                    raise NetlistError(f"{len(undriven)} nets are read but never driven")
                raise NetlistError(f"{len(waiting)} gates form a combinational loop")
            ordered.extend(ready)
            known.update(gate[3] for gate in ready)
            waiting = [gate for gate in waiting if gate[3] not in known]
        return ordered


class Simulator:
    """Clock-by-clock evaluation of a Netlist, every flip-flop 0 at the start."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.state = {flop.q: 0 for flop in netlist.flops}

    def next_states(self, edge, inputs):
        """Next state of each flip-flop of edge, over the eight lanes of dp, dn and md."""
        values = {"0": 0, "1": ALL}
        for name, (direction, bits) in self.netlist.ports.items():
            if direction != "input":
                continue
            if name in PIN_LANES:
                values[bits[0]] = PIN_LANES[name]
                continue
            word = inputs.get(name, 0)
            for index, bit in enumerate(bits):
                values[bit] = ALL if (word >> index) & 1 else 0
        values.update(self.state)
        for _, function, sources, output in self.netlist.gates:
            values[output] = function(*(values[source] for source in sources))
        return {flop.q: values[flop.d] for flop in self.netlist.flops if flop.edge == edge}

    def edge(self, edge, inputs, pins):
        """Clock one edge with dp, dn and md at pins; return the samplers of each pin."""
        following = self.next_states(edge, inputs)
        chosen = lane(*pins)
        samplers = {pin: [q for q, lanes in following.items() if depends(lanes, pin)] for pin in DECISIONS}
        for q, lanes in following.items():
            self.state[q] = ALL if (lanes >> chosen) & 1 else 0
        return samplers


@dataclass
class Count:
    """Largest number of flip-flops that sample each pin at one edge."""

    largest: dict = field(default_factory=lambda: {pin: 0 for pin in DECISIONS})
    example: dict = field(default_factory=dict)
    edges: dict = field(default_factory=lambda: {pin: 0 for pin in DECISIONS})
    clocks: int = 0

    @property
    def overall(self):
        return max(self.largest.values())


def count(netlist, clocks):
    """Samplers of dp, dn and md over clocks of stimulus.

    Each clock is (inputs, between, decision): the other inputs by name, dp dn
    md at the rising edge, and dp dn md at the falling edge. Both edges are
    judged, and the inputs hold through the clock.
    """
    simulator = Simulator(netlist)
    result = Count()
    for number, (inputs, between, decision) in enumerate(clocks):
        for edge, pins in (("rise", between), ("fall", decision)):
            samplers = simulator.edge(edge, inputs, pins)
            for pin, flops in samplers.items():
                result.edges[pin] += bool(flops)
                if len(flops) > result.largest[pin]:
                    result.largest[pin] = len(flops)
                    result.example[pin] = (number, edge, [netlist.names.get(q, str(q)) for q in flops])
        result.clocks += 1
    if not result.clocks:
        raise NetlistError("no clock was run")
    return result
