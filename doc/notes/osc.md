# osc design notes

The oscillator is a three-stage differential latch ring in the style of the reference thesis (section 3.3, VCR and latch oscillator). Each half-stage has an NMOS input, a PMOS current-source load biased from `vb`, and NMOS and PMOS cross-coupled pairs. The loads set the rising edge, so the frequency follows the load current that the DACs sink from the `vb` diode.

Three DACs sum into `vb`. The band DAC (long-L units on `nd`) and the fine DAC take a fixed 10 uA reference, so their large gates do not move in operation. The proportional DAC repeats the band code with short units on `np` and carries about half of each band step. Its reference is the VCR output, so a change of vprop moves the same share of the ring current on every band, and the path from vprop to `vb` has only small nodes.

## Failures met and fixes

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

G falls as the product of the VCR tail current and R3 rises, and the osc bench feeds an ideal 20 uA. With ibias at 14.2 and 29.6 uA, the bias cell's spread at the two crossings, G on band 20 is 0.746 and 0.565 per volt (scratch runs at tt). Both stay inside 0.51 to 0.80, but the real bias should be in the bench before G is judged at the crossings.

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
