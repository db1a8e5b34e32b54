Excerpts of the stock flow's reports and logs for `tests/test_flow.py`, cut down from a run of
`flow/run.sh` on level_ctrl at 25 ns.
