Logs of `tools/antenna.py` for its parser's tests, from Magic 8.3.629 with the kit's rules. `violations.log` is the check of the two-transistor layout that `draw_violations.py` draws (run it with the layout Python, then `tools/antenna.py antenna_fails.gds antenna_fails LOG`): each gate hangs on a met1 strip with no diffusion, so Magic reports exactly two violations, both on metal1. `clean.log` is the output stage from `make gds`. `truncated.log` is `violations.log` cut in the middle of its second violation, and `garbled.log` has one ratio line mangled.
