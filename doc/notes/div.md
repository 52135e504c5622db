# div

The divider is a TSPC 4/5 prescaler followed by a Johnson counter at the prescaler rate, with N = 4P + S. P is taken from n4..n2 and S from n1..n0, so no encoding logic is needed, and n3 is unused because it is implied over N = 12 to 23. The counter runs through P states and asks for divide by 5 in the first S of them, which keeps S no larger than P for every ratio. fdiv comes from its own TSPC flop on the prescaler output and is high for exactly one prescaler cycle (4 or 5 clk periods), so it never holds high across a clock edge and carries no TSPC output dip.

restart and en = 0 hold the prescaler in its last state before the output edge and the counter in the unused Johnson state whose successor is the first count state. Only one flop (the second prescaler flop) samples the release. The first rising edge of fdiv follows clk rising edge N + 1 after restart falls, counting as edge 1 the first edge that restart clears by the setup time (about 60 ps at tt). The release of en behaves the same way.

## Failures

- Restart latency moved between N - 2 and N - 1 with S and with the phase of restart. The first scheme held the prescaler in the state just before its modulus decision, by forcing the modulus control high and setting the third flop. The modulus control reached the first flop later than the release reached the third flop, so the first decision after release came out either way. We moved the hold to the prescaler state before the output edge, which needs restart in one flop only and does not read the modulus control on the first edge, and hold the counter in the spare Johnson state 001. Latency is now N + 1 for every N.
