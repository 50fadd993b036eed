"""Guard-ring check of the follower wells in a DACEA layout, read with klayout.db."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

FOLLOWER_WELLS = 2

# SKY130 GDS LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "li_res": (67, 13), "mcon": (67, 44), "met1": (68, 20),
    "met1_res": (68, 13), "via": (68, 44), "met2": (69, 20), "met2_res": (69, 13), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "hvi": (75, 20), "hvtp": (78, 44),
}
TEXT_PURPOSES = (5, 16, 20)   # label, pin and drawing
METALS = ("li", "met1", "met2", "met3", "met4")


class RingError(RuntimeError):
    """A layout that cannot be checked, or one that fails the check in require()."""


@dataclass
class Follower:
    point: db.Point           # gate centre in database units
    source: str
    bulk: str
    tied: bool                # bulk on the source net


@dataclass
class Well:
    polygon: db.Polygon
    source: str
    dbu: float
    followers: list = field(default_factory=list)
    gates: db.Region = field(default_factory=db.Region)
    missing: list = field(default_factory=list)

    @property
    def centre(self):
        centre = self.polygon.bbox().center()
        return round(centre.x * self.dbu, 3), round(centre.y * self.dbu, 3)

    @property
    def name(self):
        if self.source:
            return f"{self.source} well"
        return "well at ({:g}, {:g}) um".format(*self.centre)

    def report(self):
        where = "(well centre {:g}, {:g} um)".format(*self.centre)
        if not self.missing:
            return [f"{self.name}: closed n-tap ring around its {self.gates.count()} follower gates "
                    f"and closed p-tap ring around the well {where}"]
        return [f"{self.name}: {reason} {where}" for reason in self.missing]


def read(path, top=None):
    """The layout and its top cell, flattened in memory."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"cannot read {path}: {error}") from None
    if top is not None:
        if not layout.has_cell(top):
            raise RingError(f"{path} has no cell {top}")
        cell = layout.cell(top)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RingError(f"{path} needs exactly one top cell or --top, it has {len(tops)} ({names})")
        cell = tops[0]
    cell.flatten(-1, True)
    return layout, cell


def derived(raw):
    """Conductors, taps and thick-oxide PMOS gates from the drawn layers, flat or in a LayoutToNetlist."""
    # Resistor bodies and the MIM top plate are cut out, because a poly resistor or a via3
    # on capm would otherwise short the two ends of the device.
    layers = {
        "poly": raw["poly"] - raw["poly_res"],
        "li": raw["li"] - raw["li_res"],
        "met1": raw["met1"] - raw["met1_res"],
        "met2": raw["met2"] - raw["met2_res"],
        "met3": raw["met3"] - raw["capm"],
        "met4": raw["met4"],
        "source_drain": raw["diff"] - raw["poly"],
        "ntap": raw["tap"] & raw["nsdm"] & raw["nwell"],
        "ptap": (raw["tap"] & raw["psdm"]) - raw["nwell"],
    }
    layers["gate"] = layers["poly"] & raw["diff"] & raw["psdm"] & raw["nwell"] & raw["hvi"] - raw["hvtp"]
    return layers


def extract(layout, cell):
    """The PMOS devices and nets of the cell, connected through li and met1 to met4."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    raw = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    layers = derived(raw)

    # DEVICES
    extractor = db.DeviceExtractorMOS4Transistor("PMOS")
    l2n.extract_devices(extractor, {"SD": layers["source_drain"], "G": layers["gate"], "P": layers["poly"],
                                    "W": raw["nwell"]})

    # CONNECTIVITY
    stack = [layers["li"], raw["mcon"], layers["met1"], raw["via"], layers["met2"], raw["via2"], layers["met3"],
             raw["via3"], layers["met4"]]
    for region in stack + [raw["nwell"], raw["licon"], layers["source_drain"], layers["ntap"], layers["ptap"],
                           layers["poly"]]:
        l2n.connect(region)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(raw["nwell"], layers["ntap"])
    for name in ("source_drain", "ntap", "ptap", "poly", "li"):
        l2n.connect(raw["licon"], layers[name])
    for metal in METALS:
        number = LAYERS[metal][0]
        for purpose in TEXT_PURPOSES:
            l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(number, purpose), f"{metal}_{purpose}"))
    l2n.connect_global(layers["ptap"], "substrate")

    l2n.extract_netlist()
    return l2n, layers["ptap"]


def followers(l2n, ptap, cell):
    """Every PMOS with exactly one of its source and drain on the substrate, the source being the other."""
    # A follower is found by its drain on the substrate and not by its bulk, because M8, M9, MB and the
    # inverter PMOS also have their bulk on a source, and a deleted n-tap ring leaves the bulk floating.
    dbu = cell.layout().dbu
    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(terminal) for terminal in ("S", "D", "B")]
        if any(net is None for net in nets):
            continue
        grounded = [not l2n.shapes_of_net(net, ptap, True).is_empty() for net in nets[:2]]
        if grounded.count(True) != 1:
            continue
        source, bulk = nets[grounded.index(False)], nets[2]
        centre = device.trans.disp
        found.append(Follower(db.Point(round(centre.x / dbu), round(centre.y / dbu)), source.name or "",
                              bulk.name or bulk.expanded_name(), bulk.cluster_id == source.cluster_id))
    return found


def follower_wells(layout, flat, devices):
    """One Well for each n-well that holds a follower, with the follower gates it holds."""
    wells = list(flat["nwell"].each())
    found = {}
    for device in devices:
        index = next((index for index, polygon in enumerate(wells) if polygon.inside(device.point)), None)
        if index is None:
            raise RingError("follower gate at ({:g}, {:g}) um lies in no n-well".format(
                device.point.x * layout.dbu, device.point.y * layout.dbu))
        well = found.setdefault(index, Well(wells[index], device.source, layout.dbu))
        well.followers.append(device)
        marker = db.Region(db.Box(device.point, device.point).enlarged(1, 1))
        well.gates += flat["gate"].interacting(marker)
    return sorted(found.values(), key=lambda well: well.centre)


def holes(rings):
    """The hole of every closed ring in a merged tap region."""
    for polygon in rings.each():
        yield from db.Region(polygon).holes().each()


def check_well(well, ntap, ptap, wells):
    own = db.Region(well.polygon)
    others = wells - own

    # N-TAP RING IN THE WELL
    inside = ntap.inside(own)
    if not any((well.gates - db.Region(hole)).is_empty() for hole in holes(inside)):
        well.missing.append(f"n-tap ring missing, no closed n-tap ring inside the well encloses its "
                            f"{well.gates.count()} follower gates")
    else:
        for bulk in sorted({device.bulk for device in well.followers if not device.tied}):
            well.missing.append(f"n-tap ring on net {bulk}, not on the follower source {well.source}".rstrip())

    # P-TAP RING AROUND THE WELL ALONE
    # A ring that also holds another n-well is not counted, so that a larger ring cannot
    # stand in for a deleted one.
    if not any((own - db.Region(hole)).is_empty() and (others & db.Region(hole)).is_empty()
               for hole in holes(ptap)):
        well.missing.append("p-tap ring missing, no closed p-tap ring outside the n-well encloses it alone")


def check(path, top=None):
    """The follower wells of a GDS, each with the rings it misses; raises RingError on an unusable layout."""
    layout, cell = read(path, top)
    l2n, ptap = extract(layout, cell)
    raw = {name: db.Region(cell.begin_shapes_rec(layout.layer(*spec))) for name, spec in LAYERS.items()}
    flat = {name: region.merged() for name, region in {**raw, **derived(raw)}.items()}

    wells = follower_wells(layout, flat, followers(l2n, ptap, cell))
    if len(wells) != FOLLOWER_WELLS:
        names = ", ".join(well.name for well in wells) or "none"
        raise RingError(f"found {len(wells)} follower wells, expected exactly {FOLLOWER_WELLS} ({names})")
    for well in wells:
        check_well(well, flat["tap"] & flat["nsdm"], flat["ptap"], flat["nwell"])
    return wells


def require(path, top=None):
    """The report lines of a GDS whose follower wells both have their rings; raises RingError otherwise."""
    wells = check(path, top)
    missing = [line for well in wells if well.missing for line in well.report()]
    if missing:
        raise RingError("guard rings: " + ", ".join(missing))
    return [line for well in wells for line in well.report()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islotune.rings",
                                     description="Check the guard rings of the two follower wells of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, by default the single top cell of the GDS")
    args = parser.parse_args(argv)
    try:
        wells = check(args.gds, args.top)
    except RingError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 2
    for well in wells:
        for line in well.report():
            print(f"rings: {line}")
    failed = [well for well in wells if well.missing]
    if failed:
        print(f"rings: FAIL, {len(failed)} of {len(wells)} follower wells miss a guard ring")
        return 1
    print(f"rings: PASS, {len(wells)} follower wells ringed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
