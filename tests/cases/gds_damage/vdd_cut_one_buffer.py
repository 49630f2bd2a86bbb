# DELIBERATE TEST BUG: cuts, in the GDS only, the vdd metal1 rail of ONE buffer instance at its
# left edge: the 4th instance of sledtaps_buffer from the left (U3 on the 8-stage line) is
# pointed at a copy of the cell, sledtaps_buffer_vddcut, whose vdd rail (the metal1 rectangle
# under the text 'vdd', 68/5, that spans the cell's width) loses its first 0.3 um from the
# cell's left edge, on metal1 (68/20) and on the metal1 pin layer (68/16, which Magic reads back
# as metal1). The other buffer instances and the cell sledtaps_buffer are untouched. That
# instance's rail is then joined to the rail on its left only through the nwell.
# The check that must catch it: the conductor-only connectivity check of the GDS (sign-off step
# joined); Magic extraction joins through the nwell, so netgen LVS still matches.
#   klayout -b -r vdd_cut_one_buffer.py -rd input=/abs/in.gds -rd output=/abs/out.gds
# Exits 1 and writes no output when it cannot find the cell, 4 instances of it or the rail.
import sys
import pya

CELL = "sledtaps_buffer"
COPY = "sledtaps_buffer_vddcut"
WHICH = 3          # 0-based: the 4th instance from the left
CUT_UM = 0.3


def fail(msg):
    sys.stderr.write("vdd_cut_one_buffer.py: %s; no output written\n" % msg)
    sys.exit(1)


ly = pya.Layout()
ly.read(input)
buf = ly.cell(CELL)
if buf is None:
    fail("no cell %s" % CELL)
if ly.cell(COPY) is not None:
    fail("a cell %s exists already" % COPY)
m1 = ly.find_layer(68, 20)
m1pin = ly.find_layer(68, 16)
m1text = ly.find_layer(68, 5)
if m1 is None or m1text is None:
    fail("no metal1 (68/20) or metal1 text (68/5) layer")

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

# the vdd rail of the cell: the metal1 rectangle under the text 'vdd' that spans the cell's
# whole width
texts = [s.text for s in buf.shapes(m1text).each() if s.is_text() and s.text.string == "vdd"]
if len(texts) != 1:
    fail("%d texts 'vdd' on 68/5 in %s, want 1" % (len(texts), CELL))
at = texts[0].trans.disp
cb = buf.bbox()
rails = [s.bbox() for s in buf.shapes(m1).each() if s.is_box() and s.bbox().contains(at)
         and s.bbox().left == cb.left and s.bbox().right == cb.right]
if len(rails) != 1:
    fail("%d metal1 rectangles under the text 'vdd' across the cell, want 1" % len(rails))
rail = rails[0]
cut = pya.Box(rail.left, rail.bottom, rail.left + int(round(CUT_UM / ly.dbu)), rail.top)
if cut.contains(at):
    fail("the text 'vdd' lies in the cut")

# the copy, with its rail cut; then the one instance pointed at it
copy = buf.dup()
copy.name = COPY
cutr = pya.Region(cut)
changed = 0
for layer in [l for l in (m1, m1pin) if l is not None]:
    shapes = copy.shapes(layer)
    hit = [s for s in shapes.each() if not s.is_text() and s.bbox().overlaps(cut)]
    for s in hit:
        rest = pya.Region(s.polygon) - cutr
        shapes.erase(s)
        shapes.insert(rest)
        changed += 1
if changed == 0:
    fail("nothing of the rail in the cut")
if not (pya.Region(copy.shapes(m1)) & cutr).is_empty():
    fail("metal1 left in the cut")
name = target.property(61)
target.cell_index = copy.cell_index()
ly.write(output)
print("vdd_cut_one_buffer.py: instance %s of %s at x = %.3f um now uses %s, rail cut over %s um (%d shapes cut); wrote %s" %
      (name, CELL, target.bbox().left * ly.dbu, COPY, cut.to_dtype(ly.dbu), changed, output))
