# provisional row-height run for the template tests, not a result of layout/row_height.py
[[variant]]
tracks = 12
digibnd = false
drc_errors = 0

[[variant]]
tracks = 13
digibnd = false
drc_errors = 0
