# Sign-off of the delivered GDS

`tclsh signoff/signoff.tcl -design DIR -size N -step STEP` judges `DIR/sledtaps_lineN.gds`, the
file the compiler delivers. The `.mag` files in `DIR/mag/` are the compiler's intermediates: no
step reads them (`tests/signoff.test`, `signoff-input-no-mag-*`, deletes them and every step
still passes; `tests/delivered.test` damages the GDS alone and LVS fails).

| step | tool | what it judges | figure (row of `spec/spec.tcl`) |
|---|---|---|---|
| `drc` | Magic 8.3 | `gds read` into a fresh Magic, a flattened copy, `drc(full)`: error tiles; the bounding box gives the area | `drc_magic_errors` (SO.drc_magic), `line_area_mm2` (D.line_area) |
| `klayout` | KLayout | the kit's deck `sky130A_mr.drc` with `feol`, `beol`, `offgrid` and `floating_met` | `drc_klayout_items` (SO.drc_klayout) |
| `lvs` | Magic, netgen | the hierarchy extracted from the GDS read into a fresh Magic, against the compiler's schematic, with the kit's netgen setup (pins; transistor W and L, poly resistor L, MiM capacitor W and L, each within its 1 % tolerance; resistors in series through a node of their own are merged and their lengths added, so XR1A and XR1B of the duty cell are compared as one sum), every comparison scored by one rule (below); and each net the benches find by name (vlp) the schematic's net of that name (below) | `lvs_clean` (SO.lvs) |
| `pex` | Magic | C-only extraction (coupling included, no resistance) of a flattened copy of the GDS; the post-layout netlist for the benches, its header carrying the build line; its kit devices counted by model (`nfet_01v8`, `pfet_01v8`, `res_xhigh_po_0p35`, `cap_mim_m3_1`) against the schematic's; it also fails when the post-layout netlist holds no transistor | `pex_device_mismatch` (SO.pex): the devices of any model the post-layout netlist has more or fewer than the schematic |
| `guard` | KLayout (`conductors.py`) | every transistor in the well of its kind and in a closed tap ring of its kind, tied by conductors to its rail; kinds by implant (below) | `devices_without_guard_ring` (UC3.guard_ring_check) |
| `joined` | KLayout (`conductors.py`) | every net joined by the extraction through a well or the substrate is one piece through conductors; every top-level pin name on one conductor net | `nets_joined_through_well` (SO.joined) |

## No stale figures
Each step deletes its figures file (`DIR/signoff/STEP.fig`) before anything else, so a step that
cannot run leaves none. Each figures file carries `# build: gds sha256 <hash> <file>`, the
SHA-256 of the GDS it judged (`spec/build.tcl`); the PEX step writes the same line into the
post-layout netlist's header, and the bench runner copies it into `bench/figures.txt`. The
checker (`spec/check.tcl -gds GDS`) and the unmet list (`spec/unmet.tcl -gds GDS`) refuse a
figures file without that line, naming another GDS, or older than the GDS.

## Joined by conductors, not by a well: how and why
Magic's extraction treats the nwell and the substrate as nodes: two metal pieces that meet only
through a well tap and the well come out as one net, and netgen then reports `Circuits match
uniquely.` (*Layout sign-off on this machine*, "Joins through a well pass LVS"). On silicon
such a net runs its current through the well. The check reads the GDS in KLayout
(`signoff/conductors.py`, its Python API) and:

1. extracts the connectivity of the flattened layout over conductors only: source/drain
   diffusion (diffusion split by the gate poly), tap, poly (resistor bodies excluded), licon,
   li1, mcon, metal1 to metal5 and their vias, the MiM top plate through via3. Wells and
   substrate are not conductors;
2. rebuilds the nets that Magic's extraction sees by joining, over those conductor nets, each
   n-tap (tap under nsdm inside nwell) to its nwell and each p-tap (tap under psdm outside
   nwell) to one substrate node (union-find);
3. counts every such net made of more than one conductor piece, and every top-level pin name
   whose labels land on more than one conductor net.

Why this means, among those the issue "Sign-off holes" named: a second Magic extraction with the wells taken out
of the connectivity would need an edited copy of the kit's tech file, which the kit does not
ship and which would have to follow every kit update; comparing metal-only components with the
LVS nets needs a map between Magic's net names and geometry. KLayout reads the same GDS, its
connectivity rules are the kit's GDS layers written out here in a few lines, and both the
conductor nets and the well joins come from one extraction, so the two views cannot disagree
about geometry. The same extraction gives the guard check its answer to "is this ring tied by
metal to its rail": the ring's conductor net must be the net of the top-level `vss` (nfet) or
`vdd` (pfet) label.

A report that cannot be trusted (no device, no label, a summary that disagrees with its records,
an unparsed line, no `end` line) is an error, and the step exits 1 with no figures. The guard
step also refuses to judge when it finds another number of transistors than the schematic holds;
it and the PEX step read the schematic before running KLayout or Magic, so a missing schematic
fails at once.

## Kinds by implant (guard and joined)
`conductors.py` reads each kind from the implants, as the kit's KLayout LVS rule deck for
sky130A derives them (its section "LAYERS DERIVATIONS": `ngate`, `pgate`, `ptap_conn`,
`ntap_conn`): a transistor whose gate lies under `nsdm` is an nfet, under `psdm` a pfet (under
neither or both: the check cannot judge, an error); a p-tap is tap under `psdm` outside nwell, an
n-tap tap under `nsdm` inside nwell. A pfet must sit in nwell and an nfet outside it (the
device record's `well`); a transistor enclosed by closed tap loops of other kinds only is
reported `ring wrong` with the innermost loop's kind (`nsdm_substrate`: an n-implant ring
outside nwell; `psdm_nwell`; and so on). So a ring drawn with the wrong implant, and a pfet drawn without
nwell, fail the guard step by name (`tests/conductors.test`, conductors-1.13 to 1.15, on
synthetic cases; on the built line `tests/signoff.test`, signoff-fault-ring_implant_swapped-guard,
and `tests/delivered.test`, delivered-fault-nwell_removed_bias-guard-named). In the
joined check only p-taps join the substrate and only n-taps their nwell; a tap of another kind
joins nothing.

## One rule for every netgen comparison
netgen compares each subcircuit, then the top cell. A subcircuit that does not match alone is
flattened into the cells that instance it ('Flattening non-matched subcircuits') and its devices
are compared again there; one that matches with port errors (a net the extraction took for a
port: a GDS written with another record order was found to make Magic extract the duty cell's
vlp as a port; the tests here make such netlists directly, not that GDS) has its pins altered to
match and is not flattened. The step scores every comparison alike: it
is clean when netgen reports `Netlists match uniquely.` and `Cell pin lists are equivalent.` for
it; any other (port errors, pins altered to match, not matching, symmetries) fails the step
unless netgen flattened that cell and the flattened comparison matches (the top cell's final
result `Circuits match uniquely.`). Property errors anywhere fail. The step prints a line for
each comparison that was not clean, with what netgen reported and why it passes or fails
(`tests/signoff.test`, signoff-lvs-rule-*, on netgen runs of small netlists in
`tests/cases/signoff/netgen/`).

## Nets the benches find by name
netgen matches nets by their connections; the name of an internal net takes no part in it. The
benches find the duty loop's state by name (`benches/line_deck.tcl`: the list `named_nets`,
today `vlp`, and the lookup `named_node`), so a label moved onto another wire would pass netgen
and send the benches to another node. The LVS step's check (`signoff/named_nets.tcl`) reads the
benches' own list and lookup: in Magic's extracted netlist and in the schematic, each flattened
through its subcircuits, the net the benches would find must connect to the same kit-device
terminals (model and terminal, source and drain one terminal, a resistor's two ends one) as the
schematic's net of that name; a schematic net whose terminals another net shares cannot be
judged (an error). Otherwise lvs_clean is 0 and the step names the net and both lists of
terminals (`tests/signoff.test`, signoff-fault-vlp_label_moved-lvs: the label moved onto the
vref track in a copy of the GDS).

## The duty cell in the sign-off
The duty cell (`sledtaps_duty`) brings the kit's poly resistor (`res_xhigh_po_0p35`, drawn as a
snake of segments) and MiM capacitor (`cap_mim_m3_1`) into the line. Magic's extraction counts
a snake's bends in its length: the leaf script picks the segment length from a trial
extraction of the device cell so that the snake extracts within 0.1 % of the schematic's L
(67.99 um for 68 um in the builds of this change). The joined check treats the resistor bodies
(poly under the `poly_res` marker) and the MiM (metal3 under `capm`) as non-conductors, so the
ends of a resistor and the plates of the capacitor are separate conductor nets; in the built
line vdd and vss (joined by XR2 and XR3 in series) and the duty cell's net `vlp` (the MiM's top
plate; its bottom plate is vss) each land on a conductor net of their own
(`tests/conductors.test`, conductors-4.4). The label `vlp` on the duty cell's vlp track names
that net in the extracted netlists: `vlp` in the LVS netlist's `sledtaps_duty`, `DUTY.vlp` in the
flattened post-layout netlist's `sledtaps_line<N>`.

## Figures of the untouched lines
See the closing note of the issue "Sign-off holes", which built this, and the README's figures
section, each naming its run.
