# div

The divider is a TSPC 4/5 prescaler followed by a Johnson counter at the prescaler rate, with N = 4P + S. P is taken from n4..n2 and S from n1..n0, so no encoding logic is needed, and n3 is unused because it is implied over N = 12 to 23. The counter runs through P states and asks for divide by 5 in the first S of them, which keeps S no larger than P for every ratio. fdiv comes from its own TSPC flop on the prescaler output and is high for exactly one prescaler cycle (4 or 5 clk periods), so it never holds high across a clock edge and carries no TSPC output dip.

restart and en = 0 hold the prescaler in its last state before the output edge and the counter in the unused Johnson state whose successor is the first count state. Only one flop (the second prescaler flop) samples the release. The first rising edge of fdiv follows clk rising edge N + 1 after restart falls, counting as edge 1 the first edge that restart clears by the setup time (about 60 ps at tt). The release of en behaves the same way.

## Failures

- Restart latency moved between N - 2 and N - 1 with S and with the phase of restart. The first scheme held the prescaler in the state just before its modulus decision, by forcing the modulus control high and setting the third flop. The modulus control reached the first flop later than the release reached the third flop, so the first decision after release came out either way. We moved the hold to the prescaler state before the output edge, which needs restart in one flop only and does not read the modulus control on the first edge, and hold the counter in the spare Johnson state 001. Latency is now N + 1 for every N.

## Maximum rate bench

The maxrate bench runs ring, outbuf and divider at band 63, fine 1023 and vprop at the pump's limit, at N = 12 and 20. The ring period comes from the rising zero crossings of outp - outn after the restart release, and fdiv rising edges are counted on the samples. Every edge short of 7 counts as a miscounted period, and so does every period among the first 12 edges that differs from N ring periods by more than half a ring period. `f_max_mhz` is the lower ring frequency of the two runs.

A ring that does not run reads 0 MHz, and every divider period then counts as miscounted. A missing fdiv or an aborted run counts all 7 edges as missing. With the earlier deck text, synthetic runs printed `div_miscount` = 0 for a run at N = 20 that failed at its operating point, for a deck without fdiv, and for fdiv edges without a running ring.
