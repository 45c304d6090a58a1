Layouts for the tests of `tools/implant_rules.py`. `cases.py` lists each case's boxes; the tests draw each case into a GDS of its own with klayout.db in a temporary folder, so no GDS is committed. The enclosures are chosen so that each answer is known from the drawing: the rule's least value, a value 0.055 um or 0.025 um short of it, half of it, and a tap that crosses hvi's edge.
