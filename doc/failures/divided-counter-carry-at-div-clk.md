# Divided counter too slow for div_clk at the slow corner

## What was seen

The synthesis timing estimate on c97c848 at ss_100C_1v60 missed div_clk (3.0 ns) by 1.78 ns. The path ran from binary[0] through eight half adders in a row to binary[9] of the divided counter.

## Cause

The stock synthesis recipe maps every adder and incrementer to the kit's half and full adder cells as a ripple chain, about 0.43 ns a bit for a half adder at that corner. A 10-bit increment in one divided cycle cannot fit 3 ns that way.

## Fix

The counter registers the carry into every bit one divided edge ahead, so the increment is a single XOR gate. The carry above bit 4 takes the AND of the upper bits from a register that changes only when the low four bits wrap, and its next value is formed during the 16 edges before that wrap, so no carry term is wider than five inputs. The Gray code on the reference side is decoded as a parity tree instead of a chain of XOR gates. The counter counts as before, edge for edge: the divided counter's testbench checks its Gray register, its synchronised count and the count's step against a plain count over five wraps, and the former counter passes the same testbench. div_clk has +0.79 ns of setup slack at ss_100C_1v60 in the estimate that the logic guide records.
