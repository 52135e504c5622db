# div

The divider is a TSPC 4/5 prescaler followed by a Johnson counter at the prescaler rate, with N = 4P + S. P is taken from n4..n2 and S from n1..n0, so no encoding logic is needed, and n3 is unused because it is implied over N = 12 to 23. The counter runs through P states and asks for divide by 5 in the first S of them, which keeps S no larger than P for every ratio. The divider counts falling edges of clk (an inverter ahead of the clock gate), and the counter is clocked by q2g = NOR(q2b, rst), which stays low in restart and with en low.

The rising edge of fdiv comes from FE, a full-rate flop clocked by its own gate on clk, which samples the last prescaler state of the terminal count (q1, q2b and term) and is high for one clk period. FD, the counter-rate flop of the terminal count, holds fdiv high for the rest of that prescaler cycle through a NOR with FE. fdiv therefore rises one clock gate, one flop and the two output gates after the counted clk edge, where the path through the prescaler output and FD takes three clock gates, two flops and the counter clock gate before the output gates, and it is still high for one prescaler cycle (4 or 5 clk periods). Neither flop output is high across an edge of its own clock, so fdiv carries no TSPC output dip.

## Restart and en

restart with en high (a running ring) holds the prescaler in its last state before the output edge and the counter in the unused Johnson state 001, whose successor is the first count state. Only one flop (the second prescaler flop, which reads restart alone) samples the release. The first rising edge of fdiv follows counted clk edge N + 1 after restart falls, counting as edge 1 the first edge that restart clears by the setup time (about 60 ps at tt). The count windows of the search and the trim use this release.

en low holds the prescaler one state further on, just after its output edge (q2b low), and the counter in 001 with its clock held low. clk is low then, because the outbuf is parked low with the same enable. When en rises, the counter clock rises (001 to the first count state) and the clock gate gives one prescaler edge, so the divider stands two counted edges on and fdiv follows the (N - 1)th falling clk edge after en. The wake sequence relies on this: the logic releases restart on the wake edge, while en is still low, and raises the ring's and the divider's enables together on the next reference edge (logic notes). The ring starts from its standby state (a1 held low), so its first edges come at a fixed time after en, and the first count takes up the ring's start-up delay.

The first phase error after a wake is then c + (a - 1.5) T, where T is the ring period, c collects the fixed delays (the logic and kit buffer driving the ring's enable, the outbuf, the divider) and a T the ring's own start-up (first rising crossing of outp - outn 0.12 + 0.65 T after en at tt, slow first periods about 0.28 ns in all). The 1.5 periods are the two edges of the en release less the half period to the first falling clk edge. Fits to the short all-transistor wakes give c = 0.95 to 1.39 ns and a - 1.5 = -0.75 to -0.84 (loop notes), so the error falls by about 0.55 ns from N = 20 to N = 12 and moves by about 0.45 ns between ff and ss. Whole periods cannot trim it further, so the fixed delays place the spread of about 1.1 ns in the 2 ns window. The fast output edge took about 0.3 ns off them at ss, which brought N = 20 there inside 1 ns with margin (failures below).

## Failures

- Restart latency moved between N - 2 and N - 1 with S and with the phase of restart. The first scheme held the prescaler in the state just before its modulus decision, by forcing the modulus control high and setting the third flop. The modulus control reached the first flop later than the release reached the third flop, so the first decision after release came out either way. We moved the hold to the prescaler state before the output edge, which needs restart in one flop only and does not read the modulus control on the first edge, and hold the counter in the spare Johnson state 001. Latency is now N + 1 for every N.

- The first phase error after a wake was anywhere up to one ring period plus the release delay (+1159 ps at tt, N = 20, in a CI wake run; +958 ps in a scratch deck of ring, outbuf and divider with PWL controls through kit buffers). The logic started the ring one reference cycle before the divider release, so the first counted edge fell at a random ring phase. Starting the ring and releasing the divider on the same edge, with the old hold, made the error fixed but large, +1961, +2155 and +2457 ps at N = 20, 16 and 12 at tt in the same deck, because the ring needs 0.77 to 1.21 ns for its first rising crossing, its first periods run slow (1161, 1062 and 1027 ps at N = 20) and the divider added 0.47 ns. No whole number of periods taken off those errors fits every N while a rising edge is counted: one leaves +0.96 ns at N = 20 and two leave -0.88 ns at N = 12, both at tt. The en hold above absorbs two edges and counts falling edges, 1.5 periods in all.
- With that hold and the old output path (fdiv from FD on the prescaler output) the scratch deck read +518 and -43 ps at N = 20 and 12 at tt, +910 and +403 at ss and +256 and -323 at ff, and a short wake of the whole top with the co-simulated logic read +944 ps at ss, N = 20. The whole top is later by about 0.24 ns at ss because the logic's kit buffer drives the osc and outbuf enables (about 30 um of gates) 0.45 ns after the reference edge, where the scratch deck drove it 0.21 ns after. We moved the rising edge of fdiv to FE on its own clock gate (clk to fdiv 717 to about 420 ps at ss), widened its NOR and the output inverter, and enabled the outbuf with div_en, which carries the lighter load. The whole top then read +651 ps at ss, N = 20, and -450 ps at ff, N = 12.

## Maximum rate bench

The maxrate bench runs ring, outbuf and divider at band 63, fine 1023 and vprop at the pump's limit, at N = 12 and 20. The ring period comes from the rising zero crossings of outp - outn after the restart release, and fdiv rising edges are counted on the samples. Every edge short of 7 counts as a miscounted period, and so does every period among the first 12 edges that differs from N ring periods by more than half a ring period. `f_max_mhz` is the lower ring frequency of the two runs.

A ring that does not run reads 0 MHz, and every divider period then counts as miscounted. A missing fdiv or an aborted run counts all 7 edges as missing. With the earlier deck text, synthetic runs printed `div_miscount` = 0 for a run at N = 20 that failed at its operating point, for a deck without fdiv, and for fdiv edges without a running ring.

With the en hold, the counter clock gate and the fast output edge in place, bench maxrate read 0 miscounted periods at tt, ss and ff, with `f_max_mhz` 2035.4 (tt, 76 CPU s), 1805.2 (ss, 85 s) and 2369.8 (ff, 122 s), the same ring frequencies as before (runs in build/maxrate_tt, _ss and _ff). The en release counts right only when the outbuf passes every edge from the ring's first. The short wakes show that on the 600 MHz, 800 MHz and 1.0 GHz bands at tt, ss and ff, and no wake on a faster band was run. The maxrate bench releases restart with en high, so it does not exercise the en release.

### Quick start of the maxrate runs

Each run used to start the ring from standby and hold restart for 20 ns, because at ss the outbuf's coupling nodes took about 10 ns to let a clock through and the ring period fell by 3% over the first 30 ns (637 to 618.6 ps at ss, in development copies of the deck that wrote the ring and the clock out, build/dev_old_ss and build/dev_quick_ss). Each run now starts, as the osc bench's jobs do, from an operating point with en high, where vprop, vb and the coupling nodes already sit at their running values, and a 0.6 fC kick between the ring outputs. The clock at the divider reached full swing 1.1 ns after the kick at ss and the ring period was settled from 2 ns, so restart now falls at 3 ns. The run lengths after the release, the measure and its 7 edges at 1.6 GHz are unchanged. The deck tests read the release time from the measure, check that the restart source falls there, and check that a divider edge before the release is not counted.

The first run of the new deck at ss failed. Gmin stepping at its operating point (en high, N = 12) drove the outbuf's coupling node gb until the kit's xhigh body model overflowed, which voids a signoff run. We start the coupling nodes at vtrip with a nodeset and send every operating point straight to gmin stepping, as the osc bench does, and the three corners and ss at 1.71 V and -40 C then ran without an error.

Bench maxrate, old deck (build/maxrate_base_*) against new deck (build/maxrate_new_*), `signoff sim` on the schematic, with Newton iterations and time points from `rusage` in a copy of each deck. The corner runs ran one at a time and the crossing pair beside a finestep run, on a machine shared with other simulations, so the iterations compare better than the seconds.

| Corner | f_max_mhz | div_miscount, div_periods | vprop_v | Newton iterations | Time points | cpu_s |
|---|---|---|---|---|---|---|
| tt | 1821.04 / 1821.06 | 0, 14 / same | 1.52521 / same | 44156 / 37218 | 9312 / 7634 | 134.3 / 117.1 |
| ss | 1616.52 / 1616.56 | 0, 12 / same | 1.43978 / same | 40551 / 33096 | 9312 / 7634 | 165.2 / 110.3 |
| ff | 2112.92 / 2112.93 | 0, 16 / same | 1.60903 / same | 71122 / 63424 | 9803 / 8120 | 237.2 / 162.7 |
| ss, 1.71 V, -40 C | 1397.54 / 1397.63 | 2, 10 / same | 1.43982 / same | 42430 / 35092 | 9312 / 7634 | 137.7 / 125.0 |

Both ratios read the same ring within 0.12 MHz in every run. The new readings are 0.01 to 0.09 MHz higher, because the old deck read its ring from 20.6 ns, where at ss the period was still 0.05% above its settled value. Iterations fell by 11 to 18% and time points by 17 to 18%. The new deck without the nodeset read the same figures at tt and ff in 101.3 and 219.1 s.

At ss, 1.71 V, -40 C the ring runs at 1397.6 MHz on the present cell, under the row's 1.6 GHz, and its run sized for 1.6 GHz holds only 6 divider edges a ratio, so each ratio counts one missing period. `make crossings` recorded 1547 MHz there on the cell before the filtered reference chain and was not run again since.

