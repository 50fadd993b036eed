"""The block's ports, from which the netlist, the benches, the layout's labels and the views are rendered."""

from dataclasses import dataclass

# symbol side of each direction
SIDES = {"input": "left", "inout": "left", "output": "right", "supply": "top", "ground": "bottom"}


@dataclass(frozen=True)
class Port:
    name: str
    direction: str        # input, output, inout, supply or ground
    domain: str           # the supply whose range the port swings over
    level: str
    function: str

    def __post_init__(self):
        if self.direction not in SIDES:
            raise ValueError(f"port {self.name}: direction {self.direction!r} is none of {', '.join(SIDES)}")

    @property
    def side(self):
        return SIDES[self.direction]

    @property
    def lef_use(self):
        return {"supply": "POWER", "ground": "GROUND", "input": "SIGNAL"}.get(self.direction, "ANALOG")

    @property
    def lef_direction(self):
        return {"input": "INPUT", "output": "OUTPUT"}.get(self.direction, "INOUT")

    @property
    def magic_class(self):
        return {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional"}[self.lef_direction]


PORTS = (
    Port("VBUF", "supply", "VBUF", "vbuf of the chip file (5.0 V)", "follower supply, control inverter and bias branch"),
    Port("VIN", "supply", "VIN", "vin of the chip file (3.3 V)", "actuation voltage, the top level of the divider"),
    Port("VSS", "ground", "VSS", "0 V", "substrate and return"),
    Port("R", "input", "VBUF", "0 or VBUF", "Reset, M2 and M3 pull VA and VB to VSS while it is high"),
    Port("D", "input", "VBUF", "0 or VBUF", "Disconnect, M1 opens VIN from VA while it is high"),
    Port("H", "input", "VBUF", "0 or VBUF", "Hold, M4 and M5 open and the follower gates hold while it is high"),
    Port("VA", "inout", "VIN", "0 to VIN", "top plate of C_S"),
    Port("VB", "inout", "VIN", "0 to VIN", "bottom plate of C_S and top plate of the actuator"),
    Port("VOUTP", "output", "VBUF", "VA + V_SG of M6", "follower of VA"),
    Port("VOUTN", "output", "VBUF", "VB + V_SG of M7", "follower of VB"),
)

NAMES = tuple(port.name for port in PORTS)

# The benches tie VSS to ngspice's node 0.
BENCH_NETS = tuple("0" if port.direction == "ground" else port.name for port in PORTS)


def markdown():
    """The port table as the README carries it."""
    lines = ["| Port | Direction | Domain | Level | Function |", "|---|---|---|---|---|"]
    lines += [f"| {port.name} | {port.direction} | {port.domain} | {port.level} | {port.function} |" for port in PORTS]
    return "\n".join(lines) + "\n"
