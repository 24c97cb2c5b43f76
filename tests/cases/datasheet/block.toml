# a drawn block's configuration in the small case: one row at two corners
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_1v80_27c"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_0c"
process = "ss"
vdd = 1.62
temp = 0

[[bench]]
name = "block"
deck = "benches/block.sp"

[[spec]]
name = "level"
about = "Output level of the block"
figure = "block.level"
min = 0.4
max = 0.5
unit = "V"
