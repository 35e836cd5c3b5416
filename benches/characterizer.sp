characterizer bench

* frames a reading, pump skew
.param frames=16
.param pump_mismatch=0

.include characterizer_body.spice

.end
