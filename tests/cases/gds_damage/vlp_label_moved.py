# DELIBERATE TEST BUG: moves, in the GDS only, the duty cell's internal label 'vlp' (the text on
# metal2, 69/5, in cell sledtaps_duty, on the track that joins XR1B's end, XMN1's gate and the
# MiM's top plate) onto the next metal2 track below it, the vref track (XMN2's gate and the
# ends of XR2 and XR3): the text is placed at the centre of that track. Nothing else changes,
# so netgen still matches every cell (an internal net's name takes no part in it), while the
# net named vlp in the extracted netlists, the one the benches take for the duty loop's state,
# is vref.
# The check that must catch it: the LVS step's named-net check (signoff/named_nets.tcl): the
# net named vlp must connect to the device terminals of the schematic's vlp.
#   klayout -b -r vlp_label_moved.py -rd input=/abs/in.gds -rd output=/abs/out.gds
# Exits 1 and writes no output when it cannot find the one text, the track under it or exactly
# one track one pitch (0.45 um, cells/leaves.tcl, draw_duty) below it.
import sys
import pya

CELL = "sledtaps_duty"
PITCH_UM = 0.45


def fail(msg):
    sys.stderr.write("vlp_label_moved.py: %s; no output written\n" % msg)
    sys.exit(1)


ly = pya.Layout()
ly.read(input)
cell = ly.cell(CELL)
if cell is None:
    fail("no cell %s" % CELL)
met2 = ly.find_layer(69, 20)
met2_text = ly.find_layer(69, 5)
if met2 is None or met2_text is None:
    fail("no metal2 (69/20) or metal2 text (69/5) layer")

hits = [s for s in cell.shapes(met2_text).each() if s.is_text() and s.text.string == "vlp"]
if len(hits) != 1:
    fail("%d texts 'vlp' on 69/5 in %s, want 1" % (len(hits), CELL))
text = hits[0]
at = text.text.trans.disp
tracks = pya.Region(cell.shapes(met2)).merged()
spot = pya.Region(pya.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
under = tracks.interacting(spot)
if under.count() != 1:
    fail("%d metal2 polygons under the text 'vlp', want 1" % under.count())
ub = under.bbox()
mid = (ub.bottom + ub.top) // 2
pitch = int(round(PITCH_UM / ly.dbu))
below = [p for p in tracks.each()
         if abs((p.bbox().bottom + p.bbox().top) // 2 - (mid - pitch)) <= 1
         and p.bbox().width() > 5 * p.bbox().height()]
if len(below) != 1:
    fail("%d horizontal metal2 tracks one pitch below the vlp track, want 1" % len(below))
bb = below[0].bbox()
to = pya.Point((bb.left + bb.right) // 2, (bb.bottom + bb.top) // 2)
if not below[0].inside(to):
    fail("the centre of the track below is not on it")
moved = pya.Text(text.text)
moved.trans = pya.Trans(to)
cell.shapes(met2_text).erase(text)
cell.shapes(met2_text).insert(moved)
ly.write(output)
print("vlp_label_moved.py: text 'vlp' of %s moved from %s to %s um (the track %s um); wrote %s" %
      (CELL, at.to_dtype(ly.dbu), to.to_dtype(ly.dbu), bb.to_dtype(ly.dbu), output))
