# The rule table and its probes

Each design-rule row of `tech/sg13g2/rules.tsv` has a one-rule DRC probe pair, written by
`csr gds --out F.gds --index F.tsv`: the probe drawn at the value must be clean in the kit's
`run_drc.py --no_density` (full deck, extra rules on), the probe one 5 nm step tighter must be
flagged by exactly the kit rules named in the table. The row values (height, rails, ties, wells,
implants) are checked by the kit DRC of an empty row template, alone and in abutted, mirrored rows; it is not a
library cell. `tests/test_probes_drc.py` runs all probes in one DRC run and shows that moving a
table value by one grid step makes its probe check fail.

