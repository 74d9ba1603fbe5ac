# The generated cells are the point of the block, so the resizer may not remove or resize them. It
# is set after the power grid, because global_connect skips an instance that is dont_touch.
set_dont_touch [get_cells *]
