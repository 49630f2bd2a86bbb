# DELIBERATE TEST BUG: opens, in the GDS only, the guard ring of ONE device in ONE instance: the
# nfet of the 3rd instance of sledtaps_buffer from the left (U2 on the 8-stage line). That
# instance is pointed at a copy of the buffer cell, sledtaps_buffer_ringopen, whose nfet
# instance is pointed at a copy of its device cell, <device cell>_ringopen. In that copy the
# ring's right side is erased: the tap (65/44) right of the device's diffusion (65/20) that is
# taller than wide, and the licon (66/44), li (67/20) and mcon (67/44) within it; the ring's top
# and bottom strips stay, so the tap no longer encloses the device. The other instances, the
# buffer cell and the device cell are untouched.
# The check that must catch it: the guard-ring check of the GDS (sign-off step guard): one
# device without a closed ring.
#   klayout -b -r ring_open_one_device.py -rd input=/abs/in.gds -rd output=/abs/out.gds
# Exits 1 and writes no output when it cannot find the cells, 3 instances or the ring's side.
import sys
import pya

CELL = "sledtaps_buffer"
COPY = "sledtaps_buffer_ringopen"
WHICH = 2          # 0-based: the 3rd instance from the left


def fail(msg):
    sys.stderr.write("ring_open_one_device.py: %s; no output written\n" % msg)
    sys.exit(1)


def layer(ly, l, d):
    i = ly.find_layer(l, d)
    if i is None:
        fail("no layer %d/%d" % (l, d))
    return i


ly = pya.Layout()
ly.read(input)
buf = ly.cell(CELL)
if buf is None:
    fail("no cell %s" % CELL)
if ly.cell(COPY) is not None:
    fail("a cell %s exists already" % COPY)
diff, tap, licon, li, mcon = (layer(ly, 65, 20), layer(ly, 65, 44), layer(ly, 66, 44),
                              layer(ly, 67, 20), layer(ly, 67, 44))

# the instances of the buffer, left to right (single placements only)
insts = []
for pi in buf.each_parent_inst():
    inst = pi.child_inst()
    if inst.is_regular_array():
        fail("an array instance of %s" % CELL)
    insts.append(inst)
insts.sort(key=lambda i: (i.bbox().left, i.bbox().bottom))
if len(insts) <= WHICH:
    fail("%d instances of %s, need at least %d" % (len(insts), CELL, WHICH + 1))
target = insts[WHICH]

# the buffer's nfet: its one instance of a kit nfet device cell
nfets = [i for i in buf.each_inst() if i.cell.name.startswith("sky130_fd_pr__nfet")]
if len(nfets) != 1:
    fail("%d nfet device instances in %s, want 1" % (len(nfets), CELL))
dev = nfets[0].cell
dev_name = dev.name
if ly.cell(dev_name + "_ringopen") is not None:
    fail("a cell %s_ringopen exists already" % dev_name)


def closed(cell):
    """True when the cell's tap, merged, is one polygon with a hole (a closed ring)."""
    r = pya.Region(cell.shapes(tap)).merged()
    return r.count() == 1 and sum(p.holes() for p in r.each()) > 0


if not closed(dev):
    fail("the ring of %s is not a closed ring already" % dev_name)

# the ring's right side in the device cell: tap shapes right of the diffusion, taller than wide
d = pya.Region(dev.shapes(diff)).bbox()
if d.empty():
    fail("no diffusion in %s" % dev_name)
side = [s.bbox() for s in dev.shapes(tap).each()
        if s.bbox().left >= d.right and s.bbox().height() > s.bbox().width()]
if not side:
    fail("no tap right of the diffusion in %s" % dev_name)
cut = pya.Box()
for b in side:
    cut = cut + b
cutr = pya.Region(cut)

# the copies: device cell with its ring's right side erased, buffer cell using it
dcopy = dev.dup()
dcopy.name = dev_name + "_ringopen"
for lay in (tap, li):
    shapes = dcopy.shapes(lay)
    for s in [s for s in shapes.each() if s.bbox().overlaps(cut)]:
        rest = pya.Region(s.polygon) - cutr
        shapes.erase(s)
        shapes.insert(rest)
for lay in (licon, mcon):
    shapes = dcopy.shapes(lay)
    for s in [s for s in shapes.each() if s.bbox().inside(cut)]:
        shapes.erase(s)
if closed(dcopy):
    fail("the ring of the copy is still closed")
bcopy = buf.dup()
bcopy.name = COPY
moved = 0
for i in bcopy.each_inst():
    if i.cell_index == dev.cell_index():
        i.cell_index = dcopy.cell_index()
        moved += 1
if moved != 1:
    fail("%d instances of %s in the copy of %s, want 1" % (moved, dev_name, CELL))
name = target.property(61)
target.cell_index = bcopy.cell_index()
ly.write(output)
print("ring_open_one_device.py: instance %s of %s at x = %.3f um now uses %s, whose nfet uses %s with the "
      "ring's right side %s um erased; wrote %s" %
      (name, CELL, target.bbox().left * ly.dbu, COPY, dcopy.name, cut.to_dtype(ly.dbu), output))
