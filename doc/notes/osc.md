# osc design notes

The oscillator is a three-stage differential latch ring in the style of the reference thesis (section 3.3, VCR and latch oscillator). Each half-stage has an NMOS input, a PMOS current-source load biased from `vb`, and NMOS and PMOS cross-coupled pairs. The loads set the rising edge, so the frequency follows the load current that the DACs sink from the `vb` diode.

Three DACs sum into `vb`. The band and fine DACs are long-L units on one gate, `nd`, which takes a fixed reference through a low-pass near 1 kHz, so their large gates do not move in operation and the reference chain's flicker stays out of the ring. The proportional DAC repeats the band code with degenerated units on `np` and carries about half of each band step. Its reference is the VCR output, so a change of vprop moves the same share of the ring current on every band, and the path from vprop to `vb` has only small nodes. Every DAC switch steers its unit's current between `vb` and a dump node, and every fine bit has its own cascode under its switches, so a code change moves no unit off its operating point (Fine DAC and code changes below).

Every current in the cell, the VCR tails included, is a copy of ibias_osc from the bias cell. The beta multiplier follows temperature, and with the osc as its load it delivers 19.5 uA at tt, 13.7 uA at ss, 1.71 V, -40 C and 24.9 uA at ff, 1.71 V, 125 C (scratch runs of the osc bench circuit with an ammeter in ibias_osc). The ring frequency follows it nearly in proportion, so the band range is set with the bias cell in the bench. Band 0 must stay at or below 570 MHz in the fastest case (ff, 1.71 V, 125 C) and band 63 must reach 1.1 GHz in the slowest (ss, 1.71 V, -40 C). The fixed parts of the band 0 current, 17 units of the band DAC (M17) and 16 units of the proportional DAC (M87), put band 0 at 527 MHz in the first, and the DAC scale leaves band 63 at 1284 MHz in the second.

## Fine DAC and code changes

### Structure

The fine DAC is segmented. Its upper four bits pick among 16 units of one array on `nd` (Mfu0 to Mfu15, 1.5/16, 64 LSB each): the units below the code sink from `vb`, the unit at the code feeds the lower segment, and the units above it go to the dump. Each unit has three minimum switches on one-hot lines from the logic (fon, fsel, foff). The lower six bits come from the selected unit through a cascode (Mcg) into a PMOS mirror (Mp1, Mp2, 512 um2 each) and an NMOS diode of 64 parts (Mn1) with binary outputs of 1 to 32 parts (Mn20 to Mn25). Each output has its own cascode on `ncs` (Mcb0 to Mcb5), sized with its bit so that all carry one current density, and its switches above it steer the bit between `vb` and the dump. Mn1's cascode (Mcg2) is at the same density on the same gate, so Mn1 and the outputs sit at one level near 0.18 V whatever `vb` does, and a bit's drain under its cascode stays at that level when the bit changes side. The step from code 64k - 1 to 64k is then u_k (1 - 63 G / 64) for a lower-segment gain G, whatever the mismatch of the units, and the sizing is about G alone: a boundary step stays between 0 and 2 LSB while G is within 1.6% of one.

| Part | Devices | Size | Reason |
|---|---|---|---|
| Units | Mfu0 to Mfu15 | 1.5/16 | on the filtered gate with the band units, 64 LSB |
| Unit switches | Mfa, Mfb, Mfc | 0.42/0.15 | one of on, off and sel for each unit |
| Unit cascode | Mcg | 1/1 | gate from the replica Mrep, whose source sits on `vb`, so the selected unit's drain sits near `vb` as the other units' do |
| Replica | Mrep, Mrs | 1/1, 2 units of the `pr` mirror | about a unit's current (0.6 uA) into `vb`, a fixed part of the ring current |
| Bit cascodes | Mcb5, Mcb4, Mcb3, Mcb2, Mcb1, Mcb0 | 1/1, 1/2, 1/4, 1/8, 0.42/6.72, 0.42/13.44 | one density for every bit (W/L of 1/32 a part), so each bit's drain sits at Mn1's; short and small, because a cascode's gate capacitance to its source is charge that its nanoamp part must move whenever the drain moves |
| Diode's cascode | Mcg2 | 1/1, two in parallel | Mcb5's geometry at Mn1's 64 parts |
| Cascode bias | Mbc, Mrb | 0.42/4 diode, ten in parallel, 20 units of the `pr` mirror | 6 uA, so that `ncs` recovers within about 3 ns from the kick that the bit drains give the cascodes' gates when they change side |
| PMOS mirror | Mp1, Mp2 | 4/16, 8 parts | 512 um2 each for G; at L = 16 their Vsd differ by 0.15 V only |
| NMOS diode and outputs | Mn1, Mn20 to Mn25 | 1.68/20 | 34 um2 a part |
| Bit switches | Mfs, Mfd | 0.84/0.15 | bit to `vb` or to the dump; twice the dummies' width |
| Switch dummies | Mxs, Mxd | 0.42/0.15, source and drain on one node | Mxs on `vb` with the bit's complement on its gate, Mxd on the dump with the bit; a switch that turns on draws half its gate charge from its outer node, which the dummy of half its width gives back as it turns off |
| Dump | Md, Mdb, Mdc, Mdd | 56/0.3, four in series | the load diode stack at 1.75 times its W, for the current dumped at 1.0 GHz |
| Bleed | Mbl | 2/2 on `nbt` | keeps the dump below 0.9 V when little is dumped |
| Band and proportional dump switches | Mbd0 to Mbd5 | as M19 to M29 | each band bit and its proportional units share one drain and one switch pair |

Each band group and the proportional units of the same bit share a drain node (xb0 to xb5) and one pair of switches, to `vb` on the bit and to the dump on its complement, so steering the proportional DAC adds no device. The cell has 214 devices with the start-up copy, the bit cascodes and the switch dummies.

Mn1 with Mn20 to Mn25, and Mp1 with Mp2, must be drawn common-centroid: the boundary step moves by 63 times their mismatch in LSB.

The dump is a copy of the load diode stack, so it sits at `vb`'s level where the dumped current is 1.75 times the current on `vb`, which is near the 1.0 GHz band: at tt on band 22 it reads 0.434 to 0.445 V against `vb` at 0.430 to 0.412 V over the fine range. On band 0 it sits 0.36 V under `vb` and on band 63 0.6 V over it. A unit that changes side then moves its drain by that much while it stays in saturation, and its gate-drain overlap kicks `nd` far less than the old switches, which took off units into triode.

### Results

Operating points of bias and osc with en low (scratch decks, the signoff kit setup), band 22 at tt: boundary steps 0.91 LSB at every boundary with Mn1 at the outputs' width. With 8 mismatch seeds and Mn1 at 1.685 (scratch operating points, mean LSB over the range): 0.12 to 1.82 LSB over the 1.0 GHz band (22) and the 600 MHz band (8); nominal 1.14 and 0.78 to 0.86. The bench figures of the CI run are in the README.

Bench osc at tt with its crossings (development run build/osc_new_s2, Mn1 at the outputs' width): fine steps 0.55 to 0.92 LSB at tt, 0.18 to 0.71 at 1.71 V 125 C and 0.98 to 1.02 at 1.71 V -40 C over both bands; code step 0.0059% at tt, 0.0125% at 125 C and 0.0091% at -40 C against 0.05%. Scratch runs of the same step on bias, osc and outbuf read 0.009% at ss, 1.71 V, 125 C and 0.037% at ff, 1.89 V, -40 C. A first segmented attempt, whose band DAC still opened and closed its units' drains, read 0.35% in the same test (run at tt outside CI, not taken into the cell).

Steering keeps every DAC unit conducting, on `vb` or on the dump, so the cell draws the whole DAC current at every code: the wake bench's power at tt read 4.79 mW against 4.38 mW before (development run, bench wake, tt), against the 12 mW budget.

The mean LSB over the fine range sets how many codes a band step takes. With 1.5/16 units the fine range carries 9.86 uA at tt on band 22 against 9.96 uA before, so the band step stays near the 512 codes that the logic's handover assumes.

### Failures met

- Dump diode too small. With a stack of four 8/0.3 the dump sat at 0.08 V on band 22 at tt, and the dumped units were in triode. Fix: four 56/0.3, 0.434 V against 0.430 V on `vb`.
- Lower-segment diode at its own gate level. Mn1's drain sat at its Vgs, 0.553 V, while the outputs sat on `vb` at 0.42 V; the outputs carried 0.8% less per part (10.95 against 11.04 nA) and every boundary step read 1.57 LSB at tt. Fix: Mcg2, a second cascode on the replica's gate, holds Mn1's drain near `vb`: 0.97 LSB.
- Mirror lifted off the cascode's headroom. On band 0 `vb` sits at 0.70 V and the cascode Mcg had 30 mV across it. An lvt or shorter PMOS pair lifted `psub` to 1.23 V, but then Mp2 had 0.6 V more across it than Mp1, G rose and the steps fell to -0.06 LSB on band 22 and -1.3 on band 0. Fix: the PMOS pair stays at L = 16, whose threshold near 1.04 V puts `psub` within 0.15 V of Mp2's drain.
- Wider units carried more than two narrow ones. At 1.66/16 the fine range carried 11.09 uA against 9.96 uA with units of 0.83/16 in twos, the narrow-width effect, and a band step took 482 codes. Fix: 1.5/16.
- Steps fell with the band. The outputs sat on `vb`, which rises to 0.6 V on the 600 MHz band (0.77 V at ff, 1.71 V, 125 C), while Mn1's drain could not rise above its cascode's headroom, about 0.5 V (0.41 V at ff, 1.71 V, 125 C); the steps read 0.91 LSB on band 22 and 0.55 on band 8 at tt, and one of 8 mismatch samples read -0.035 LSB on band 8 (bench osc, tt, 8 samples, build/osc_s8). A first fix made Mn1 0.3% wider than the outputs, which lifted every step by about 0.2 LSB but left the band dependence: 0.23 to 0.79 LSB at ff, 1.71 V, 125 C without mismatch, where the spread of the 8 seeds at tt would reach about -0.36 LSB. Fix: the shared cascode below, with Mn1 back at the outputs' width.

- Lower segment late after a code change. With one shared cascode, a lower bit that was off held its output drain at the dump's level (0.44 V), and when it turned on that drain joined `vlo` (0.15 to 0.29 V) and lifted it to about 0.42 V, so Mcs cut off and the parts' nanoamps took 100 to 200 ns to pull `vlo` back (node voltages at tt with the ring off, from a review's run; the runs here read the ring). A step from 512 to 511 left the ring 62 to 64 LSB slow 10 to 30 ns later (table under Settling of a code change), and a loop locked on a unit boundary limit-cycled across it. Fix, in scratch runs of the bench's block (the first three at ss with 19 ps steps and operating points searched from another code): a cascode for each bit with its switches above it, so that no drain under a cascode moves, read 2.3 LSB with long cascodes of one 0.42/13.44 unit a part, whose gate capacitance tied each drain to `ncs`; 0.89 LSB with short cascodes sized with their bits; 0.38 LSB with `ncs` at 6 uA instead of 0.6 uA. At 10 ps steps the switches' gate charge then left 0.35, 0.64 and 0.18 LSB at tt, ss and ff. Dummies of the switches' width read 0.48, 0.66 and 0.16, since they gave back more than a switch draws from `vb` on the step up, and switches of twice the dummies' width 0.23, 0.28 and 0.33 (bench osc: 0.22, 0.27 and 0.20).

### One level for the lower segment

Mn1's drain is held by Mcg2 and each output's by its own cascode, all on `ncs` at one current density, so the levels differ only by the cascodes' Vgs at that density and by their lengths. That level has to stay under every `vb` of the loop bands, since a cascode needs about 0.08 V across it, and above about four thermal voltages, so that the parts stay saturated and a few mV between two cascodes moves G by under 0.1%. `ncs` comes from a diode of ten 0.42/4 parts at 6 uA. The bit cascodes keep the density of the shared cascode (Mcs, 2/1 for 64 parts) that set this level first: 1/32 of a square a part. The level reads 0.177 V at ss on band 22 (scratch operating point).

With one shared cascode the outputs' current changed Mcs's Vgs inside a segment, so the steps inside segment 8 read 0.99 to 1.02 LSB with an INL of 0.16 LSB at tt; each bit's cascode now carries a fixed current. The tables below are of the cell with the shared cascode; the bit cascodes' figures are under Settling of a code change.

Boundary steps without mismatch, from the `vb` diode current at operating points with en low (guelo.finesteps on scratch decks of bias and osc, tight tolerances as below), on the bands that the osc bench finds at 1.0 GHz and 600 MHz at each condition:

| Condition, bands | Before (Mn1 0.3% wider) | Shared cascode |
|---|---|---|
| tt, 22 and 8 | 1.135 to 1.141, 0.783 to 0.859 | 1.012, 0.994 |
| ss, 22 and 8 | 1.090 to 1.106, 0.618 to 0.698 | 1.019 to 1.023, 0.968 to 0.969 |
| ff, 21 and 7 | 1.112 to 1.119, 0.695 to 0.782 | 1.008 to 1.009, 0.993 to 0.994 |
| ss, 1.71 V, -40 C, 35 and 15 | 1.304 to 1.322, 1.220 to 1.221 | 1.238 to 1.250, 1.120 to 1.122 |
| ff, 1.71 V, 125 C, 17 and 6 | 0.736 to 0.788, 0.232 to 0.321 | 0.940 to 0.941, 0.933 to 0.935 |

The osc bench reads the steps from `v(vb)` at the same bands: 0.93 to 1.26 LSB over the five conditions (table under Wire of the drawn DAC). At ss, 1.71 V, -40 C they stay near 1.2 LSB, because the PMOS pair's Vsd differ most there (`nsd2` at 0.57 V against 0.51 V at tt).

With 8 mismatch seeds, from a scratch command bench around guelo.finesteps (operating points only, on the nominal loop bands of the condition), every boundary step stays positive:

| Condition, bands | Smallest step of each seed (LSB) | Range over the 8 seeds |
|---|---|---|
| tt, 22 and 8 | 0.96, 1.04, 0.58, 0.99, 1.45, 1.06, 0.75, 0.55 | 0.548 to 1.506 |
| ff, 1.71 V, 125 C, 17 and 6 | 0.90, 0.98, 0.60, 0.92, 1.29, 0.98, 0.73, 0.57 | 0.571 to 1.330 |
| ff, 1.71 V, 125 C, 16 and 1 | 0.90, 0.99, 0.60, 0.92, 1.31, 0.99, 0.73, 0.58 | 0.583 to 1.339 |

Runs: `signoff sim build/scratch/fsb/fsb.toml fsb --corner tt --samples 8` and `--corner ff --at temp=125 --at vdd=1.71` (build/fsb2_tt, build/fsb3_ffhot on the bench's bands 17 and 6, build/fsb2_ffhot on bands 16 and 1). The 8 seeds of the CI run read 0.187 to 1.815 LSB at tt on the cell before (bench osc at 4eba717). The spread is the lower segment's gain G against its own parts, about 0.5% (one sigma) in G, and the mirror pairs' area sets it.

The first ffhot run read -0.73 to 1.99 LSB in one seed, with the steps of one band jumping between three values 1.35 LSB apart (build/fsb_ffhot). The operating points had stopped at ngspice's default tolerances, which leave the diode current about 12 nA (1.35 LSB) off; with reltol 1e-6, abstol 1e-15 and vntol 1e-9 the same seed read 0.603 to 0.620 LSB on that band. The tables above are from the tighter points.

### Settling of a code change

A change of the lower bits must reach the ring within a reference cycle, or the loop, whose integral steps one code at a time, rings around a unit boundary. Row osc_boundary_settle (bench osc) steps the running ring from fine 512 to 511 and from 511 to 512 on the 1.0 GHz band and reads its mean frequency 10 to 30 ns after the step against a run that starts at the new code; at a boundary all six lower bits and three unit lines change at once.

| Cell | tt | ss | ff |
|---|---|---|---|
| shared cascode (scratch deck of the bench's block, bands 22, 22, 21) | 63.9 LSB down, 2.9 up | 61.7 down, 2.5 up | 64.4 down, 2.8 up |
| bit cascodes and switch dummies (bench osc, build/osc24_tt, _ss, _ff) | 0.177 down, 0.216 up | 0.273 down, 0.161 up | 0.196 down, 0.036 up |

A step of bits 0 and 1 alone (514 to 513 and back, scratch) reads 0.07 to 0.27 LSB, which is about the bench's own scatter at 10 ps steps. What is left at a boundary is the switches' gate charge on `vb`, which the ring shows through `vb`'s pole (prop_tau, 4.5 ns at ss), not a current that arrives late.

No all-transistor loop run has held lock on a unit boundary of this cell. A scratch run at ss (band 22, gain 4, build/bloop_ss) started at fine 639 with the reference set 0.04% low, so that N times it fell midway between the whole-top ring's open-loop frequencies at 639 and 640 (999.597 and 999.648 MHz, a step of 0.97 LSB); the closed loop held -55 ps of static error and walked to 637 within 52 cycles, so it did not sit on the boundary.

Boundary steps with the bit cascodes (bench finestep, 8 mismatch seeds, build/fs24_tt and build/fs24_ffhot): 0.362 to 1.307 LSB at tt and 0.435 to 1.173 LSB at ff, 1.71 V, 125 C, against 0.187 to 1.815 at tt with the shared cascode in the CI run at 4eba717.

## Results with the real bias

The tables in this section are of the cell before the filtered reference chain and the drawn-ring wire. The present cell's figures are under Ring ready for layout below.

Bench osc on the schematic, with the bias cell feeding ibias_osc and vcm and loaded on its other outputs by 100 kohm to its own supply, one run at each corner and at the two crossings (ss, 1.71 V, -40 C and ff, 1.71 V, 125 C):

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| f_low_mhz | 439.9 | 402.5 | 503.3 | 300.4 | 527.0 |
| f_high_mhz | 1773.1 | 1665.2 | 1896.1 | 1283.5 | 2027.2 |
| overlap_min | 0.501 | 0.505 | 0.506 | 0.506 | 0.510 |
| band_1ghz | 24 | 25 | 20 | 43 | 15 |
| f_1ghz_mhz | 1008.6 | 992.0 | 1005.9 | 999.2 | 1000.8 |
| f_hold_high_mhz | 1212.7 | 1181.5 | 1219.5 | 1233.8 | 1194.0 |
| band_600mhz | 6 | 7 | 3 | 17 | 1 |
| f_600_mhz | 608.7 | 591.7 | 607.1 | 607.2 | 589.5 |
| f_hold_low_mhz | 466.7 | 449.7 | 468.3 | 427.0 | 451.1 |
| band_step_mhz | 21.42 | 21.43 | 22.35 | 14.49 | 28.36 |
| fine_lsb_khz | 42.68 | 42.72 | 43.84 | 29.02 | 56.61 |
| g_per_volt | 0.630 | 0.637 | 0.661 | 0.790 | 0.634 |
| g_per_volt_600 | 0.641 | 0.654 | 0.653 | 0.821 | 0.649 |
| g_step_per_volt | 0.608 | 0.649 | 0.613 | 0.828 | 0.588 |
| prop_tau_ns | 2.78 | 3.39 | 2.30 | 3.68 | 2.64 |
| vprop_cap_ff | 138.3 | 157.3 | 121.0 | 157.3 | 121.2 |
| power_mw | 2.43 | 2.25 | 2.52 | 2.12 | 2.31 |
| power_600_mw | 1.48 | 1.39 | 1.48 | 1.30 | 1.41 |
| startup_ns | 0.66 | 0.72 | 0.65 | 0.62 | 0.71 |
| cpu_s | 218.7 | 224.0 | 223.3 | 311.7 | 160.5 |
| jobs (13 ns transients) | 61 | 60 | 57 | 80 | 50 |

The fine DAC spans 2.0 band steps at every condition (fine_lsb_khz x 1023 against band_step_mhz). G lies between 0.630 and 0.821 per volt over both bands and the five conditions, 0.630 to 0.661 at the three corners, and its largest value is 1.30 times its smallest. The cpu_s figures were taken while four to eight other simulations shared the machine's 8 cores, and 61-job runs at tt took 155 to 219 s, so the job counts compare better than the seconds.

With 8 mismatch seeds at tt (bench osc, tt, 8 samples) the least overlap is 0.415, and G lies between 0.631 and 0.712 on the 1.0 GHz band and between 0.636 and 0.695 on the 600 MHz band. The samples now draw mismatch in the bias cell too, whose output sets every DAC current, and f_low_mhz spreads from 413.7 to 462.6 MHz (sigma 16.9 MHz, 3.8%) and f_high_mhz from 1564 to 1831 MHz. The highest sample is 5.1% above the nominal band 0, which would put band 0 at 554 MHz at ff, 1.71 V, 125 C. prop_tau_ns stays between 2.71 and 3.08 ns and vprop_cap_ff between 138.2 and 138.6 fF. The nine runs took 27.9 CPU minutes.

The maxrate bench on the same netlist reads 1805.3 MHz at ss and 2369.9 MHz at ff with no miscounted divider period.

At the passives crossings (ss, 1.71 V, 125 C with low R and C, and ff, 1.89 V, -40 C with high R and C) band 0 runs at 438.8 and 429.0 MHz, band 63 at 1779.1 and 1408.9 MHz, the least overlap is 0.520 and 0.487, G is 0.728 and 0.684 on the 1.0 GHz band and 0.772 and 0.632 on the 600 MHz band, prop_tau_ns is 3.13 and 2.92 and vprop_cap_ff is 121.4 and 157.2 (bench osc, one run each).

## Flicker of the reference chain

The ring frequency follows its load current nearly in proportion, so every relative noise of the DAC and proportional currents is a relative frequency noise. With the first reference chain the ring read -68.1 dBc/Hz at 1 MHz and -42.4 dBc/Hz at 100 kHz at tt, and the bias cell's beta multiplier (MN1, MP1, MP2) carried 72% of it (make ring-noise, tt, band 24).

The band DAC gate is now filtered. The diode M11 sits on nd_raw and reaches the unit gates on nd through Rf1, 3.4 Mohm of xhigh poly, into about 60 pF of unit gates, a pole near 1 kHz. Mbyp shorts Rf1 while filter_on is low. The logic holds filter_on low from reset through the power-on wait, the band search and the gain trim, and high from the first fine preset on, through standby and wake, so a wake finds the filtered gate where it was. While the filter is bypassed a start-up copy charges the gate (Start-up of the band gate, below). Every DC current of the ring hangs on that one gate: the band units, the fine units and both VCR tails. The band units moved from W=1 L=4 in weak inversion to W=0.42 L=16 at about 0.25 V of overdrive, which lowers their own noise and gives the filter its capacitance. The tails take about 80 uA each from nd (W=49 L=4), because their white noise is relative to their current and reached the ring through the proportional DAC, which carries about half of the ring current. M9 (72 of 128 units of the `pr` mirror) sets every current on nd.

The devices behind the filter and on the proportional path carry degeneration or area. M84 and M85 are lvt 1.8/0.45 units on 2 kohm and 1.3 kohm of high poly, the proportional mirror and DAC units are 1/1 on 63 kohm a unit (one high-poly resistor for each group of units, which share their source), and the load diode M50 is a stack of four 32/0.3 devices, 16 times the area of one load at the same W/L. The VCR pair is lvt 64/0.5 and R3 is 1.3 kohm of high poly. In the bias cell the vcm amplifier's pair and loads are long (8/4 and 2/4 units), because vcm reached the VCR as a common-mode input.

Steps we ran, each a ring-noise run at tt on a scratch copy of the netlist (ideal resistors for the filters in the first steps), with the ring's phase noise at 1 MHz and 100 kHz:

| Step | 1 MHz (dBc/Hz) | 100 kHz (dBc/Hz) | Largest shares at 1 MHz |
|---|---|---|---|
| First chain | -68.1 | -42.4 | bias MN1 39%, MP1 18%, MP2 18% |
| Filters on nd, nfh, nfl, tails on nd | -82.1 | -56.7 | tail M4 32% (white), M84 16%, M86 13% |
| VCR at 5 times the current, tail diode of its own | -84.2 | -58.0 | M86 20%, M87 19% |
| Degenerated proportional mirror and M84, M85 | -87.5 | -62.1 | band units M24 12%, M50 11%, tail M4 9% |
| Band units at L=16, tails on nd | -88.2 | -63.4 | M50 14%, tail M4 14% |
| M50 stacked, vcm amplifier long | -88.1 | -63.4 | tail M4 6%, M86 5%, band units 5% |
| Real Rf1, fine units on nd | -89.0 | -64.4 | band units M26 15%, tail M4 13%, M50 stack 9% |
| Ring at 12 fF a node, loads 12.8/0.3 | -89.2 | -65.0 | band units M26 14%, tail M4 12% |

The total stopped near -89 dBc/Hz because no one device carries much of it any more. The ring's own devices (the loads M63, M64, M71, M72, M79, M80, the latches and the inputs) carry 2 to 4% each, about a third together, so the ring alone is near -94 dBc/Hz, and the -92 dBc/Hz row needs quieter loads as well as a quieter chain.

### VCR out of headroom with degenerated standard PMOS
- What failed: with M84 and M85 as standard-Vt 2.4/0.6 units on 0.2 V of degeneration and 150 uA tails, pd sat at 0.40 V and s1 at 0.23 V at tt, so M6 had 0.17 V across it and the tails were near triode. The vcm amplifier's share of the ring noise rose from 5 to 14%, because the pair lost its common-mode rejection.
- Cause: the PMOS diode needs 1.19 V from vdd with its degeneration, and a 150 uA tail from the band gate needs about 0.3 V.
- Fix: M84 and M85 are lvt, the tails carry about 80 uA, and M6 and M7 are 64/0.5 lvt. With a pair of 80/0.5 and the short xhigh R3 the model bench met a false operating point (next note), and a pair of 48/0.5 left the tails near triode at ff, where the gain trim under-read G by 19% and landed at 1.27 times its target. The wider pair loads vtap, so C1 went from 8 x 8 to 7 x 7 um and vprop carries 116 to 130 fF.

### Long load diode moved the mirror ratio
- What failed: M50 at 32/1.2 (the loads' W/L) ran the ring 15 to 30% faster at every code, and band 0 read 692 MHz at tt.
- Cause: the short loads carry more current than a long diode of the same W/L at the same gate voltage.
- Fix: M50 is a stack of four 32/0.3 devices, each at the loads' channel length. The stack still runs the loads a little harder, so the band and proportional bases went from 17 and 16 units to 8 and 8.

## Start-up of the band gate

The band gate `nd` carries about 60 pF of unit gates, and M9 charges it into the diode M11 with 22 uA (5.5 uA before the copy moved to `pr`, below). Alone it took 5 to 10 us after the bias, so the band search would count on a gate still charging. While filter_on is low a start-up copy of the pair, 8 times M9 into 8 times M11 at their current density, joins `nd_raw`, and a 20/0.15 Mbyp ties `nd` to it:

| Part | Devices | Size | Reason |
|---|---|---|---|
| Reference | M83, M8 | 4 units of 2/2, 128 units of 1/2 | 40 uA into `pr`, four times the old reference, so `pr` settles while it also drives the copy's gates |
| Main pair | M9, M11 | 72 units of 1/2, 128 units of 0.42/16 | 22 uA; four times the old pair at the same density, so the copy's mismatch against it is small |
| Copy | Ms9, Ms11 | 576 and 1024 units | 8 times the main pair at its density, so `nd`'s level does not move when the copy turns off |
| Gate switches | Msp, Msg | 20/0.15 | no DC current through them; Mspu and Msgd hold the copy's gates off once the filter is in |
| Drain switch and its dummy | Mss2, Md11 | 32 and 4 units of 0.42/0.15 | Md11 is always on in M11's drain, so both diodes see the same drop |
| Bypass | Mbyp | 20/0.15 | 1 um left 6 kohm between the copy and 60 pF |

Once the filter is in, every copy device is off with its gate at a rail, so it adds no current and no noise. The ring's phase noise estimate at tt read -88.94 dBc/Hz at 1 MHz and -64.16 at 100 kHz on this cell, against -88.82 and -64.10 before this work (make ring-noise, tt, build/rn_new3 and build/rn_base), and no copy device appears among the largest shares.

`nd` settles within 0.1% of its current (0.2 mV) by 1.73 us at tt and 2.10 us at ss, 1.71 V, -40 C, where the bias is up at about 1.3 us and 1.5 us, in 8 us transients of bias and osc with a 1 us supply ramp, en low and filter_on low (scratch decks). The power-up bench below reads the ring itself.

When the filter goes in, the switches' charge moves `nd` by -0.23 mV (0.1% of the current), mostly Mbyp's channel charge, and `nd` then relaxes toward `nd_raw` with the filter's time constant; `nd_raw` recovers from its own 52 mV kick within 0.2 us (scratch transient at tt). Without mismatch `nd`'s level with the copy on is within 0.001% of the main pair's at tt, ff and ss, 1.71 V, -40 C (operating points with filter_on low and high). At 125 C (ss, and ff at 1.71 V) the level with the filter in is 0.24 to 0.29% lower, because the gate leakage of the units, about 0.2 nA, drops 0.6 to 0.8 mV across Rf1; that drop is the filter's own and does not depend on the copy.

The copy and the main pair mismatch, and the search and the trim run on the copy's level while tracking runs on the main pair's. With 16 mismatch seeds at tt the DAC current with the copy on differed from its value with the filter in by -1.45% to +0.45% (mean -0.43%, operating points, scratch decks). When the filter goes in at the fine preset, the ring then drifts by that much with the filter's 200 us time constant, which the integral path follows (up to about 280 fine codes in the worst seed). With a copy chain of its own (a copy of M83 and M8 on its own diode, as first drawn) 8 seeds read -2.4% to +1.9%, M83's single 2/2 device dominating, so the copy now shares M83 and M8, and the main pair is four times larger.

### Failures met
- Bypass in the way. With Mbyp at 1/0.15 (about 6 kohm with its body effect) `nd` trailed `nd_raw` by 7.6 mV at 2.16 us at tt with a 16-times copy. Fix: Mbyp 20/0.15.
- Copy gate left on `nd_raw`. The first copy kept its diode's gate on `nd_raw` and opened only its drain, so at switch-off 1024 units fell into triode and drew their channel charge from `nd_raw`, which dropped 66 mV and took 2 us to recover through M11 alone. Fix: the copy's gate is switched (Msg) and pulled to ground, and its drain has its own switch.
- Drain switch drop moved the level. With 4/0.15 drain switches the copy's diodes sat lower than M11, and `nd` stood 0.56 mV (0.37% of the current) under its main-pair level at tt, 0.22 mV with 10/0.15. Fix: Md11, units of the same switch always on in M11's drain, at the copy's current per unit: 0.01 mV.
- Copy's gates slowed `pr`. With the copy's PMOS half on `pr` and the old 10 uA reference, `pr` took until 1.6 us to settle at ss, 1.71 V, -40 C, and `nd` was 27 mV short at 2.16 us. A copy of M83 and M8 on its own diode was fast but mismatched (above). Fix: M83 and M8 four times larger, 40 uA into `pr`.
- 32 times the old pair was needed for speed while the copy had its own reference, and it took about 9300 um2. The copy of the four times larger main pair is 576 and 1024 units, the same devices.

## Power-up bench

benches/powerup.sp runs bias, osc and outbuf as the osc bench does. Both supplies ramp from 0 to vdd over 1 us and every code line follows the supply at its reset level (band 32, fine 512) until the search starts on the reference edge at 2.00 us and sets fine 256. en rises one reference edge later (2.02 us, 1 kohm, 100 ps), filter_on stays low, and the first band count opens at 2.16 us. The ring is read over the whole periods between 2.16 and 2.17 us and compared with a second run at the same codes from its own operating point with the ring kicked, read from 40 to 50 ns. The bench prints the signed error (row osc_powerup, 0.1%), `nd`'s error at 2.16 us and the time the band base unit's current comes within 0.1% of its settled value before the wake, from `nd`'s offset and the unit's own gm/id.

| Figure | tt | ss | ff | ss, 1.71 V, -40 C |
|---|---|---|---|---|
| powerup_error_pct | -0.0012 | -0.0055 | -0.0040 | -0.0656 |
| first_count_mhz | 1240.0 | 1205.0 | 1269.0 | 941.5 |
| nd_error_mv | -0.004 | -0.004 | 0.003 | -0.075 |
| nd_settle_us | 1.75 | 1.98 | 1.61 | after the wake |
| cpu_s | 124.8 | 92.4 | 155.8 | 105.2 |

Runs: `signoff sim signoff/guelo.toml powerup --corner C --out build/pu3_C`, and `--corner ss --at temp=-40 --at vdd=1.71` (build/pu3_sscold). The cpu_s figures were taken with four to eight other simulations on the machine's 8 cores, so they run over the 60 s aimed at; about two thirds of each is the 150 ns of the running ring. At ss, 1.71 V, -40 C the bias is up only at about 1.5 us, `nd` is still 0.075 mV (about 0.03% of its current) short at the count and came within 0.1% only after the wake, and the ring reads 0.066% slow, inside the row's 0.1% but with the least margin.

Both runs leave the largest step to the truncation error (tstep 1 ns), with trtol 1, so the 2 us before the ring starts take a few hundred points and the ring about 60 points a period. The same deck with a 20 ps largest step throughout read -0.0042% at tt against -0.0012%, with the first count at 1239.5 against 1240.0 MHz, and took 449.6 CPU s against 124.8 (build/pu20_tt, a scratch copy of the deck), so the figure is not an artefact of the steps.

### Failures met
- Step scatter at ss and ff. With the default trtol of 7 the ring read 0.8 to 1% under a 20 ps run, and single 10 ns windows scattered by up to 0.06% at ff in both runs, so the bench read +0.145% at ff and -0.135% at ss (build/pu_ff, build/pu_ss) with `nd` settled within 0.01 mV. Fix: trtol 1, which reads within 0.2% of a 20 ps run and scatters by under 0.007% at ff. A PWL with a breakpoint every 20 ps from the ring's start held the steps near 5 ps and cost 196 s for the power-up run at tt, against 39 s without it.
- The unit's drain current carried the wake. Read from M17's drain current up to the count, the settling time came out at 2.026 us at tt, the wake's 1.2 mV kick on `nd` through the units' overlap; `nd` itself sheds it within 10 ns. Fix: the settling is read from `nd`'s offset and the unit's gm/id, up to the wake.

## Wire of the drawn DAC

Every band bit joins its drain net (xb0 to xb5) to `vb` through its switch, so once drawn every on bit's net is `vb` wire. The schematic carries these estimates:

| Net | Estimate | Basis |
|---|---|---|
| xb0 to xb5 (Cw_xb0 to Cw_xb5) | 0.1 pF each | the band array sketched below |
| `ndump` (Cw_dump) | 50 fF | a trunk of about 400 um to the 27 steering switches, 0.08 fF/um to the substrate and 0.05 fF/um to a neighbour |
| `vb` (Cw_vb) | 50 fF, 10 fF before | its trunk runs beside the dump's to the same switches |
| `vprop`'s route to the pump (Cw_vprop) | 13 fF | below |

The band array holds 953 units of 0.42/16 (M17 to M28). At a pitch of about 1.3 by 17.5 um, 16 rows of 60 units make it about 80 by 280 um. In a common-centroid placement every bit from bit 1 up has units in every row, so its drain net runs a met2 track along each row and a trunk along the array, about 1.5 mm. At the kit's met2 figures (17.5 aF/um2 of area and 37.76 aF/um of edge to the substrate) a 0.3 um track carries 0.08 fF/um, 0.12 pF for 1.5 mm, so 0.1 pF a bit is the right order. Bit 0 (15 units) could be routed shorter and keeps the same estimate.

`vprop`'s route is about 100 um of met2 at 0.3 um: 30 um2 of area gives 0.5 fF and 200 um of edge 7.6 fF to the substrate, and a neighbour on one side at 0.3 um adds 5 fF (50 aF/um of sidewall), 13 fF in all. C1 went from 7 x 7 to 6.5 x 6.5 um (103 to 89 fF), so the shunt total on `vprop` stays where it was: vprop_cap_ff reads 126.9, 140.4 and 115.8 fF at tt, ss and ff with the route (bench osc, build/osc_fin_tt, _ss, _ff), against 129.2 fF at tt before it (build/osc_base_tt) and 145.1 fF at ss in the last development runs.

With the estimates `vb` carries 1.54 pF on band 22 at tt against 1.21 pF before, and 8.78 pF on band 63 against 8.13 pF (small-signal admittance at 20 MHz of bias, osc and outbuf at fine 512, ring balanced at its operating point). On band 63 `vb` sits near 0.2 V and the band units' drains are near triode, which is where most of its capacitance comes from. The diode stack's conductance is 0.64 mS on band 22 and 1.94 mS on band 63, so `vb`'s own time constant is about 2.4 and 4.5 ns, the largest part of prop_tau.

R84 and R85 were halved (1 kohm and 0.67 kohm, the same drop ratio) to win back the time. pd's share of the delay at 20 MHz fell from 1.11 to 0.95 ns, the ring's phase noise did not rise (above), and ring_max_rate gained about 2 MHz at ss. G fell from 0.821 to 0.789 per volt at tt.

| prop_tau (ns), tt | band 22 | band 63 |
|---|---|---|
| cell before this work | 3.90 | 6.11 |
| with the wire estimates, the copy and the shared cascode | 4.06 | 6.23 |
| with R84 and R85 halved (the cell before the bit cascodes) | 3.90 | 6.07 |

These are the osc bench's step job (50 mV at 10 ns after a wake from standby, 40 ns run) in scratch decks with the 1.0 GHz band forced to band 22 and band 63. The step job reads its frequency before the step 6 to 10 ns after the wake, when the ring still runs 1 to 2% under its settled frequency on band 22, so these figures and g_step_per_volt carry part of the wake's own settling.

The model bench at tt reads bw_acq 4.963 MHz (worst of N = 12, 16 and 20 at both trim edges, sigma 3 ps) on this cell with its own prop_tau of 4.86 ns and 127.4 fF on `vprop` (build/model_fin_tt), against 4.95 and 4.996 MHz in the last two CI runs. On its fitted parameters bw_acq rises 0.062 MHz for each ns of prop_tau and 1.2 kHz for each fF on `vprop`, so it reaches 5 MHz at about 0.6 ns more prop_tau or 30 fF more on `vprop`. On band 22 the wire estimates added 0.33 pF to `vb` and 0.16 ns to prop_tau, so the layout may add about 1.2 pF more to `vb` on the 1.0 GHz band (bit nets, trunk and dump together) before bw_acq fails, and about 7 pF before prop_tau reaches its 8 ns row at ss (4.46 ns).

Bench osc on this cell, `signoff sim signoff/guelo.toml osc --corner C --samples 0` with the condition's own supply and temperature (build/osc_fin_tt, _ss, _ff, _sscold, _ffhot):

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| f_low_mhz | 306.2 | 290.0 | 342.1 | 226.0 | 346.4 |
| f_high_mhz | 1761.0 | 1585.5 | 1964.2 | 1350.5 | 1880.5 |
| overlap_min | 0.473 | 0.514 | 0.391 | 0.494 | 0.395 |
| band_1ghz, band_600mhz | 22, 8 | 22, 8 | 21, 7 | 35, 15 | 17, 6 |
| fine_lsb_khz | 51.07 | 51.82 | 47.46 | 34.19 | 59.53 |
| g_per_volt, g_per_volt_600 | 0.788, 0.786 | 0.612, 0.765 | 0.861, 0.828 | 0.744, 1.034 | 0.654, 0.689 |
| prop_tau_ns | 3.90 | 4.46 | 3.47 | 5.51 | 3.58 |
| vprop_cap_ff | 126.9 | 140.4 | 115.8 | 140.4 | 115.9 |
| fine_step_min_lsb, max | 0.990, 1.012 | 0.965, 1.031 | 0.990, 1.008 | 1.119, 1.258 | 0.930, 0.940 |
| code_step_error_pct | 0.0107 | 0.0094 | 0.0046 | 0.0177 | 0.0119 |
| power_mw | 3.82 | 3.61 | 4.01 | 3.20 | 3.80 |
| cpu_s | 207.9 | 170.2 | 264.8 | 297.1 | 181.0 |

The maxrate bench reads 1819.9 MHz at tt, 1618.8 MHz at ss and 2108.8 MHz at ff with no miscounted period (build/mr_fin_tt, _ss, _ff), against 1821, 1617 and 2113 MHz in the last CI run. The wire estimates sit on nets whose DC does not reach the ring's top rate, but a ring node still has only about 0.5 fF to spare at ss. The cell draws 3.82 mW at 1.0 GHz at tt against 3.76 mW before, the larger reference and main pair taking about 47 uA more.

### Failures met
- Smaller band switches cost the maximum rate. Band switches at a quarter of their width (one unit for about 16 band units) took 0.3 pF off `vb` on band 22 and prop_tau to 3.94 ns, but at band 63 with `vprop` at the pump's limit the bits' drains sat lower, the near-triode units lost current and ring_max_rate fell from 1614.9 to 1606.6 MHz at ss against 1600 (scratch maxrate decks). The switches stay as they were.

## Failures met and fixes
### False operating points with short xhigh resistors
- What failed: with R3 as 1.38/0.9 and R84, R85 as 1/1 and 1.5/1 of xhigh poly, the model bench stopped at ff ("no band lies under 600 MHz") and at tt ("held pump gave f_up 599.3 MHz below f_down 1663 MHz"), and its vprop curve at tt read 1207.6 MHz at +0.1 V against 1153.7 MHz at +0.3 V. The search deck at ff had converged with s2 at 42.4 V, s1 at -0.95 V and pd at -0.92 V.
- Cause: the kit's xhigh body resistance falls with the voltage across it, by a factor that grows as 1/leff, and turns negative above about 6 V on a 0.84 um body, so gmin stepping finds solutions far outside the rails. The osc bench already carried a nodeset for the same hazard, and the decks of the model and loop benches did not.
- Fix: R3, R84 and R85 are high poly (1/2.8, 1/5.1 and 1/2.9), whose kit model is a linear resistor, and every deck that instantiates osc or the analog top carries the osc bench's nodeset on s1, s2 and pd.
- The same overflow came back in the osc bench at tt, 1.71 V, -40 C from the xhigh source resistors of idle proportional units (xr98), and an "Error:" line voids a signoff deck run even when gmin stepping then converges. Those resistors are high poly too now, one resistor for each group of units that share a source, and the osc bench carries nodesets on the group sources.

### Ring maximum rate at ss
- What failed: the first CI run on the filtered oscillator read ring_max_rate = 1107.5 MHz and 5 miscounted divider periods at ss. Its operating point had vprop at -52.8 V, vtap at -24.7 V and vcm at 3.38 V, the same kind of false solution as above, which the maxrate deck, without a nodeset, had not met before.
- Fix: the maxrate deck carries a nodeset on vprop, vcm, vtap, s1, s2 and pd. It then reads 1606.8 MHz at ss with no miscount, 1811.7 MHz at tt (development runs).
- Open: 1606.8 MHz is 0.4% over the row's 1.6 GHz, against 1805 MHz on the cell before the filter work. With vprop at the pump's limit the VCR's load diode (lvt, on R84) leaves pd little above s1, so the proportional current stops rising. R84 and R85 are now halved (Wire of the drawn DAC), which gained about 2 MHz there without raising the ring's phase noise; the maxrate bench reads 1618.8 MHz at ss.

### Loop rows moved by the re-sized oscillator
- Acquisition bandwidth: with M84 and M85 at 2.4/0.6 and the proportional units at 2/1 the model's prop_tau_ns read 6.0 ns at tt and bw_acq 5.03 MHz against 5 (N = 12, trim edge 1.1, sigma 3 ps). M84 and M85 went to 1.8/0.45 and the units to 1/1 on a resistor 1.4 times larger, which keeps their flicker and shortens np; the CI run reads prop_tau_ns 4.34 ns on the osc bench and bw_acq 4.996 MHz at tt.
- Tracking margin: with the band step near 33 MHz and the fine LSB near 61 kHz at ff, the integral path's gain put pm_track at 48.1 deg at ff (N = 12, trim edge 0.9, sigma 3 ps). M9 went from 22 to 18 of 32 units, which scales every current on the band gate, so 1.0 GHz sits five bands higher (band 22 at tt, 21 at ff) and the fine LSB is 49 to 51 kHz; pm_track reads 53.6 deg at ff.
- Model bins: band units at L=21.3 found no model bin ("could not find a valid modelname"), and at L=20 the operating point at ss failed on a singular body node of the 480-unit bit; the band units stay at L=16 and M9 scales the currents instead.

## Ring ready for layout

The ring's six nodes carry 12 fF of wire each (Cw_a1 to Cw_outn), the wire of a drawn ring, in place of the 3 fF estimate. The loads went from 8/0.3 to 12.8/0.3, 1.6 times the diode stack's W/L per unit, so the ring runs its range again, and the band and fine units were re-sized with the filter work above. With the 12 fF wire and the old 8/0.3 loads band 63 read 1714 MHz at tt against 1850 MHz with 12.8/0.3 (scratch osc bench runs at tt).

Bench osc on this cell, development runs at each corner with the crossings that each brings:

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| f_low_mhz | 312.7 | 297.4 | 347.7 | 232.8 | 351.7 |
| f_high_mhz | 1757.9 | 1581.0 | 1966.6 | 1348.3 | 1876.6 |
| overlap_min | 0.478 | 0.503 | 0.413 | 0.463 | 0.438 |
| band_1ghz | 22 | 22 | 21 | 34 | 16 |
| band_step_mhz | 27.46 | 25.64 | 26.57 | 17.23 | 34.34 |
| fine_lsb_khz | 51.39 | 49.57 | 49.25 | 32.09 | 64.31 |
| g_per_volt | 0.810 | 0.567 | 0.896 | 0.722 | 0.674 |
| prop_tau_ns | 4.34 | 4.88 | 3.78 | 5.57 | 4.20 |
| vprop_cap_ff | 129.5 | 145.1 | 116.5 | 144.7 | 116.6 |
| power_mw | 3.36 | 3.16 | 3.51 | 2.92 | 3.10 |

Band 63 at ss, 1.71 V, -40 C has 23% above the 1.1 GHz row, so the range holds on an extracted ring down to 0.82 of this schematic's speed. At 0.8 band 63 would reach 1079 MHz there, 2% short, and at 0.6 about 809 MHz, 26% short; band 0 stays under 570 MHz at any slower speed. The DAC scale will be set again on the extracted cell. The band step over the fine LSB is 534, 517 and 539 codes at tt, ss and ff, against the 512 that the logic's band handover and drift search assume; at 550 to 583 the model bench lost lock in a temperature ramp at ss and took 3.9 us to relock at ff, which is why the fine units are 0.83/16.



### Ring starved from the top ran too slowly
- What failed: a ring of differential inverters fed from a current-starved supply node gave 765 MHz at 1.3 V (tt) and drew only 0.24 mA.
- Cause: the ring supply sits near 1.2 V, where pfet_01v8 at L = 0.3 um carries about 12 uA/um. Its |Vt| is too high for a reduced supply.
- Fix: the loads became PMOS current sources from the full vdd, as in the thesis cell. The swing stays rail to rail and f is close to linear in the load current.

### Strong PMOS latch gave a frequency floor
- What failed: with 2 um PMOS latch devices the ring ran at 740 MHz (tt) and 890 MHz (ff) at only 50 uA of load current, so band 0 could not reach 540 MHz at ff.
- Cause: the PMOS latch pulls each output high as soon as the other side falls, whatever the load current. It adds a fixed frequency and dilutes G.
- Fix: the PMOS latch is kept near minimum width (0.56 um against 8 um loads). Band 0 is now at 436 MHz (ss) and 473 MHz (tt) with 10 fF loads, and at 513 MHz (tt) and 568 MHz (ff) with outbuf as the load.

### Held-pump point short at ss
- What failed: with 6 um loads and 3 um inputs, vprop = vcm + 0.34 V on the 1.0 GHz band gave 1306 MHz at ss, against 1350 MHz.
- Cause: the ring compresses at high current at ss (band 63 reached only 1380 MHz), so +55% of current gave +31% of frequency.
- Fix: ring widths and DAC scale were raised by 4/3, and the VCR degeneration was shortened (R3, L from 7.3 to 6.3 um) to raise G. The ss point is now 1341.5 MHz on a band at 1007 MHz (1.33 times), which is still 0.6% short of 1350 MHz.

### Bench: wrong codes from a vector slice
- What failed: the band sweep returned frequencies out of order and f(band, fine 512) below f(band, fine 0).
- Cause: `let v[0,127] = ...` in an ngspice control block does not assign element by element. Also, `compose ... values 0.34 -0.34` reads the pair as a subtraction.
- Fix: the job list is filled in a `while` loop, and negative offsets are set one element at a time.

### Bench: false band steps at low bands
- What failed: band steps of 30 to 48 MHz and an overlap of 0.18 appeared around bands 0 to 16 at tt.
- Cause: in standby `vb` is pulled to vdd to turn the loads off. At wake the DAC current (55 uA at band 0) discharges about 250 fF on `vb`, which takes 4 to 5 ns, and the first periods were measured before it settled.
- Fix: the frequency is taken from the rising crossings after 6 ns, over whole periods up to 13 ns. The ring starts within 0.6 to 0.7 ns of en, but reaches its final frequency only after this settling on the lowest bands. The short window still reads about 0.4% low against a 30 ns run, so the bench no longer derives the 1.0 GHz fine code by interpolation. With 10 fF loads at tt, band 25 needs fine 494 for 1.000 GHz in the long run, against 596 interpolated from the sweep.

### Frequency crept up for half a microsecond after wake
- What failed: in the whole analog top at tt (band 22, fine 501, vprop = vcm) the ring ran 1% slow just after en rose and settled with a time constant near 150 ns. The osc alone showed the same at every corner (-1.0% at tt, -0.95% at ss and -0.98% at ff over 20 to 60 ns after en).
- Cause: in standby the enable PMOS pulled on `vb`, which also collects the band and fine DAC outputs. The DAC kept sinking its current, so `vb` only reached about 0.64 V, the loads stayed partly on and the osc drew 454 uA at tt. At wake `vb` fell by 0.23 V and coupled through the drain overlap of every active unit into the band mirror gate `nd`, which dipped by 1.2 mV. That node carries an estimated 27 pF of unit gates on a 13 uA diode, so it recovered in about 150 ns. The fine lower gate `nfl` dipped the same way.
- Fix: the ring loads now take their gate from `vload`, joined to `vb` by an NMOS switch in operation and pulled to vdd in standby. `vb` keeps its bias and the DAC its operating point, so `nd` no longer moves. Over 18 to 24 ns after en the frequency is now within 0.05% of its settled value at tt, ss and ff, against 1.0 to 1.1% before.
- Standby current: the DAC output current still flows through the `vb` diode in standby (about 200 uA at band 22). The whole osc draws 265 to 275 uA in standby across corners, against 418 to 486 uA before, while the ring itself draws nothing. Cutting the DAC output instead (a switch between the DAC and `vb`) brings standby down to 77 uA, but every active unit then goes from triode to saturation at wake and its channel charge kicks `nd` by 30 mV, so the ring starts 23% fast and needs about 300 ns to settle.
- Effect on the bench: the osc bench reads the frequency 6 to 13 ns after en, so its figures were taken during this drift. With the fix f_high at tt went from 1717 to 1829 MHz and the low held point from 266 to 385 MHz. Long runs of the old cell agree (1788 MHz at band 63 and still rising after 280 ns, and 393 MHz settled at the low held point).

### Slow proportional pole through the band DAC mirror
- What failed: a step of vprop reached the ring frequency with a time constant near 150 ns, a pole near 1 MHz inside the loop's proportional path, which left about 20 degrees of phase margin in tracking (design review T1). With the step of the osc bench in a 600 ns run, the old schematic reads 154.9 ns at tt on band 21 (scratch deck on the old netlist, same extraction as the bench).
- Cause: the VCR set the reference of the band DAC mirror. Its gate `nd` carries an estimated 27 pF of unit gates on a 13 uA diode, and the fine references hung on the same mirror.
- Fix: the band and fine DACs now take a fixed 10 uA reference (M83 into the M8 diode, now on `pr`). The VCR drives a small PMOS diode on `pd` (M84, 4 x 1.2/0.3) whose 30:4 copy (M85) feeds the diode of a proportional DAC on `np` (M86, 48 units of W = 2, L = 1). That DAC has a base of 20 units (M87) and 1 to 32 units per band bit (M88 to M99), 3.1 uA a unit at vprop = vcm, and sinks straight from `vb`. Every node on the path is small, and `nd` sees no signal.
- The band DAC keeps about half of each band step (M9 from 43 to 22) and a smaller base (M17 from 176 to 53 units), so the total band current, the band step and the fine overlap stay as they were.
- Only about half of the ring current now moves with vprop, so the VCR gain was doubled. The tails went from 10 to 20 uA (M4, M5), the pair from 8/1 to 16/0.5 so that R3 rather than the pair sets the gain, and R3 from L = 6.3 to 3.4 um.
- The ring frequency has an offset against its current, so a fixed share gave G about 20% lower on the 600 MHz band than on the 1.0 GHz band (0.43 against 0.56 at tt in a scratch run with equal shares at every band). We moved most of the base current into the proportional DAC, which raises its share on the low bands and evens G out.

Bench osc on the schematic, one run at each corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| prop_tau_ns | 2.61 | 3.23 | 2.45 |
| g_per_volt (1.0 GHz band) | 0.642 | 0.649 | 0.651 |
| g_per_volt_600 | 0.657 | 0.679 | 0.692 |
| vprop_cap_ff | 138.3 | 157.2 | 120.9 |
| f_low_mhz | 523.8 | 486.6 | 580.1 |
| f_high_mhz | 1846.1 | 1720.7 | 1925.3 |
| overlap_min | 0.510 | 0.509 | 0.483 |
| power_mw | 2.44 | 2.28 | 2.49 |

The old schematic gave g_per_volt of 1.174, 1.239 and 1.203 and g_per_volt_600 of 0.948, 1.043 and 0.930 (bench osc at tt, ss and ff before the change). G now stays within 0.64 to 0.69 per volt over both bands and the three corners. With 8 mismatch seeds at tt the least overlap is 0.433 and G lies between 0.640 and 0.672 (bench osc, tt, 8 samples).

G falls as the product of the VCR tail current and R3 rises, and the osc bench then fed an ideal 20 uA. With ibias at 14.2 and 29.6 uA, the bias cell's spread at the two crossings, G on band 20 is 0.746 and 0.565 per volt (scratch runs at tt). The bench now runs the bias cell, and G at the crossings is in the results with the real bias below.

The proportional DAC units are short (L = 1 um against 4 um in the band DAC) because their gate area sets the time constant of `np`. They carry about half of the ring current, so their flicker noise reaches the ring, and the phase noise has not been run with this cell yet.

The proportional reference and the larger tails stay on in standby, so the osc now draws 441 uA in standby against 274 uA before (op point at tt, band 22, fine 512, scratch decks on the new and old netlists). The wake is unchanged. On the 1.0 GHz band the mean frequency over 18 to 24 ns after en is within 0.045%, 0.051% and 0.058% of its value over 150 to 200 ns, and within 0.02% from 25 ns on (200 ns scratch runs of the new netlist at tt, ss and ff).

### Held-pump points against the gain target
- What failed: vprop = vcm + 0.34 V on the 1.0 GHz band gives 1.204, 1.193 and 1.216 times the band centre, and vcm - 0.34 V on the 600 MHz band gives 0.757, 0.751 and 0.760 times (bench osc at tt, ss and ff). The plan asks for 1.35 and 0.65.
- Cause: with G held between 0.51 and 0.80 per volt for the trim's code range, 0.34 V can move the frequency by at most a factor near exp(0.8 x 0.34) = 1.31, and reaching 1.35 and 0.65 needs about 0.88 and 1.27 per volt. The old cell met both points only because its G was near 1.2 per volt. The new curve is close to linear, and 1 + 0.65 x 0.34 = 1.22 is about what we measure.
- Open: the held points and the gain target cannot both hold, so we left the cell at G near 0.65 per volt as the loop asks. The trim itself moves vprop by only about 0.125 V either way at code 0. The held-point figures stay printed as measured.

### Bench: figures lost after an analysis
- What failed: prop_tau_ns, g_step_per_volt and vprop_cap_ff printed as unknown variables in the first runs.
- Cause: a vector made with `let` after an analysis belongs to that analysis's plot, and `destroy all` removes it.
- Fix: the three figures are created before the first analysis, as the other figures of the deck are.

### Bench: cost of the band sweep
- What failed: the bench took 234 to 301 CPU seconds a corner with all 64 bands swept at fine 0 and 1023, and CI runs it 11 times.
- Fix: the sweep runs up from band 0 and stops once two bands in a row start above 1.0 GHz, so every adjacent pair that reaches 600 MHz to 1.0 GHz is simulated with two bands of margin. Band 63 is simulated at both ends, and the plot table fills the bands between by linear interpolation, which reads up to 2.3% low there because the curve is concave. The bench now runs 53 to 61 jobs and takes 86 to 110 s at tt, ss and ff, with every printed figure equal to the full sweep's (bench osc at each corner and 8 mismatch samples at tt, both decks). A band more than two bands above the stop that fell back below 1.0 GHz would no longer be judged, which only a broken band DAC could do.

### Band 0 too fast with the real bias
With the bias cell in the bench, band 0 ran at 624.2 MHz at ff, 1.71 V, 125 C against 570 MHz, while band 63 reached 1320.4 MHz at ss, 1.71 V, -40 C against 1.1 GHz (bench osc on the schematic before this change, with the bias cell). The bias delivers 1.27 times its tt current at ff, 1.71 V, 125 C and 0.70 times at ss, 1.71 V, -40 C, and every DAC current and the ring frequency follow it.

Two fixes would do. A reference that follows temperature less (a voltage forced on a poly resistor by an amplifier in the osc) would narrow both ends and G, but it adds an amplifier loop and the resistor's own corner spread to a cell that is otherwise only mirrors. A smaller fixed part of the band 0 current is enough, because the fixed part (53 band units and 20 proportional units, 74 uA at tt by the mirror ratios) is a sixth of the band 63 current (486 uA at fine 1023). Cutting it moves band 0 by about 15% and band 63 by under 3%, and band 63 had 20% to spare. We took the second.

The cut is shared between the two DACs so that G stays flat over the bands. Taking about 15 uA from the band DAC base alone (M17 to 0, M87 to 19) gave G of 0.708 on the 600 MHz band against 0.672 on the 1.0 GHz band at tt, and taking it from the proportional base alone (M87 to 15) gave 0.590 against 0.607. Over tt and the two crossings the largest G was then 1.30 and 1.33 times the smallest, against 1.295 with the cut shared (M17 26, M87 17), in scratch runs of the bench circuit with G interpolated to 600 MHz and 1.0 GHz. That version put band 0 at 551.4 MHz at ff, 1.71 V, 125 C, but the 8 mismatch seeds at tt moved band 0 by up to +5.2%, so we cut a further 5 uA (M17 17, M87 16) for 527.0 MHz, 7.5% under 570 MHz. Band 63 at ss, 1.71 V, -40 C went from 1320.4 to 1283.5 MHz. The other figures changed little (results above).

### Bench: false operating point at ff
With the bias cell in the bench, the ff run printed f_hold_high_mhz = 2607.9 on a 1009.7 MHz band at 18.9 mW. The operating point at vprop = vcm + 0.34 V had converged to a false solution with s2 at 80.5 V, s1 at -1.03 V and pd at -0.90 V, so vb sat at 54 mV and the loads were fully on. It appears with ngspice's HSPICE-compatible mode (ngbehavior=hsa), in which the signoff runs start, and the same deck without that mode gave 1229.0 MHz. A nodeset of 0.4 V on s1 and s2 and 0.8 V on pd brings the operating point back to the real solution (s2 at 0.368 V and pd at 0.717 V), and the ff figure is now 1219.5 MHz. Every figure at tt is the same with and without the nodeset (bench osc, final netlist).

### Bench: cost of the bias cell and of the lower band 0
The bias cell adds 99 equations to 766 but no time points, and it raised the CPU of a 13 ns job by 32% (three jobs at tt, 7.57 s against 5.72 s, scratch decks with and without the bias cell). Run side by side at tt on the old schematic, the bench took 150.1 s for 60 jobs with the bias cell and 108.4 s for 59 jobs with the ideal 20 uA. The lower band 0 then added three to four bands below 600 MHz at every condition, and the sweep from band 0 ran 65 jobs at tt.

The sweep now starts below the first band whose fine 1023 end reaches 600 MHz. The bench guesses that band from band 0, whose fine range spans two band steps, and steps down at fine 1023 until the end falls below 600 MHz. Each step down measures a band that the sweep needs anyway, so a guess that is too high costs nothing. Every printed figure is equal to that of the sweep from band 0, at tt on the netlist with M17 26 and M87 17 (61 against 65 jobs) and at ss, 1.71 V, -40 C on the final netlist (80 against 106 jobs). The bench now runs 61, 60 and 57 jobs at tt, ss and ff against 60, 64 and 53 for the old schematic with the full sweep, and 80 and 50 jobs at the two crossings against 100 and 43. A band below the first swept band whose fine 1023 end reached 600 MHz would not be judged, which only a broken band DAC could do.

### Bench: CPU of the sweep jobs and the drift after wake
Each sweep job used to wake the ring from standby, run 13 ns and read it from 6 to 13 ns, which made the osc bench the largest CPU share of CI after the loop. The wake lifts vb by up to 180 mV (band 0 at tt) and starts the outbuf coupling nodes ga and gb 0.2 to 1.2 V from vtrip, and ga and gb take about 30 ns to recover. The 6 to 13 ns reading therefore sat on a drift of up to 0.5% against the mean from 30 to 40 ns of a 40 ns run (band 0 at tt, and 0.28 to 0.44% on the 1.0 GHz band at ss, 1.71 V, -40 C), and the fine span of that band read 4% short there.

A job now starts from an operating point with en high, where vb already sits at its running value and ga and gb within about 0.15 V of vtrip, and a 0.6 fC current kick between outp and outn starts the ring. It runs 5.5 ns and is read from the first rising crossing after 1.5 ns, and these readings lie within 0.08% of the 30 to 40 ns mean on the 1.0 GHz band and up to 0.32% high below 600 MHz, where the ring settles more slowly (tt and ss, 1.71 V, -40 C, 40 ns scratch runs with the kick). A job without two crossings in that window runs again to 13 ns, which can only happen below 500 MHz and happened up to twice a run. The four gain jobs run to 13 ns, because g rests on two readings 6% apart and a 4 ns window scattered them enough to put g_per_volt_600 about 1.3% low at ss, 1.71 V, -40 C. Every operating point skips the plain Newton attempt (noopiter), which gave up after 100 iterations on every job at tt, ss and ff. Without it the operating points of 178 codes came out the same at tt, ss and ff, at ff with 1.71 V and 125 C and in a mismatch sample, and within 0.2 mV at ss with 1.71 V and -40 C. The step job still wakes the ring from standby on the code of the first held job, so it now also gives startup_ns, and its figures did not change.

Two hazards of the measurement came up on the way. The old deck's meas with from=6n returned a crossing 3 to 7 ps early when the crossing fell in the first time step after 6 ns (19 ps in a scratch deck with from=2n), and it did so in at least one job of four of the ten old runs below. At tt it put the +0.05 V gain job 0.1% low, so g_per_volt read 0.630 where its own waveform gives 0.641, and at ff it put fine_lsb_khz 1% low. The new jobs count crossings from time 0 instead. A measure that finds nothing also voids a signoff run when other lines use its name, so a 5.5 ns job first reads the last crossing and only then asks for the ones before it.

Bench osc with the old and the new deck, `signoff sim` at tt, ss and ff with the crossings that each brings, and with 2 mismatch samples at tt:

| Run | cpu_s, old deck | cpu_s, new deck | transient runs, old / new |
|---|---|---|---|
| tt | 181.5 | 79.1 | 61 / 61 |
| ss | 193.9 | 90.7 | 60 / 61 |
| ff | 185.8 | 88.5 | 59 / 59 |
| ss, 1.71 V, -40 C | 232.1 | 108.3 | 80 / 81 |
| ff, 1.71 V, 125 C | 188.2 | 62.1 | 50 / 50 |
| tt, sample 1 | 190.9 | 90.7 | 61 / 61 |
| tt, sample 2 | 206.3 | 93.4 | 67 / 68 |

Those runs shared the machine with other work that changed from run to run, so the two decks were also run side by side from the same netlist. At tt the new deck took 89.4 s against 167.6 s (53%) and 89529 Newton iterations against 173171 (52%), and at ss, 1.71 V, -40 C it took 111.6 s against 198.4 s (56%) and 120921 iterations against 220760 (55%).

Figures of the same runs, old deck / new deck:

| Figure | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C | tt, sample 2 |
|---|---|---|---|---|---|---|
| f_low_mhz | 439.9 / 438.2 | 402.5 / 401.5 | 503.3 / 502.1 | 300.4 / 300.1 | 527.0 / 525.5 | 413.7 / 411.9 |
| f_high_mhz | 1773.1 / 1775.7 | 1665.2 / 1668.2 | 1896.1 / 1896.8 | 1283.5 / 1288.6 | 2027.2 / 2028.5 | 1564.0 / 1566.3 |
| overlap_min | 0.501 / 0.504 | 0.505 / 0.511 | 0.506 / 0.498 | 0.506 / 0.508 | 0.510 / 0.509 | 0.415 / 0.417 |
| band_1ghz, band_600mhz | 24, 6 / same | 25, 7 / same | 20, 3 / same | 43, 17 / same | 15, 1 / same | 30, 8 / same |
| f_1ghz_mhz | 1008.6 / 1008.2 | 992.0 / 992.6 | 1005.9 / 1005.2 | 999.2 / 1002.3 | 1000.8 / 1000.0 | 1003.3 / 1003.7 |
| f_hold_high_mhz | 1212.7 / 1212.2 | 1181.5 / 1181.8 | 1219.5 / 1218.7 | 1233.8 / 1237.6 | 1194.0 / 1193.4 | 1230.3 / 1229.7 |
| f_600_mhz | 608.7 / 607.5 | 591.7 / 590.5 | 607.1 / 605.4 | 607.2 / 607.3 | 589.5 / 588.2 | 593.9 / 592.7 |
| f_hold_low_mhz | 466.7 / 466.0 | 449.7 / 450.1 | 468.3 / 467.1 | 427.0 / 428.6 | 451.1 / 450.4 | 449.8 / 449.6 |
| band_step_mhz | 21.42 / 21.46 | 21.43 / 21.56 | 22.35 / 22.22 | 14.49 / 14.49 | 28.36 / 28.42 | 17.34 / 17.35 |
| fine_lsb_khz | 42.68 / 43.38 | 42.72 / 43.65 | 43.84 / 44.21 | 29.02 / 30.33 | 56.60 / 56.74 | 33.51 / 33.91 |
| g_per_volt | 0.630 / 0.641 | 0.637 / 0.639 | 0.661 / 0.661 | 0.790 / 0.791 | 0.634 / 0.635 | 0.712 / 0.716 |
| g_per_volt_600 | 0.641 / 0.641 | 0.654 / 0.656 | 0.653 / 0.664 | 0.821 / 0.818 | 0.649 / 0.649 | 0.695 / 0.694 |
| power_mw | 2.434 / 2.435 | 2.249 / 2.252 | 2.515 / 2.516 | 2.125 / 2.133 | 2.306 / 2.306 | 2.345 / 2.348 |
| power_600_mw | 1.477 / 1.477 | 1.388 / 1.388 | 1.485 / 1.485 | 1.295 / 1.298 | 1.406 / 1.405 | 1.367 / 1.367 |

prop_tau_ns, g_step_per_volt, vprop_cap_ff and startup_ns stay within 0.02% of their old values in every run. The limited figures moved by at most 1.8 MHz on band 0, where the new reading is lower, 5.1 MHz on band 63, where it is higher, and 0.008 on the least overlap, which is 3% of its margin of 0.25. fine_lsb_khz and g moved by up to 4.5% and 1.6%. Against the mean from 30 to 40 ns of 40 ns runs, the new reading is the nearer one for fine_lsb_khz at ss, 1.71 V, -40 C (30.21 kHz), g_per_volt at tt (0.640) and g_per_volt_600 at ff (0.659 to 0.661), and the old one for g_per_volt_600 at ss, 1.71 V, -40 C (0.820 to 0.822). G at the corners is now 0.639 to 0.664, and the largest G over the corners and the two crossings is 1.29 times the smallest. The results table at the top of this note was read with the old deck.

The step of vprop had a listed miss: its settled level was the mean of the last 5 ns, 25 to 30 ns after the step, where an 8.5 ns pole is still 3 to 5% short of its end, so that pole read 7.995 ns. The periods after the step are now fitted with one exponential on a 2% grid of time constants, and the part of the fitted decay still left in the last 5 ns comes off that mean. The synthetic ring of the deck tests now reads the 8.5 ns pole as 8.62 ns, a 4 ns pole as 4.09 ns (4.08 before) and a 2 ns pole as 2.12 ns as before, and on the transistor ring the correction moved prop_tau_ns by under 0.02%.

### Bench: light decks for the crossings, the samples, the fine steps and the gain
The CI run at 4eba717 spent 1676 CPU s on 13 runs of the osc bench and 473 s more on the fault osc_vcr_mirror, which reran the whole bench at three corners to read g_per_volt. The crossing rows read only band 0 and band 63, the mismatch samples ran every job of the bench although their rows read only the least overlap and the fine steps, and the fine steps took 64 operating points on top of a full sweep. We split the bench into four decks, each run only where its rows need it:

| Bench | Jobs | Rows | Runs in CI |
|---|---|---|---|
| osc | band 0, the sweep, band-step and band-63 jobs, four held-pump jobs on the 600 MHz band, vprop capacitance, step of vprop, two code steps; a mismatch sample runs the sweep alone | range_low, range_high, band_overlap, band_overlap_mismatch, osc_prop_tau, osc_code_step | tt, ss, ff and 8 samples at tt |
| oscrange | band 0 at fine 0, band 63 at fine 1023 | osc_band0_hot, osc_band63_hot, osc_band0_cold, osc_band63_cold | the two crossings |
| oscgain | search for the 1.0 GHz band at fine 512, then vprop at vcm + 0.34 V and vcm + and - 0.05 V | osc_gain | tt, ss, ff and the fault |
| finestep | search for the 1.0 GHz and 600 MHz bands at fine 512, then 64 operating points with en low (since the section below, one transient of 32 points for each band) | osc_fine_step_min, osc_fine_step_max, osc_fine_step_min_hot | 8 samples at tt and 8 at ff, 1.71 V, 125 C |

Every job runs as in the sweep: an operating point with en high, the start kick, whole periods from the first rising crossing after 1.5 ns, and 13 ns for a job with too few crossings in 5.5 ns. The search takes the band whose fine 512 runs nearest the target, which is the band that the sweep names from the mean of fine 0 and fine 1023, within one band. It starts at band 32 and moves along straight lines through the bands already run, and it stops on two adjacent bands that bracket the target or on a band within 0.3 of a band step of it. It ran 2 or 3 ring jobs for the 1.0 GHz band (5 on the faulted cell) and 4 to 7 transients for both bands. A mismatch sample of the osc bench skips band 0 as well, since no sample row reads it, and starts its walk down to the first band that reaches 600 MHz at band 32 with a first step of 40 MHz a band, which lands at or above that band. The code step now also crosses the carry from band 15 at fine 960 to band 16 at fine 448, the codes of the logic's band handover, and code_step_error_pct is the larger of the two errors.

Every figure that the osc bench printed before is still printed by one of the four, with the same value where the same job gives it. At tt (the old deck in build/osc_base_tt, the new decks in build/osc_final_tt, build/oscgain_tt and build/side/fine_nom, all on the schematic):

| Figure | old osc deck | new deck |
|---|---|---|
| f_low_mhz, f_high_mhz, overlap_min | 308.85, 1763.7, 0.4700 | same (osc) |
| band_1ghz, band_600mhz, band_step_mhz, fine_lsb_khz | 22, 8, 27.541, 50.841 | same (osc) |
| f_600_mhz, f_hold_low_mhz, g_per_volt_600, power_600_mw | 595.95, 429.53, 0.82166, 2.6959 | same (osc) |
| prop_tau_ns, g_step_per_volt, startup_ns, vprop_cap_ff | 3.8955, 0.93056, 0.84156, 129.19 | same (osc) |
| code_step_error_pct | 0.0059431 | 0.0059431 (1.0 GHz band) and 0.023094 (carry) (osc) |
| band_1ghz, f_1ghz_mhz, f_hold_high_mhz, g_per_volt, power_mw | 22, 998.84, 1190.1, 0.81957, 3.764 | same (oscgain) |
| band_1ghz, band_600mhz, fine_step_min_lsb, fine_step_max_lsb | 22, 8, 0.77844, 1.1436 | same (finestep) |

oscgain reads g_per_volt 0.60525 at ss and 0.90045 at ff on bands 22 and 21 (build/oscgain_ss, build/oscgain_ff), where the CI run's osc bench read 0.605 and 0.900. oscrange reads 346.81 and 1881.5 MHz at ff, 1.71 V, 125 C and 229.73 and 1353.9 MHz at ss, 1.71 V, -40 C (build/oscrange_ffhot, build/oscrange_sscold), the CI run's osc bench figures to the digits it printed (346.8, 1881.5, 229.7 and 1353.9), because the two jobs are the sweep's own. The bench's own scatter, which moved band 0 by 1.8 MHz and band 63 by 5.1 MHz when the sweep jobs changed (above), does not enter.

Mismatch samples 1 and 2 at tt, the old deck against the new decks (build/side, direct runs of the signoff decks with the seeds of samples 1 and 2): the least overlap is 0.456059 and 0.449968 in both, the sweep and finestep's search name the same bands (21 and 8, 28 and 11), and the fine steps are 1.44904 to 1.81478 and 0.252832 to 0.667699 LSB in both.

Code steps on the schematic, the step from the 1.0 GHz band and the carry from band 15 (build/osc_final_tt at tt, scratch decks of the osc bench's code step alone at ss and ff on bands 22 and 21 in build/scratch/dev):

| Step | tt | ss | ff |
|---|---|---|---|
| 1.0 GHz band, fine 960 to the next band at fine 448 (%) | 0.0059 | 0.0108 | 0.0013 |
| band 15 at fine 960 to band 16 at fine 448 (%) | 0.0231 | 0.0371 | 0.0173 |

The carry moves the most units and is the larger error at every corner, at 74% of the 0.05% row at ss.

The fine steps at ff, 1.71 V, 125 C with mismatch read -0.225 LSB (sample 2, bands 18 and 6) and 0.707 LSB (sample 1, bands 16 and 5) as their smallest step (finestep, 2 samples, build/finestep_ffhot_s2), so the DAC is not monotonic there and row osc_fine_step_min_hot misses until the lower segment's output level is fixed. At tt, 1.71 V, 125 C the same seeds read 0.950 and -0.028 LSB (build/finestep_tt_s2).

The fault osc_vcr_mirror on a patched copy of the tree read g_per_volt = 0.0065 per volt on band 3 at tt (oscgain, build/scratch/fault_tree/build/oscgain_fault_tt2, 8 transients, 22.6 CPU s, and 43.3 s in an earlier run under a heavier load), so row osc_gain catches it.

CPU on this machine, which four to twelve other simulations shared through every run, so the Newton iterations, which do not depend on the load, compare better than the seconds:

| Run | old osc deck | new decks |
|---|---|---|
| tt | 193.4 s (build/osc_base_tt), 131491 iterations | osc 200.7 s (build/osc_final_tt), 134022 iterations |
| tt, sample 1 | 151.0 s, 88016 iterations | osc 82.5 s, 58566 iterations |
| tt, sample 2 | 126.9 s, 95134 iterations | osc 95.7 s, 68881 iterations |
| crossings | 137 and 228 s (CI run) | oscrange 11.3 and 15.7 s |
| 1.0 GHz gain | in the corner runs | oscgain 28.4, 16.4 and 22.2 s at tt, ss and ff |
| fault | 473 s for three corners (CI run) | oscgain 22.6 and 43.3 s at tt |
| fine steps, one sample | in the sample runs | finestep 23.0 to 44.0 s (tt and ff, 1.71 V, 125 C), 19982 iterations at tt without mismatch |

A nominal corner costs 2% more iterations than before, because the carry step adds 127 ns of ring where the four gain jobs of the 1.0 GHz band and the 64 operating points went. A sample costs 28 to 34% fewer iterations. With the CI run's figures scaled by these ratios and the seconds above, the family comes to about 1730 CPU s against 2149 s: about 520 s for the three corners, 560 s for the 8 samples at tt, 30 s for the crossings, 70 s for oscgain, 100 s for the fault and 450 s for the 16 finestep runs, of which the 8 at the hot crossing and the carry step are new work. We aimed at under 1000 s and did not get there. What is left is ring time and operating points that the rows read: the two code-step pairs, 41% of a corner's 30736 time points, the sweep's 39 and 45 jobs in the two samples, and the 64 operating points of finestep, which take 230 iterations each on average (14691 of its 19982), because every operating point starts cold with gmin stepping.

- KLU looked 40% cheaper in a first comparison that ran a sparse and a KLU deck of four ring jobs at the same time. Run one after the other, the same decks took 10.9 s and 11.2 s, because device evaluation takes 80% of the time. We kept the default solver.
- A DC sweep of the fine code, each point starting from the one before, took as many iterations as cold operating points (8270 for the 32 codes of band 22 each way), and 235 iterations a point with the code lines ramped in quarter steps, so finestep keeps the operating points (scratch decks at tt). With two gmin steps in place of ngspice's default stepping, one operating point on band 22 came out 147 uV off, eight LSB of vb, so the deck keeps the default, with which every fine step above matches the old deck.
- A first version of the sample start ran band 32 at fine 1023 twice when the sweep started at band 32, because the second job slot kept the fine 1023 of the nominal list; the deck tests caught it, and the slot is now cleared.
- In ngspice a vector of one element is a scalar that cannot be indexed, so the search takes its targets as a vector of two with a count.

### Bench: warm operating points of the fine steps
The finestep bench solved each of its 64 operating points cold, by gmin stepping from zero (noopiter), at 110 to 280 Newton iterations each and about 750 at ff, 1.89 V, -40 C. Those were 59 to 91% of a run's iterations. Every point now starts Newton from the code before, and the bench takes 42 to 82% fewer iterations.

- **dc sweep.** With the code lines driven from one swept index, a dc sweep took 419 iterations for the 32 points of band 21 against 8346 cold, in a scratch deck at tt outside the signoff setup. At the default reltol of 1e-3 two of its points were 4 uV off the cold ones, because a continuation point stops once its last Newton step is under 0.5 mV, and the lower segment's output drains (yf0 to yf4) were still 0.28 mV off. At reltol 1e-5 every point matched within 0.1 nV. In ngspice's HSPICE-compatible mode (ngbehavior=hsa), in which signoff runs its decks, a dc sweep solves a cold operating point at every point, so the same sweep took 10024 iterations there. This is also why the earlier dc sweep of the fine code cost as much as cold points (above).
- **gmin stepping options.** In the same scratch deck with hsa, cold points with gminfactor from 30 to 1000, itl2 of 20 to 200 or both took 2501 to 14322 iterations for 32 points against 10052, with no trend that held from one setting to the next. Source stepping alone, and two gmin steps, put every point 0.7 to 1.9 mV off, on another solution. We used none of them.
- **Transient.** The 32 points of a band come from one transient of 32 s with en low and backward Euler, in which the fine code moves to the next segment end every second and the time point at the end of each hold is that code's operating point. The code lines are B sources that decode a band code, a fine code and a segment index (the deck's CODES section). Lines that jumped in the middle of a 1 us ramp of the index stopped the run on a timestep too small, and lines that moved with ramps of 1 us to 0.5 s took 1136 to 2370 time points and 5881 to 16878 iterations for the two bands. Lines that take the next code just after each corner of a continuous ramp took 296 time points and 1412 iterations for all 64 points (scratch decks at tt, sample 1, the two cold first points included), and that form is the bench's.

Bench finestep, old deck (build/finestep_base_*) against new deck (build/finestep_new_*), `signoff sim` on the schematic with `--samples 2` at tt (which also runs tt at 1.71 V and 125 C), `--corner ff --at temp=125 --at vdd=1.71 --samples 2` and `--samples 0` at each corner. Copies of both decks printed every operating point and the `rusage` counts, and we compared all 64 points of each run. The runs went one at a time, except the three corners at 0 samples, which ran beside a maxrate run, on a machine shared with other simulations.

| Run | Bands | fine_step_min_lsb | fine_step_max_lsb | Largest point difference | Newton iterations | cpu_s |
|---|---|---|---|---|---|---|
| tt | 22, 8 | 0.778443 / same | 1.14364 / same | 12 pV | 19982 / 7617 | 27.3 / 11.3 |
| ss | 22, 8 | 0.612368 / 0.612364 | 1.11755 / 1.11756 | 0.44 nV | 18220 / 7495 | 27.2 / 19.8 |
| ff | 21, 7 | 0.689621 / same | 1.12068 / same | 5 pV | 56039 / 9942 | 78.0 / 17.0 |
| tt, sample 1 | 21, 8 | 1.44904 / same | 1.81478 / same | 8 pV | 23338 / 7556 | 31.5 / 14.4 |
| tt, sample 2 | 28, 11 | 0.252832 / 0.252831 | 0.667699 / 0.6677 | 20 pV | 20167 / 7836 | 26.5 / 11.6 |
| tt, 1.71 V, 125 C, sample 1 | 19, 7 | 0.949936 / 0.949919 | 1.48605 / same | 0.50 nV | 18519 / 9294 | 26.9 / 17.3 |
| tt, 1.71 V, 125 C, sample 2 | 22, 8 | -0.0277646 / -0.0277934 | 0.524646 / same | 0.94 nV | 13096 / 7572 | 21.5 / 15.1 |
| ff, 1.71 V, 125 C, sample 1 | 16, 5 | 0.706565 / 0.706509 | 1.29732 / same | 1.9 nV | 17660 / 6578 | 19.4 / 10.5 |
| ff, 1.71 V, 125 C, sample 2 | 18, 6 | -0.225006 / -0.225091 | 0.348891 / same | 2.6 nV | 22992 / 11124 | 25.6 / 14.5 |

Every point is within 2.6 nV of its cold operating point, against 18 uV a code, and the steps moved by at most 9e-5 LSB. The search named the same bands in every run. The deck tests now build their stand-ins on the deck's own code lines, check those lines against the logic's line table at six codes, check that each hold end reads its segment end, and check that a run that stops short prints no fine step.

The band search is now most of a run. It took 4 to 7 ring jobs in these runs, about 1500 iterations each with its operating point, so 75 to 85% of the iterations. Its interpolation approaches a curved band table from one side: at ff, 1.71 V, 125 C sample 2 it ran bands 32, 17, 18 and 19 for 1.0 GHz and 5, 6 and 7 for 600 MHz. A first job nearer the 1.0 GHz band, or a step that moves the fixed end of the bracket, would save about one job in such runs. The block is the same search as the oscgain bench's, and its tests cover both decks, so we left it as it is.

## Open

- G at ss, 1.71 V, -40 C is 0.790 and 0.821 per volt against 0.630 to 0.661 at the corners, 1.30 times the smallest. G follows the inverse of the VCR tail current times R3, and the tails carry 0.70 of their tt current there with R3 at its high corner. The old schematic with the bias cell gave 0.651 to 0.843 (1.295), so the cut of the band 0 current did not change this spread, but the spread sits at the 30% limit. A reference that follows temperature less would narrow it.
- The extracted ring will run slower than the schematic, and band 63 at ss, 1.71 V, -40 C is only 23% above 1.1 GHz (1350.5 MHz), so the DAC scale must be checked again on the extracted netlist.
- relock_model at tt reads 3.82 us on this cell against 2 us (model bench, build/model_fin_tt), where the last CI run read 1.18 us. The cell's changes moved the band table by about 1% at fixed codes, the cold start at N = 16 now holds band 16 at fine 261, and a +1% drift then carries the fine code within 128 codes of its end, so the drift search moves the band and takes 3.8 us. Scaling the fitted band table by 0.985, 0.99, 0.995, 0.998, 1.0, 1.002, 1.005, 1.008, 1.012, 1.016 and 1.02 gave worst relocks of 1.16, 1.16, 1.16, 1.28, 3.82, 1.44, 3.36, 1.20, 1.16, 2.96 and 1.16 us (offline relocks of the RTL on the fitted parameters), so the row passes or fails on where the cold start lands, a fraction of a percent apart, at any N and corner. Every case over 2 us is a wake whose drift needs a band move.
- When the filter goes in at the fine preset, `nd` moves from the copy's level to the main pair's: -1.45% to +0.45% of the current over 16 mismatch seeds at tt, a drift of up to about 280 fine codes over the filter's 200 us that the integral path has to follow. At 125 C the filter's leakage drop adds 0.24 to 0.29%.
- The code step reads 0.0107% at tt against 0.0054% before the copy moved to `pr` and the reference grew (bench osc, build/osc_fin_tt and build/osc_new3_tt), inside its 0.05% row; the cause was not looked for.
