# Datasheet fixtures (tests/test_datasheet_check.py)

`<block>.json` is the `results.json` that `blocks/<block>/datasheet.md` was rendered from, written
with it by a full sign-off (`make`, or `avocet datasheet` on full results).

`tests/test_datasheet_check.py` renders each committed datasheet's text again from it, in a
scratch folder, and compares every figure to its printed digits and the words around it; so does
`avocet datasheet-check [BLOCK...]`. The plots are not drawn for the check: no printed figure
comes from the tables they are drawn from. Do not edit these files: a full sign-off rewrites them
with the datasheet.
