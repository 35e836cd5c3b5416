characterizer bench

* frames a reading
.param frames=8

.include characterizer_body.spice

.end
