# Loop deck without an operating point at ff_cold

## Symptom

The loop run at ff_cold stops before its first time point. ngspice tries dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point in turn, fails in each, and spends about 280 s of CPU doing so. The bench then exits non-zero, and the rows of this corner print no figure. The same deck converges at tt and ss_hot by dynamic gmin stepping. The oscillator fixture, the placement run (oscillator and divider) and the TDC transfer deck all converge at ff_cold.

## Cause

The operating point of the whole deck has no margin at ff_cold, and no single block accounts for it. These operating points of the transient were run on the ff_cold deck, with reltol 2e-3 unless stated:

| Deck | Operating point | CPU |
|---|---|---|
| the loop deck as the bench writes it | failed | 282 s |
| with the logic's bridges at 0.5 V for an unknown state (the first run) | failed | 270 s |
| with the default reltol | failed | |
| with itl1=500, or with gmin=1e-10 | gmin and source stepping failed | |
| with the characterizer's reset flop replaced by a buffer (scratch copy) | gmin and source stepping failed | |
| with each fine-code bridge giving its preset level for an unknown state, with and without the fine-code initial condition | failed | 263 s |
| transient operating point alone, 50 ps steps | the first solve converges, the second one, after the logic's first outputs, fails | 205 s |
| without the initial condition on the ring node | converged by true gmin stepping | 157 s |
| without the characterizer | converged by true gmin stepping | 70 s |
| without the TDC | converged by true gmin stepping | 56 s |

The one block that is hard on its own is the divider. Its TSPC cells hold nodes that no device drives while the clock stands still, so their DC level is set only by leakage and gmin. The divider alone, with its input held at either level, does not converge by the direct method at any corner, and at ff_cold dynamic gmin stepping fails on it too (true gmin stepping gets there in 953 and 2179 iterations). The sense flops of the TDC and the replica line carry nodesets, but the characterizer's input flop (int_reset retimed on ref) has no reset, so it stands in a metastable state at the operating point. The initial condition that starts the ring holds one ring node at 0 V against the stage that drives it.

A start without an operating point (`uic`, every node from 0 V) was tried as well. It runs, but the bias reference and the ring take over 100 ns to settle (the first clock edge comes at 60 ns), which is longer than the five preset cycles.

## Fix

The bench does not reach the operating point at ff_cold yet, so the rows lock_corners and clock_duty stay open at that corner. The deck now gives the logic's outputs 0 V for an unknown state, so no kit buffer behind a bridge starts halfway through its transition, but that alone does not converge.

The most promising fix lies in the divider. A `.nodeset` in the TSPC cell for one consistent state of its flops, as the sense flop has for its latch, would let the direct method or dynamic gmin stepping converge on it and give the whole deck margin again. An asynchronous set of the characterizer's reset flop from int_reset (the usual reset synchroniser, with the release still on the falling edge of ref) would remove its metastable state as well, although that alone did not make the deck converge.

## Defined starts

Every dynamic or bistable node of the deck was then given a defined start, and the deck reaches its operating point at ff_cold.

| Node | Start |
|---|---|
| TSPC cells of the divider | Each cell starts every flop at 0 with its clock low. fo, b and mod_out, which hold only charge while the clock is low, are initial conditions at 0 V, and the first and precharged stages, which are driven then, have nodesets. fo of a cell is the next cell's clock, so the chain is consistent when the divider's input is low. |
| Ring of the DCO | The header node of the first stage (xcore.h1) is held at 0 V with xcore.n1, so that the first stage can neither pull n1 up nor down. n1 at 0 V then no longer fights its stage, n2 and the ring output follow as a consistent static state, and the ring output is low, as the divider needs. The header, a current source, delivers its current into the held node until the first time point, and the ring starts as h1 charges. |
| Reset synchroniser of the characterizer | int_reset sets the flop asynchronously, and the deck holds int_reset high at the operating point, as the logic drives it from reset. |

These runs used the loop deck as `loop_deck.build()` writes it at ff_cold (band 26, preset code 534), with its transient cut to 1 ns, on a machine loaded with about a dozen other jobs, so their CPU times are about twice what they would be alone.

| Deck | Operating point | CPU of the operating point |
|---|---|---|
| TSPC starts, ring start on h1 and n1, int_reset held, and a nodeset on the comparator's latch | converged by true gmin stepping after dynamic gmin stepping failed | 1356 s |
| the committed deck at tt (band 15, preset code 487) | converged by dynamic gmin stepping | 208 s |
| the committed deck at ss_hot (band 9, preset code 566) | converged by dynamic gmin stepping | 123 s |

At ff_cold and tt the ring output made its first transition within the 1 ns that followed. At ss_hot a 5 ns run showed h1 charged past mid-supply 33 ps after the start, n1 rising at 0.27 ns, the ring output at 0.66 ns and the clock buffer's output at 1.05 ns, then a period of about 0.98 ns. The placement run starts the ring the same way, so the divided edges it gives still hold for the loop run.

At the converged point the divider, the ring and the synchroniser stand in the states above. The comparator's latch does not: its nodeset did not hold it, and xo and yo both stand at 0.86 V, because C_int is reset to vref at the operating point and the two inputs of the comparator are equal. That latch is the one bistable node left without a defined start, and a consistent initial condition on it (xo at 0 V, yo at vdd) is the next step. It is not in the comparator itself, because in the characterizer bench both of its outputs are held low at the operating point, where C_int starts empty. The comparator's nodeset was therefore left out of the netlist, and the deck as committed differs from the run above only by that nodeset. A run of the committed deck at ff_cold was started and stopped unfinished for lack of time, so its own CPU time is not known yet.
