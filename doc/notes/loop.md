# Whole-loop notes

The wake and loop benches (guelo/wake.py, guelo/loop.py) run the analog top (netlist/guelo_analog.spice) on transistors with guelo_ctrl co-simulated through d_cosim. Every digital-to-analog line leaves the logic through a kit `sky130_fd_sc_hd__buf_2`, and every analog-to-digital line ends on one. The reference comes from a PWL source through 200 ohm and two kit inverters.

Before the closed loop, each bench finds the codes that a calibrated loop would hold at its corner. A band bisection and two secant steps on the fine code run on bias, osc and outbuf alone, then one or two secant steps run on the whole top with the PFD held in reset. The gain code comes from the held-pump frequencies at code 0, as the trim will choose it (G Ip R closest to 0.25). The logic loads these codes in standby through its preset inputs.

## Failures met

### XSPICE bridges slowed every run by about 2.5 times
- What failed: the first closed-loop deck with behavioural cells took 16 minutes for 4.8 us.
- Cause: ngspice drops trtol to 1 whenever a deck holds XSPICE devices, so the truncation error test takes far more points than an analog deck.
- Fix: each deck sets `xtrtol=7`, the analog default. The 20 ps step limit still bounds every step.

### Code search on the whole top was too slow
- What failed: each frequency point on the whole analog top took about 40 s, so a search of 12 points took 8 minutes.
- Cause: the pump (113 devices) and the divider (155 devices) cost three times the ring and buffer, although neither changes the open-loop frequency much.
- Fix: the band bisection runs on bias, osc and outbuf alone, and only the last fine steps and the gain trim run on the whole top.

### Held codes were 1% off in the closed loop
- What failed: with transistor bias, pump, osc, outbuf and divider (detectors still behavioural), the loop held a static phase error of -690 ps and the integral walked the fine code down at 1/8 code a cycle, so the LSI never left acquisition.
- Cause: the search measured the ring 30 to 60 ns after en rose, while a bias node inside the oscillator settles for about 500 ns after en. The settled ring ran 1% faster than the searched codes said.
- Fix: the oscillator now keeps its DAC bias through standby (see the oscillator notes), so the ring reaches its settled frequency within 20 ns of en and the search window, which starts 25 ns after en, reads it. A first fix enabled the oscillator in the operating point instead, but that operating point failed to converge at ff.

### The kit models need HSPICE compatibility
- What failed: decks run outside signoff printed no compatibility mode, while signoff's own deck runs use `ngbehavior=hsa`.
- Fix: the benches write the same `.spiceinit` lines into their run folder before every ngspice run.

### The proportional path has a slow pole in the oscillator
- What failed: with the pump forced up at ss, vprop settled within 40 ns but the ring frequency went on rising for several hundred nanoseconds (1014 MHz at 20 ns, 1045 at 60 ns, 1064 at 90 ns). The gain trim read a third of the true gain and picked code 7. In the closed loop at ff the phase error rang for about 1.5 us after the wake.
- Cause: the VCR modulates the reference current of the DAC mirror, whose gate carries about 27 pF of unit gates on a 13 uA diode. A step of vprop therefore reaches the ring current with a time constant near 150 ns, a pole near 1 MHz inside a proportional path that should be flat well past the 2 MHz loop bandwidth.
- Fix in the benches: the trim forces the pump 1 ns into a 600 ns run on bias, pump, osc and outbuf and reads the frequency from 450 ns on, so it reads the settled gain.
- Fix still open in the oscillator: the proportional current must reach the ring through a node that is fast against the RC pole of 40 MHz, for example by driving the DAC mirror gate from a buffer or by steering a share of the DAC output current at the ring's own bias node. Until then the loop's phase margin is below the plan's.

### Lock detect did not assert in the wake run (open)
- What failed: in the CI wake run at tt the phase error settled to -56 ps and the LSI moved to tracking at 1.8 us after the wake, but `locked` never rose, so `wake.locked` and `loop.locked` at tt read 0.
- Cause: the fine code was still walking down by one code every 16 cycles (733 to 724 over 2.4 us), so it never stayed inside a span of 3 codes for 128 cycles. The held codes came from the open-loop search at 1000.03 MHz, and the same codes run about 0.07% fast in the closed loop. We measured the ring 0.07% faster with a 5 ps time step than with 20 ps in the open-loop deck, and the closed loop's digital events cut its steps in the same way. The integral at 1/16 code a cycle needs about 18 codes, or 6 us, to take that up.
- Fix still open: the search must see the closed loop's own conditions, for example a short closed-loop fine preset from the BBPD sign as the sequencer will run it, before the wake run proper.

### Gear glitch at the preset release
- What was seen: the LSI's gear output went high for a few nanoseconds about 40 ns after the wake, then back to acquisition until 1.8 us. The wake bench's `tracking_at_us` takes the first high sample and so reports 0.04 us, where the lasting change came at 1.8 us. Both the glitch and the figure's rule need a look.

### Whole-loop runs overrun their CPU budget
- What failed: the wake and loop runs take 3070 to 4123 s of CPU each, against 15 minutes in the plan. A whole CI run took 73 minutes on 8 cores.
- Cause: about 700 BSIM4 devices (the analog top and 36 kit buffers) at four Newton iterations for each 20 ps step, over 4.3 to 4.5 us of simulated time (the lock detector alone needs 2.56 us of tracking).
- Status: not met. The run time limit of both benches is 90 minutes. We tried reltol of 2e-3 and 3e-3, bypass, KLU (the operating point failed) and gear integration on a 30 ns deck, and none gained more than a few percent.
