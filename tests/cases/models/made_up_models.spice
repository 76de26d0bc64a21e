* made-up model file that the good section of made_up.lib.spice includes
.param made_up_width=1
