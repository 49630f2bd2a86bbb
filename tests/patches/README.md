# Planted faults: patches and GDS damage scripts

Deliberate test bugs, never applied to the product. Each one damages a copy and names the
check that must fail on it; a passing twin is the same change just inside the rule, which the
same check must pass. Every patch starts with a `DELIBERATE TEST BUG` line and says in its
header (before the first `--- ` line) what it plants; every script in
`tests/cases/gds_damage/` starts with `# DELIBERATE TEST BUG:`.

How they are applied:
- **Source patches** (`--- a/cells/...`, `--- a/compiler/...`): `patch -p1 --fuzz=0 --forward
  --no-backup-if-mismatch` on a copy of the folders `compiler/ cells/ spec/ signoff/`
  (`apply_patch` in `tests/lib/copy.tcl`), then the line is built from the copy.
- **Netlist patches** (`--- a/sledtaps_line8.spice`): the same `patch` with `-d DESIGN` on a copy
  of a built 8-stage line; only the schematic netlist (the LVS reference) changes, the layout is
  the one built.
- **GDS damage scripts** (`tests/cases/gds_damage/NAME.py`): `klayout -b -r NAME.py -rd
  input=/abs/in.gds -rd output=/abs/out.gds` on the GDS of a built line; the `.mag` files are
  left as built. A script exits non-zero and writes no output when it cannot find what it is to
  damage.

Check names are the sign-off steps of `signoff/signoff.tcl -step ...`: `drc` (Magic drc(full)
of the GDS read back, flattened), `klayout` (the kit's KLayout DRC deck), `lvs` (Magic
extraction of the GDS read back, netgen, and the nets the benches find by name), `guard` (every
transistor in the well of its kind and a closed tap ring of its kind tied by conductors to its
rail), `joined` (nets that extraction joins through a well must also be joined by conductors).

## Source patches

| Patch | Plants | Check that must catch it | Passing twin | Used by |
|---|---|---|---|---|
| `drc_met1_spacing_013` | metal1 rectangle at the top level 0.13 um below the vdd rail (rule 0.14 um), bridged to the rail at its left end so that it is not floating metal | `drc` (met1.2) and `klayout` (m1.2) | `drc_met1_spacing_014` | tests/signoff.test |
| `drc_met1_spacing_014` | the same rectangle 0.14 um below the rail: exactly the rule | passing twin: `drc` and `klayout` must pass | (is the twin of `drc_met1_spacing_013`) | tests/signoff.test |
| `lvs_net_open` | the stage's metal1 jog MPS drain to MPW source (starved node sp) not drawn | `lvs` | none | tests/signoff.test |
| `lvs_nets_shorted` | top-level metal2 rectangle joining tap1 and the vp strap | `lvs` | none | tests/signoff.test |
| `guard_ring_missing` | the stage's nfet switch XMNW drawn without its guard ring (every stage) | `guard` (10 devices) | none | tests/delivered.test |
| `vdd_cut_leaf` | the buffer leaf's vdd metal1 rail cut 0.3 um at its left edge (every buffer instance); vdd joined only through the nwell | `joined` (1 net); `lvs` and `drc` still pass | none | tests/delivered.test |
| `guard_tie_erased` | the metal1 tie from the stage nfet switch MNW's guard ring to vss not drawn (`TieToRail $MNW` dropped); the ring is isolated by conductors | `guard` (10 devices) and `joined` (1 net); `lvs` and `drc` still pass | none | tests/delivered.test |
| `guard_ring_open_buffer` | the right side of the buffer nfet's guard ring (tap, tap contacts, li) erased in its own device cell (W 1.1 / L 0.3, used by that device only): 10 open rings (U0 .. U8 and the load buffer ULOAD) | `guard` (10 devices) | none | tests/delivered.test |
| `nwell_removed_bias` | no nwell under the bias pfet: its own device cell (extra generator parameter, so it no longer shares its cell with the duty cell's XMPQ and XMPI, same W and L) without nwell, and the bias leaf's nwell band erased | `drc` (error tiles against 0) and `guard` (1 device: a pfet in the substrate, its ring of the wrong kind) | none | tests/delivered.test |
| `pin_label_moved` | the top-level vctrl pin painted and labelled on the vp strap instead of the vn strap | `lvs` (Top level cell failed pin matching) | none | tests/delivered.test |

## Netlist patches (schematic of a built line; layout unchanged)

The kit's netgen setup allows a relative difference of 0.01 in W and L (2|a-b|/(a+b)) of a
transistor and of a MiM capacitor, and in L of a poly resistor. It merges resistors in series
through a node of their own and adds their lengths: the duty cell's XR1A and XR1B (joined only
at r1m) are compared as one sum, so a length fault in one of them alone would be diluted; the
resistor patches change XR2, which is compared alone.

| Patch | Plants | Check that must catch it | Passing twin | Used by |
|---|---|---|---|---|
| `lvs_w_1011` | stage XMPS w 5 -> 5.055 (x1.011) | `lvs` (property error) | `lvs_w_1009` | tests/signoff.test |
| `lvs_w_1009` | stage XMPS w 5 -> 5.045 (x1.009) | passing twin: `lvs` must pass | (twin of `lvs_w_1011`) | tests/signoff.test |
| `lvs_w_0989` | stage XMPS w 5 -> 4.945 (x0.989) | `lvs` (property error) | `lvs_w_0991` | tests/signoff.test |
| `lvs_w_0991` | stage XMPS w 5 -> 4.955 (x0.991) | passing twin: `lvs` must pass | (twin of `lvs_w_0989`) | tests/signoff.test |
| `lvs_l_1011` | stage XMNS l 2 -> 2.022 (x1.011) | `lvs` (property error) | `lvs_l_1009` | tests/signoff.test |
| `lvs_l_1009` | stage XMNS l 2 -> 2.018 (x1.009) | passing twin: `lvs` must pass | (twin of `lvs_l_1011`) | tests/signoff.test |
| `lvs_l_0989` | stage XMNS l 2 -> 1.978 (x0.989) | `lvs` (property error) | `lvs_l_0991` | tests/signoff.test |
| `lvs_l_0991` | stage XMNS l 2 -> 1.982 (x0.991) | passing twin: `lvs` must pass | (twin of `lvs_l_0989`) | tests/signoff.test |
| `lvs_stage_ports_swapped` | ports vp and vn swapped in the `.subckt sledtaps_stage` line, body unchanged | `lvs` | none | tests/signoff.test |
| `lvs_mim_w_1011` | duty XC1 w 22 -> 22.242 (x1.011) | `lvs` (property error) | `lvs_mim_w_1009` | tests/signoff.test |
| `lvs_mim_w_1009` | duty XC1 w 22 -> 22.198 (x1.009) | passing twin: `lvs` must pass | (twin of `lvs_mim_w_1011`) | tests/signoff.test |
| `lvs_res_l_1011` | duty XR2 l 68 -> 68.748 (x1.011; the layout's snake extracts as 67.99, 1.11 % away) | `lvs` (property error) | `lvs_res_l_1009` | tests/signoff.test |
| `lvs_res_l_1009` | duty XR2 l 68 -> 68.612 (x1.009; 0.91 % from the layout's 67.99) | passing twin: `lvs` must pass | (twin of `lvs_res_l_1011`) | tests/signoff.test |

## GDS damage scripts (`tests/cases/gds_damage/`; the GDS is damaged, the .mag files are not)

| Script | Damages | Check that must catch it | Passing twin | Used by |
|---|---|---|---|---|
| `via_deleted.py` | the via1 (68/44) in cell `sledtaps_stage` joining the metal2 input segment (under the text `in`) to the gate wire: every stage's input open | `lvs` (Top level cell failed pin matching) | none | tests/delivered.test |
| `vdd_cut_one_buffer.py` | the 4th `sledtaps_buffer` instance from the left (U3) pointed at a copy `sledtaps_buffer_vddcut` whose vdd rail is cut 0.3 um at its left edge (metal1 68/20 and metal1 pin 68/16) | `joined` (1 net, vdd in 2 pieces); `lvs` and `drc` still pass | none | tests/delivered.test |
| `ring_open_one_device.py` | the 3rd `sledtaps_buffer` instance (U2) pointed at a copy `sledtaps_buffer_ringopen` whose nfet uses a copy `<nfet cell>_ringopen` with the ring's right-side tap (65/44) and the licon, li and mcon on it erased | `guard` (1 device) | none | tests/delivered.test |
| `ring_implant_swapped.py` | in the buffer's nfet device cell (used by `sledtaps_buffer` only), every psdm shape (94/20, the guard ring's implant) moved to nsdm (93/44): each of the 10 buffer nfets sits in a closed ring of n-implant outside nwell, tied to vss | `guard` (10 devices, ring wrong, loop nsdm_substrate); DRC and LVS catch it too | the untouched line | tests/signoff.test |
| `vlp_label_moved.py` | the text `vlp` (69/5) of `sledtaps_duty` moved from the vlp track onto the centre of the metal2 track one pitch (0.45 um) below it, the vref track | `lvs` (the named-net check: the net named vlp connects to the device terminals of the schematic's vref, not vlp); netgen alone still matches | the untouched line (`signoff-clean-line8-lvs-vlp`) | tests/signoff.test |
