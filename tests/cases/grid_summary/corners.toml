# Two corners of a grid, for tests/test_grid_summary.py.
[[corner]]
name = "c1"
[[corner]]
name = "c2"
