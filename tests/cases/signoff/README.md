# Sign-off parser cases: inputs written for this project

Written for `tests/signoff.test` (not taken from a tool run; those are in
`tests/fixtures/signoff/`). Each file is read by one parser of `signoff/signoff.tcl`; the verdict
each must give is the one below, and the test checks it.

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
