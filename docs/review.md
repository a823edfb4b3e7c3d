# Design review: tests and results

The design review of the plan found ten faults (R1 to R10) and a second reading found one more
(S1); their failing cases and fixes are in doc/design_review.rst. This table gives, for each, the
test or run that shows the case and the fix holding, its result, and the run that made it.
Review runs apply a patch from tests/review/ to a copy of the tree with
`scripts/review_case.sh CASE BENCH [options]`; the product itself carries no switch for them.
Runs named "milestone 2" need corners closed, mismatch or layout, and have not been made.

REVIEW_TABLE
