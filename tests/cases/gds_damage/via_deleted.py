# DELIBERATE TEST BUG: deletes one via1 (68/44) from the GDS only (the .mag files are left
# alone): the via in cell sledtaps_stage that joins the stage's metal2 input segment (the
# polygon under the stage's 'in' pin text, 69/5) to the metal1 gate wire of the switching pair.
# The shape is in the stage cell, so in every stage instance the input no longer reaches the
# gates. The check that must catch it: netgen LVS of the GDS read into a fresh Magic (final
# result not 'Circuits match uniquely.'); extraction of the .mag files would not see it.
#   klayout -b -r via_deleted.py -rd input=/abs/in.gds -rd output=/abs/out.gds
# Exits 1 and writes no output when it cannot find exactly that one via.
import sys
import pya


def fail(msg):
    sys.stderr.write("via_deleted.py: %s; no output written\n" % msg)
    sys.exit(1)


ly = pya.Layout()
ly.read(input)
cell = ly.cell("sledtaps_stage")
if cell is None:
    fail("no cell sledtaps_stage")
via1 = ly.find_layer(68, 44)
met2 = ly.find_layer(69, 20)
met2_text = ly.find_layer(69, 5)
if via1 is None or met2 is None or met2_text is None:
    fail("no via1 (68/44), metal2 (69/20) or metal2 text (69/5) layer")

# the stage's input pin: the text 'in' on metal2, and the metal2 polygon under it
texts = [s.text for s in cell.shapes(met2_text).each() if s.is_text() and s.text.string == "in"]
if len(texts) != 1:
    fail("%d texts 'in' on 69/5 in sledtaps_stage, want 1" % len(texts))
at = texts[0].trans.disp
spot = pya.Region(pya.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
segment = pya.Region(cell.shapes(met2)).merged().interacting(spot)
if segment.count() != 1:
    fail("%d metal2 polygons under the text 'in', want 1" % segment.count())

# the one via1 of this cell on that segment
hits = [s for s in cell.shapes(via1).each() if not pya.Region(s.polygon).interacting(segment).is_empty()]
if len(hits) != 1:
    fail("%d via1 shapes on the input segment of sledtaps_stage, want 1" % len(hits))
before = cell.shapes(via1).size()
gone = hits[0].box.to_dtype(ly.dbu)
cell.shapes(via1).erase(hits[0])
if cell.shapes(via1).size() != before - 1:
    fail("the via was not deleted")
ly.write(output)
print("via_deleted.py: deleted via1 %s (um) of sledtaps_stage, %d via1 shapes left in that cell; wrote %s" %
      (gone, before - 1, output))
