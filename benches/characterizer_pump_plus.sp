characterizer bench, charge source 2% strong

* frames a reading, pump skew
.param frames=16
.param pump_mismatch=0.02

.include characterizer_body.spice

.end
