# Deliberate test bug: deletes the n-tap guard ring of the follower M7 from a GDS, in place.
# The ring check (python3 -m islotune.rings) must then fail on the VOUTN well.
import sys

import klayout.db as db

FOLLOWER = "XM7"
NWELL = (64, 20)
TAP = (65, 44)
INSTANCE_NAME = 61            # GDS property that carries Magic's instance name


def delete_ring(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    follower = next((inst for inst in top.each_inst() if inst.property(INSTANCE_NAME) == FOLLOWER), None)
    if follower is None:
        raise SystemExit(f"delete_ring: {path} has no instance {FOLLOWER}")

    # M6 and M7 share one generator cell, so M7 is flattened before its ring is cut.
    well = db.Region(follower.cell.begin_shapes_rec(layout.layer(*NWELL))).transformed(follower.cplx_trans)
    follower.flatten()
    taps = top.shapes(layout.layer(*TAP))
    ring = [shape for shape in taps.each() if not db.Region(shape.polygon).inside(well).is_empty()]
    if not ring:
        raise SystemExit(f"delete_ring: no tap inside the n-well of {FOLLOWER} in {path}")
    for shape in ring:
        taps.erase(shape)
    layout.write(path)
    print(f"delete_ring: {len(ring)} tap shapes of the {FOLLOWER} n-tap ring deleted from {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tests/faults/delete_ring.py GDS")
    delete_ring(sys.argv[1])
