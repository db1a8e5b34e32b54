# Two slow Liberty views in one flow corner

## Symptom
With `CORNERS = slow fast` and both ss_n40C_1v40 and ss_100C_1v40 in
SLOW_LIB_FILES, the routed controller showed 4.818 ns of setup slack. The same
database timed with each view in a corner of its own gave 3.936 ns at
ss_n40C_1v40 and 4.843 ns at ss_100C_1v40.

## Cause
OpenSTA links each corner to the last Liberty file read into it, so the first
slow view was read and logged but never timed.

## Fix
`flow/config.mk` gives each slow view its own corner (`slow` and `slow_hot`),
and the flow bench requires exactly one Liberty file in each corner.
