* made-up model library for the section reader: one good section and the others refused
.lib good
.param made_up_factor=1
* a comment inside the section
.include made_up_models.spice
.endl good

.lib nested
.param made_up_factor=1
.lib made_up.lib.spice good
.endl nested

.lib broken
.include absent_models.spice
.endl broken

.lib Spaced
.include made_up_models.spice made_up_models.spice
.endl Spaced

.lib unended
.param made_up_factor=1
