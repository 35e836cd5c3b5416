# Bit-for-bit test across hosts

## Symptom

The whole `.ci/run` on a clean clone of commit 3205fe9 ended with signoff's SIGNOFF OPEN and one failed test, `test_noise_off_repeats_the_old_response_bit_for_bit`. The SHA-256 of the noiseless model's 256-cycle phase response differed from the stored digest, and sample 10 read `-0x1.be90c55ab7efcp-38` against the stored `-0x1.be90c55ac088cp-38`. On the host that stored the digest the same test passed.

## Cause

The test compared the floating-point response of the model bit for bit with a digest taken on another host. Hosts of one kind differ in the last bits of such results. The model at commit 5349833, from before the phase noise was added, gave the same digest as the present model on this host, so the model itself had not changed.

## Fix

The response of the model at commit 5349833 is stored in `tests/cases/quiet_response.txt`, written by `scripts/quiet_response.py` from a checkout of that commit. The test compares the present model's response with it within 1e-18 s. Sample 10 differed by 2.8e-23 s between the two hosts, and a change to the loop moves the response by picoseconds. The check that a phase noise of zero leaves the response unchanged stays exact, because both responses are computed in the same process. The fine-code headroom of the ramp is compared within 1e-9 points in place of exactly.

The rest of the pytest suite was then read through for other exact comparisons of floating-point results. Each one that remains compares two results computed in the same process, a value that is exact by construction (a literal passed through, a sum of binary fractions, an interpolation weight of 0 or 1) or integers such as counts and codes, so no other test depends on the last bits of a host.
