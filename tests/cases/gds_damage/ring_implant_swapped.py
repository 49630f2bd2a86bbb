# DELIBERATE TEST BUG: draws, in the GDS only, the guard ring of the buffer's nfet with the wrong
# implant: in the nfet's device cell (the one sky130_fd_pr__nfet_01v8_* cell that
# sledtaps_buffer instances; no other cell uses it), every psdm shape (94/20: the ring's
# implant) is moved to nsdm (93/44). The ring is still closed and tied to vss by metal, but it is
# an n-implant ring outside nwell, not a p-tap: every buffer instance's nfet (10 on the 8-stage
# line) loses its substrate guard ring.
# The check that must catch it: the guard step (ring wrong, loop nsdm_substrate); Magic DRC and
# LVS catch it too.
#   klayout -b -r ring_implant_swapped.py -rd input=/abs/in.gds -rd output=/abs/out.gds
# Exits 1 and writes no output when it cannot find the buffer, exactly one nfet cell in it, psdm
# in that cell, or when another cell uses that nfet cell.
import sys
import pya

CELL = "sledtaps_buffer"


def fail(msg):
    sys.stderr.write("ring_implant_swapped.py: %s; no output written\n" % msg)
    sys.exit(1)


ly = pya.Layout()
ly.read(input)
buf = ly.cell(CELL)
if buf is None:
    fail("no cell %s" % CELL)
psdm = ly.find_layer(94, 20)
nsdm = ly.find_layer(93, 44)
if psdm is None or nsdm is None:
    fail("no psdm (94/20) or nsdm (93/44) layer")
nfets = sorted(set(i.cell.name for i in buf.each_inst() if i.cell.name.startswith("sky130_fd_pr__nfet_01v8")))
if len(nfets) != 1:
    fail("%d nfet device cells in %s, want 1" % (len(nfets), CELL))
dev = ly.cell(nfets[0])
users = set(ly.cell(p.parent_cell_index()).name for p in dev.each_parent_inst())
if users != {CELL}:
    fail("%s is used by %s, want %s only" % (dev.name, sorted(users), CELL))
moved = [s.polygon for s in dev.shapes(psdm).each() if not s.is_text()]
if not moved:
    fail("no psdm in %s" % dev.name)
dev.shapes(psdm).clear()
for p in moved:
    dev.shapes(nsdm).insert(p)
ly.write(output)
print("ring_implant_swapped.py: %d psdm shapes of %s moved to nsdm; wrote %s" % (len(moved), dev.name, output))
