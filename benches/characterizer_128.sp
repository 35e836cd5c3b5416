characterizer bench, 128 frames a reading

* frames a reading, pump skew
.param frames=128
.param pump_mismatch=0

.include characterizer_body.spice

.end
