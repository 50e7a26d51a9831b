* CHAIN AND SUPPLIES
.include $ROOT/spice/coil.sp
.include $ROOT/spice/input_coil.sp
.include $ROOT/spice/lat180.sp
.include $ROOT/spice/lat90.sp
.include $ROOT/spice/lat45.sp
.include $ROOT/spice/pair_links.sp
.include $ROOT/spice/clupas.sp
