# Design review: the project's answers

The findings R1 to R16 of the design review of the plan (arutrim_csa design review, both tables),
each with the test or run that answers it in this project and its result now. "Full run" is the
whole `signoff run signoff/arutrim_csa.toml` named in the README's results; "sim" is
`signoff sim signoff/arutrim_csa.toml BENCH --corner C` of the same commit. All on the schematic.
The second review's cases are answered in `doc/design_review.rst`.

| id | finding, in short | test or run | result now |
|---|---|---|---|
RESULTS_TABLE
