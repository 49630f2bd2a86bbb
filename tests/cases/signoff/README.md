# Sign-off parser cases: inputs written for this project

Written for `tests/signoff.test` (not taken from a tool run; those are in
`tests/fixtures/signoff/`). Each file is read by one parser or check of `signoff/signoff.tcl`
(the netgen cases through netgen first); the verdict each must give is the one below, and the
test checks it.

## netgen LVS reports (parse_lvs)
| file | content | verdict |
|---|---|---|
| `lvs_clean.txt` | `Final result: Circuits match uniquely.` | clean 1 |
| `lvs_match_then_property_errors.txt` | `Circuits match uniquely.` followed by `Property errors were found.` | clean 0 |
| `lvs_do_not_match.txt` | `Final result: Netlists do not match.` | clean 0 |
| `lvs_port_errors.txt` | `Final result: Circuits match uniquely with port errors.` | clean 0 |
| `lvs_pin_matching_failed.txt` | `Final result: Top level cell failed pin matching.` | clean 0 |
| `lvs_symmetries.txt` | `Final result: Circuits match with 2 symmetries.` | clean 0 |
| `lvs_two_finals_last_fails.txt` | a clean final result, then a last one `Netlists do not match.` | clean 0 (the last wins) |
| `lvs_two_finals_last_clean.txt` | `Netlists do not match.`, then a last one `Circuits match uniquely.` | clean 1 (the last wins) |
| `lvs_no_final.txt` | a report cut before `Final result:` | error |
| `lvs_empty.txt` | empty | error |

`lvs_two_finals_last_clean.txt` carries `Cell pin lists are equivalent.` in its last run: under
the one rule of `parse_lvs` a comparison without it is not clean.

## netgen cases (`netgen/`, run through netgen by the test; parse_lvs)
Small netlists; the test runs netgen (the step's `run_netgen`, the kit's setup) on each layout
against `schematic.spice` (cell `top`, which instances cell `pair`: two inverters in series
through the internal net `m`) and scores the report with `parse_lvs`.

| file | content | verdict |
|---|---|---|
| `schematic.spice` | the reference | - |
| `layout_clean.spice` | the same circuit, other instance names and pin order | clean 1, no note |
| `layout_port_error.spice` | `m` a pin of `pair`, joined to a net of its own in `top`: netgen reports `pair` matching with port errors and does not flatten it; the final result reads `Circuits match uniquely.` | clean 0, a note on `pair` |
| `layout_flattened_match.spice` | the second inverter's nfet drawn in `top`, joined to `m` through a pin: `pair` does not match alone, netgen flattens it, `top` matches | clean 1, a note on `pair` saying why it passes |
| `layout_flattened_mismatch.spice` | as the previous, the nfet's gate on `in`: `pair` flattened, `top` does not match | clean 0 |

## PEX device counts (`pex/`; count_devices, schematic_devices, pex_verdict)
| file | content |
|---|---|
| `schematic.spice` | `top`: two instances of `leaf` (one nfet, pfet, resistor, MiM each) and one more nfet |
| `post_layout.spice` | the same devices, flat, in the PEX step's form (X lines naming kit models, C lines); the tests copy or remove one line of a model to make each case one device off |
| `schematic_passive.spice`, `post_layout_passive.spice` | a resistor and a MiM, no transistor: counts equal, the verdict fails |
| `schematic_one_fet.spice`, `post_layout_one_fet.spice` | the same and one nfet: the passing twin |

## Named nets (`named_nets/`; signoff/named_nets.tcl)
| file | content | verdict |
|---|---|---|
| `schematic.spice` | `top` instancing `duty` (as XDUTY): `vlp` joins a resistor end, the MiM's c0 and XMN1's gate; `vref` two resistor ends and XMN2's gate | the reference |
| `layout_ok.spice` | the schematic in the form of Magic's extraction (devices in cells of their own, other port orders and names), the label `vlp` on the schematic's vlp | ok |
| `layout_moved.spice` | the label `vlp` on the schematic's vref net | fails, naming vlp |
| `layout_none.spice` | no net ending in `vlp` | fails |
| `layout_two.spice` | the vref net named `vref_vlp`: two nets end in `vlp` | fails |
| `schematic_twins.spice` | a net `other` wired as `vlp` is | error (cannot tell the two apart) |

## Magic DRC reports (parse_magic_drc; the form the sign-off's Magic step writes)
| file | content | verdict |
|---|---|---|
| `drc_clean.txt` | `error_tiles 0`, a bounding box, no rule | count 0 |
| `drc_two_rules.txt` | `error_tiles 3`, two rules | count 3, two rules |
| `drc_first_line_changed.txt` | first line `error tiles 0` | error |
| `drc_zero_count_one_rule.txt` | `error_tiles 0` with one rule listed | error (count disagrees) |
| `drc_count_without_rules.txt` | `error_tiles 2` with no rule listed | error (count disagrees) |
| `drc_unparsed_line.txt` | a rule text without the `rule {..} boxes {..}` form | error |
| `drc_no_bbox.txt` | no `bbox_um` line | error |
| `drc_garbled_bbox.txt` | `bbox_um` with a non-number | error |
| `drc_empty.txt` | empty | error |

## KLayout report databases (parse_lyrdb)
| file | content | verdict |
|---|---|---|
| `lyrdb_clean.lyrdb` | complete, empty `<items>` section | 0 items |
| `lyrdb_self_closing_items.lyrdb` | complete, `<items/>` | 0 items |
| `lyrdb_two_items.lyrdb` | complete, two items | 2 items |
| `lyrdb_truncated.lyrdb` | cut inside the first item | error |
| `lyrdb_no_items.lyrdb` | complete but without an `<items>` section | error |
| `lyrdb_empty.lyrdb` | empty | error |
