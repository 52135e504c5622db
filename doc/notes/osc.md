# osc design notes

The oscillator is a three-stage differential latch ring in the style of the reference thesis (section 3.3, VCR and latch oscillator). Each half-stage has an NMOS input, a PMOS current-source load biased from `vb`, and NMOS and PMOS cross-coupled pairs. The loads set the rising edge, so the frequency follows the load current, which the band and fine DACs set. The VCR modulates the DAC reference current, so a change of vprop gives the same relative change of ring current on every code.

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
