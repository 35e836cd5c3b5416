characterizer bench, charge source 2% strong

* frames a reading
.param frames=16

* Set the pump's charge source to 5.1 units instead of 5 before the body's transient runs.
* The multiplier scales the device as a whole. An altered width would leave the kit's
* model bin and its junction geometry behind, and ngspice reports no bin for it.
.control
alter @m.xchr.xpump.xmp_source.msky130_fd_pr__pfet_01v8[m] = 5.1
.endc

.include characterizer_body.spice

.end
