characterizer bench, 128 frames a reading

* frames a reading
.param frames=128

.include characterizer_body.spice

.end
