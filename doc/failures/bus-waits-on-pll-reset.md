# APB transfers waited for the PLL's reset

## Symptom

A transfer issued while rst_n was held stayed in wait states until two cycles after rst_n was released. In the logic bench's bus cases on the register block of 9ea58eb, with rst_n held for 8 cycles, a read issued in the cycle of the assertion took 9 wait states, and 99 of 143 transfers issued from the assertion to four cycles after the release waited. A bus master without a time-out hangs for as long as firmware keeps the PLL in reset, for example while it reads STATUS before the release. The registers were also reset with the PLL, so a value written to MANUAL before the pulse read back as its reset value afterwards.

## Cause

The register block ran on the PLL's synchronised reset, and pready was that reset. The wait states kept an early write from being lost while the block was in reset. Refusing writes during reset instead would have lost the usual boot-time RATIO write, and an answer that depends on rst_n itself would have put an asynchronous input into pready and pslverr.

## Fix

The register block runs on the bus's own reset, presetn, released through two flops on ref_clk. pready is tied high and pslverr is decoded from the bus inputs alone, so no reset reaches either. The registers keep their values through rst_n, and STATUS shows the RESET state until the sequencer leaves it. A RATIO write made while rst_n is held is kept, and the band search after the bias wait takes it. The sequencer also loads the divider from RATIO when it enters the bias wait, because RATIO may now differ from its reset value there. The bus cases of the logic bench (bus_reset_reads and bus_reset_ratio_write) hold these points in every cycle around an rst_n pulse.
