characterizer bench

* frames a reading
.param frames=16

.include characterizer_body.spice

.end
