# Logic notes

## Design

`guelo_ctrl` runs on two clocks. The reference (50 MHz) clocks the sequencer, the register block, the integral accumulator and the lock detector on its rising edge, and one flop on its falling edge releases the PFD. The divider output clocks only the frequency counter. `rst_n` clears every flop asynchronously and its release is synchronised to ref by two flops.

The sequencer steps through sleep, band search, gain trim, fine preset and the closed loop (acquire and track). A short drift search replaces the cold search when the ring has drifted against held codes, and a failed search parks the loop open on the nearest band. After reset no wake comes before the power-on wait has passed.

| State | Code | Loop | What runs |
|---|---|---|---|
| sleep | 0 | off | standby or disabled, codes held |
| wait | 7 | off | enabled before the power-on wait has ended, held as in sleep |
| search | 1 | open | band search by frequency count |
| trim | 2 | open | gain trim with the base pump forced |
| preset | 3 | closed, LSI held in acquisition | fine code from the BBPD sign |
| relock | 4 | closed, LSI held in acquisition | drift search around the held fine code |
| loop | 5 | closed | integral path, lock detect, band handover |
| fail | 6 | open | ring on the nearest band, lock never asserted |

Yosys (`read_slang`, `synth -top guelo_ctrl`) maps the core to 3880 generic cells with 385 flops and no latch, and `verilator --lint-only -Wall` is clean. The code line decoders below add 78 of those cells and no flop, and the power-on wait and the filter line add 7 flops.

## Power-on wait and reference filter

The oscillator's band DAC gate (about 60 pF of unit gates) reaches the reference chain through a filter near 1 kHz, and its bypass is on while `filter_on` is low (osc notes). The gate charges through the bypass after power-up, so the logic keeps the filter out, and the ring, divider and pump off, until that charge is done.

- **Wait.** A 6-bit counter starts at the release of the reset synchroniser. No wake, into the search or straight into the loop, comes before the 50th reference edge after that release (1.0 us). An enable written earlier moves the state to wait (7), with `osc_en`, `div_en` and `pump_en` low and the divider, PFD and LSI held, and the loop wakes on the edge where the wait ends, as a wake from sleep on that edge would. Standby or a cleared enable during the wait returns the state to sleep, and the next enable after the wait wakes at once. Every register write is taken during the wait as in sleep. A write of n is stored and reaches the divider at the wake, and no write can shorten the wait.
- **Filter.** `filter_on` is low from reset and rises on the edge where the sequencer first closes the loop, which is the entry to the fine preset, the drift search or the loop state, whichever comes first. A wake with both overrides set closes the loop on its wake edge and raises the line there. It then stays high through standby, wakes, new ratios and later searches until the next reset, so a wake finds the filtered gate where it was and no wake freezes a sample of the unfiltered chain noise. The band search and the gain trim after power-up count on the bypassed gate, which the oscillator must settle within the wait, and a later search counts on the filtered gate, which held its level through standby. A failed search never raises the line.

## Oscillator code lines

Every DAC switch of the oscillator steers its unit's current between vb and a dump node, so each switch takes a line and its complement. The fine DAC is segmented. fine[9:6] sets 16 units on, off or selected, and the selected unit feeds the lower segment that fine[5:0] steers. The lines are decoded combinationally from the registered band and fine codes, so each changes on the same reference edge as its code. band[5:0] and fine[9:0] stay outputs, because the benches read them.

| Port | Line k is high when |
|---|---|
| band_n[5:0] | band[k] is low |
| fine_n[5:0] | fine[k] is low |
| fine_on[14:0] | fine[9:6] > k (unit k fully on) |
| fine_off[15:1] | fine[9:6] < k (unit k to the dump) |
| fine_sel[15:0] | fine[9:6] = k (unit k feeds the lower segment) |

Exactly one of the on, off and sel lines of each unit is high.

## Registers

The port is synchronous to ref: `reg_write`, `reg_addr[2:0]`, `reg_wdata[15:0]` and a combinational `reg_rdata[15:0]`. A write is sampled on the rising edge of ref.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] standby, [6:2] n | enable 0, standby 0, n 20 |
| 1 | STATUS (read only) | [0] locked, [1] search_fail, [2] fine_limit, [3] gear (synchronised), [6:4] state, [7] calibrated, [8] bad_write | 0 |
| 2 | CODES | [5:0] band, [8:6] gain, [15] override | band 32, gain 4, override 0 |
| 3 | FINE | [9:0] fine, [15] override | fine 512, override 0 |
| 4 | LOOP | [2:0] ki_track_shift, [7:4] lock_window | 0, 7 |

- A CODES or FINE write loads the working codes at once. With CODES.override set, the band search, the gain trim and the band handover are skipped, so band and gain stay as written. With FINE.override set, the fine preset and the drift search are skipped, and the written fine code is where the integral starts. With both set, a wake closes the loop at once, which is how the transistor benches preset the loop.
- Tracking Ki is 2^ki_track_shift 32nds of a fine LSB per cycle, and acquisition Ki is twice that. The lock window is 16 (lock_window + 1) cycles, 128 at reset.
- STATUS.locked shows that the integral has settled. It is set when the integral's mean, fraction included, differs by at most one fine code between the two halves of a lock window spent in tracking, with the fine code between 1 and 1022, and it holds until a loss of lock (more than 64 cycles in acquisition, or a fine limit), a failed search, standby or a new n.
- A CTRL write is refused when n lies outside 12 to 20. CODES, FINE and LOOP writes are refused during the search, trim, preset and drift search. A write to STATUS or to an unused address is refused too. A refused write changes nothing but sets STATUS.bad_write, and the next accepted write clears it.
- Only a CTRL write that changes n restarts the search or clears the calibrated flag. While the loop sleeps such a write only stores n and clears the flag, so the new ratio reaches the divider at the wake. The flag is set when the fine preset ends and cleared by reset.
- search_fail and fine_limit are cleared at each wake and at each new n.
- STATUS.state reads 7 (wait) while the loop is enabled and out of standby but the power-on wait has not ended.

## Frequency counter

Every count starts with the divider held in restart for 8 cycles, which is also the settling time after a band or pump step. The window opens on the reference edge that releases the divider, so it starts at the divider's own phase, and lasts M cycles (128 for the search, 64 and 256 for the trim). Its end toggles a request that two fdiv flops carry into the counter, and the counter's acknowledge comes back through two ref flops. The count that reaches the reference side holds every divider edge of the window plus the two edges of the request synchroniser, which the logic takes off. A count that has not come back 512 cycles after the window closed sets search_fail.

The fdiv-side flops are cleared by the divider hold itself. Its release follows a ref edge by a clock-to-output delay and comes at least N ring periods before the next divider edge, so the clear needs no synchroniser.

## Sequences

Cycle counts are reference cycles from the CTRL write that wakes the loop. After reset the wake waits for the power-on wait, so a cold start whose enable comes on the first edge after the release of the reset synchroniser spends 49 more cycles (0.98 us) in the wait state before the search.

| Step | Cycles | Rule |
|---|---|---|
| Power-on wait | 50 from the reset release | Ring, divider and pump off, PFD and LSI held, filter bypassed. The search starts on the 50th edge after the release, or on the enable write if it comes later. |
| Band search | 6 x (8 + 128 + 4) = 840 | Binary search of the band at fine 256 with the PFD held. A band is kept when its count is below M (the ring is slow), so the search ends on the highest band under the target. When no trial band was slow, band 0 is counted once more (140 cycles). |
| Gain trim | 2 x (8 + 64 + 4) + 9 + 2 x (8 + 256 + 4) + 9 = 706 | Base pump forced up then down at code 0, code chosen, both counts again at that code over 256 cycles, code chosen again. The LSI stays preset through it. |
| Fine preset | 18 + 9 x 16 = 162 | `filter_on` rises on the edge that enters it. Divider restarted on the first edge, PFD released on the falling edge after it, then a 10-bit binary search of the fine code, 16 cycles a bit. `late` keeps the bit (the ring is slow). A result under 128 or over 895 moves the band one step that way and runs the search once more (160 cycles). |
| Acquire and track | about 25 + 128 | LSI preset released, integral running. Lock after 128 cycles in tracking. |

- **Search fine code.** The search runs at fine 256, not at the middle of the fine range. Because it keeps the highest band under the target, the target then needs between 256 and 256 plus one band step, which is 256 to 768 at the nominal step of 512 codes. At fine 512 it would need 512 to 1024, so a quarter of all targets would pin the fine code or take the band move.
- **Search failure.** A search ending on band 63 (still slow) or a band-0 count at or above M sets search_fail, applies that band and parks the loop in the fail state, open, until a new n or a wake.
- **Trim rule.** The code is the one that brings (up - down) / (up + down) nearest to g = 0.175, where up and down are the two counts. Because the gain scales as code + 4, the logic compares 40 (up - down)(code + 4) with 7 (up + down)(code used + 4) for the eight codes in turn. Taking the sum of the counts for 2 M keeps the target right when the search band lies up to a band step below the target, and it cancels the even-order bend of the VCR curve. A code can move by more than one step in the second pair. When up is not above down, code 7 is taken.
- **Wake with the calibrated flag set** (or with both overrides) closes the loop at the held codes with no cold search. With the flag set and FINE.override clear, the loop then watches for drift (see the closed loop below).

| Edge of ref | Action |
|---|---|
| rising k (the CTRL write, or the end of the power-on wait) | `pump_en` rises and `div_restart` falls, while `div_en` low still holds the divider. On a wake into the loop state, or into the fine preset with CODES.override set, `filter_on` rises if it is still low |
| rising k+1 | `osc_en` and `div_en` rise together, so the ring starts from its standby state on a known edge and the divider counts from its first edge |
| falling k+1.5 | `pfd_rst` and `lsi_preset_acq` fall |
| rising k+2 | first divider edge compared, loop closed flag set, no accumulator step |
| rising k+3 | first accumulator step |

The divider's en release absorbs 1.5 ring periods of the ring's start-up delay (divider notes), so the first divider edge lands within 1 ns of edge k+2 at every N and corner that was run (loop notes). The first step waits for k+3 because `late` sampled at k+2 is the BBPD decision of edge k+1, made while the divider was still held. Entering standby drops the analog controls on the same rising edge, and `filter_on` stays as it was. A new n while the ring runs keeps the old order, restart released one edge after the write.

After a wake into the search the ring starts one edge into the first 8-cycle settle. With the edge that starts the search as s (the CTRL write, or the edge where the power-on wait ends), the first band count runs as follows.

| Edge of ref | Action |
|---|---|
| rising s | state search, band 32, fine 256, `pump_en` rises, `div_restart` stays high, `filter_on` stays low |
| rising s+1 | `osc_en` and `div_en` rise, the ring starts on band 32 |
| rising s+8 | `div_restart` falls and the first count window opens |
| rising s+136 | the window closes, and the count returns through the handshake by s+140 |

With enable written on the first edge after the reset release, s is the 50th edge after that release. A power-up bench that releases `rst_n` before the reference edge r sees the synchroniser release on edge r+1 and the search start on edge r+51, so an enable written 1 us after the release also starts the search on its own edge.

## Closed loop

- **Integral.** On every rising edge in the loop state the accumulator (ten integer and five fractional bits) adds Ki when `late` = 1 and subtracts it when `late` = 0, saturating at both ends. Codes are loaded with the fraction at one half. The gear enters through a two-flop synchroniser.
- **Fast window.** For the first 48 loop cycles after a wake on held codes, and again after a drift search, the step is eight times the tracking Ki (a quarter code at reset) in either gear. A held code 3 codes off is then taken out in about 16 cycles, where without it the BBPD kept one sign for 76 to 172 cycles, and most of the codes that a drift search leaves are taken out before the lock window starts. The window counts loop cycles from the wake or the search, and lock ends it early, with the drift watch, so a locked loop always steps at the tracking Ki and no run of one sign in lock starts a drift search. With the lock window at reset, lock comes 3.0 to 3.24 us after a wake in the logic cases at the tt, ss and ff figures, long after the count has ended the window (0.96 us). With lock_window 0 it came 0.86 to 1.24 us after the wake, and at tt (0.90 and 0.94 us) inside the window, which lock then ended.
- **Lock.** While the synchronised gear is tracking, the lock detector sums the accumulator, fraction included, over quarters of the lock window (32 cycles at reset). At the end of every quarter it compares the sum of the last two quarters with the sum of the two before them. Both halves have the same length, so their means differ by at most one fine code when the sums differ by at most the half window times 32, and no divider is needed. `locked` rises on the first comparison that passes with the fine code between 1 and 1022 through the whole window. A return to acquisition, a LOOP write or the end of the loop state restarts the window, so lock needs at least the whole window in tracking. An integral still slewing at 1/32 code a cycle moves 2 codes between the half means and is rejected, while the codes that the loop's own noise adds average out in the means. A noiseless integral that rings in a limit cycle passes only near its turning points, which is why the window slides by a quarter and not by a half (see the failures below).
- **Loss of lock.** The flag then holds until more than 64 consecutive cycles in acquisition, or a fine code of 0 or 1023 (which also sets fine_limit). search_fail and the end of the loop state clear it too. A loss of lock starts the drift search when the calibrated flag is set, FINE.override is clear and no search failed. Nothing else starts a drift search on a running loop, because its first trial moves a running clock by 128 codes (about 0.5%).
- **Run rule and timeout dropped.** Lock used to end after 255 BBPD decisions of one sign, and a drift search used to start after 512 loop cycles without lock. A run of 255 in tracking is a ring step or a drift too small to send the LSI back to acquisition. The slew assist follows it with lock held, and a 1% step at N = 12 is back under 200 ps after 10.2 us with no search, where the run rule moved the clock by 0.5% with a drift search. A drift faster than the assist builds phase error until the LSI returns to acquisition, which is a loss of lock. The timeout fired on loops in tracking whose integral was still walking toward its code, which the mean rule rightly keeps unlocked, and its search moved the clock again and restarted the walk (the failure at ss below). Such a walk now gets the slew assist, and a loop that has really lost the reference returns to acquisition.
- **Slew assist.** In lock, or in tracking before lock, a run of 64 BBPD decisions of one sign switches the integral step to eight times the tracking Ki (a quarter code at reset), the same step as the fast window, until the sign first changes. The decision that changes the sign already gets the normal step. A run that follows a run of 64 or more of the other sign gets no assist, because that is a ringing integral, and the assist would speed up every swing and pump the ringing up. A supply ramp of 0.5% in 20 us moves the ring by 0.07 fine code a cycle at N = 12 and 0.12 at N = 20, two to four times the tracking Ki, so without help the integral falls behind while the proportional path holds the phase on one side, and the supply ramps reached 249 to 494 ps of phase error before the assist. The run length that starts the assist is set by the steady loop. Because the DAC sees only the integer code, the integral at 1/32 takes up to 32 cycles to walk the fraction of one code before the ring moves, and a noiseless steady lock at ff gave runs of up to 40 (18 at ss, 26 at tt, 16 target positions at N = 12, 16 and 20). A run of 64 therefore never starts the assist without drift. The assist follows a drift of up to a quarter code a cycle. In plant runs at N = 20 a drift of 0.15 code a cycle kept lock at tt, ss and ff, 0.3 code a cycle kept lock for 30 us with the phase error growing to 435 to 615 ps, and 0.5 code a cycle lost lock through a return to acquisition after 719 to 1036 cycles, with 0.94 to 1.33 ns of phase error.
- **Band handover.** Unless CODES.override is set, a fine code that would fall under 64 or rise over 959 steps the band that way and moves the fine code back by 512 codes on the same edge. 512 is the nominal band step. The typical ring steps by 502 codes near band 20, so the handover leaves a 10-code error for the integral to take up.
- **Drift search.** With the calibrated flag set, FINE.override clear and no search_fail, the drift search starts when the BBPD gives 32 decisions of one sign inside the fast window after a wake, before lock. 32 fast steps move the fine code 8 codes, so such a run means a held code more than about 8 codes off. In the model bench's wakes (N = 12, 16 and 20, first error +-1 ns, runs of this RTL) a held code exact never started one at tt, ss, ff or the five crossings run (ss and tt at 1.71 V, -40 C, ff at 1.71 V, -40 C, and tt and ff at 125 C), and a held code 3 codes off started one in 2 of 12 wakes at ff and 1 of 12 at ff, 1.71 V, -40 C, each under 200 ps within 1.32 us. The search also starts on a loss of lock. The search that the fast window starts stays, although the loop is already closed, because lock has not asserted, the clock has only just been woken, and the specification's relock within 2 us after a 1% drift needs it: even at a quarter code a cycle the integral would need 560 cycles (11 us) for the 139 codes of 1% at N = 12. It holds the LSI in acquisition and runs a binary search from the BBPD sign over the held fine code -256 to +255. A run decides the top bit from its own sign, so the first trial is the held code 128 codes that way, and 8 bits remain. Otherwise the held code itself is the first trial of 9 bits.
- **Bit time.** A trial is held before its decision for a time set by the size of the step that led to it: 12 cycles after a 256-code step, then 10, 8, 6 and 4 for steps of 128, 64, 32 and 16 codes, and 2 for 8 codes or less. The phase error left from a step decays by about 0.7 a cycle in acquisition, so a decision is in doubt only within about 6 codes of the answer at every step. A search started by a run takes 36 cycles and any other 48.
- **Band in the search.** A trial under 128 is taken on the band below with the fine code raised by 512, and a trial over 895 on the band above with the fine code lowered by 512, so one pass covers the held code -256 to +255 and ends inside 128 to 895. Because the real band step is not 512 codes (491 to 537 codes in the fitted tables), frequency against trial code folds or jumps by up to about 25 codes at these points, which the fast window takes out. With CODES.override set the band stays and trials are clipped. A result pinned at 0 or 1023 (only on band 0 or 63) sets search_fail, so the loop stays closed without lock until the next wake.

## Co-simulation

`tb/guelo_ctrl_cosim.sv` keeps the vectors `din[31:0]` and `dout[35:0]` with the old bit map, `filter_on` on dout[35] above it, and the output vector `dline[57:0]` for the oscillator code lines. It turns the bench lines into register writes, one a reference edge. Counting rising edges of ref from the rise of `rst_n`:

| Edge | Write | Effect |
|---|---|---|
| third | CODES (band_in, gain_in, override) when load = 1 | band and gain on the outputs |
| fourth | FINE (fine_in, override) when load = 1 | fine on the outputs |
| fifth (third with load = 0) | CTRL (enable, standby, n_in) | wait state when standby = 0 |
| 52nd (the 50th after the release on the second) | none | end of the power-on wait, wake table from this edge when enable = 1 and standby = 0 |

After that, a change of enable, standby or n_in is written on the first edge that samples it, which is edge k of the wake table. Code lines that change while the loop sleeps are written again.

The loop and wake decks (`guelo/loopbench.py`) carry the logic through the release, the register writes and the power-on wait in a burst of reference edges 0.5 ns apart with 100 ps edges, so no run spends 1 us of whole-top transistor time on the wait. A deck that wakes from standby runs the burst from 5 to 30 ns, then edges every 20 ns, and keeps the wake edge at 90 ns with standby falling at 83 ns, so the analog blocks stay in standby as long as before. The decks that start awake wake on the burst's last edge, which is 27.5 ns in the loop bench's open-loop and all-transistor runs (first compare near 67.5 ns) and in the short wakes (ring start at 28 ns, first compare at 48 ns). The running runs of the loop bench also take `filter_on` from the bench, high from 1 ns with the ring, divider and pump. In the settling top `filter_on` ends at the port, because the behavioural oscillator has no filter.

`benches/dev/cosim_check.sp` (the logic behind kit cells with stand-ins for the BBPD and the LSI, run from the root at tt) releases `rst_n` at 45 ns, writes CTRL at 130 ns and now wakes on the 52nd edge after the release of `rst_n`, at 1.070 us, with `filter_on` low before the wake and high after it. Its integral read 16.0 cycles a code in acquisition and 32.0 in tracking. The run stopped at 4.30 us with "Timestep too small", 29.5 ns into the stand-in's toggling `late`, so the standby and second-wake measures did not run (900 CPU s). A run with the stand-ins 20 ns earlier stopped at the same point of their schedule, 4.28 us (1321 CPU s on a busier machine). Before the register block, codes and wake both came on the third edge. In an ngspice d_cosim run of `build/h_logic_cosim/guelo_ctrl_cosim.so` (ref edges at 10 + 20 k ns, `rst_n` rising at 5 ns, standby falling at 63 ns, delay 100 ps) band and gain changed at 50.17 ns and fine at 70.17 ns. In Icarus the wrapper gives the same edges with standby low from the start. With the wake sequence above, a short all-transistor wake at ss (wake edge at 38.15 ns on the ref node) showed `div_restart` falling at 38.49 ns, `div_en` rising at 58.47 ns, `osc_en` at 58.59 ns and `pfd_rst` falling at 68.53 ns, each after the d_cosim delay and its kit buffer.

| dline | Signal |
|---|---|
| 57:52 | band_n[5:0] |
| 51:46 | fine_n[5:0] |
| 45:31 | fine_on[14:0] |
| 30:16 | fine_off[15:1] |
| 15:0 | fine_sel[15:0] |

Verilator lists `dout` first and `dline` second in the model's outputs.h, so a deck lists the 36 nodes of dout, most significant first (`filter_on` first), and then the 58 of dline in the same way. The build checks both vectors by name and width. A vector wider than 64 bits would become a Verilator wide word, which the 64-bit shim cannot read. A deck that lists fewer outputs than the model still runs, with the warning "mismatched XSPICE/co-simulator output counts", so every deck lists all 94. In ngspice d_cosim runs of the model with all 93 outputs of the time before the filter line and the codes written in sleep (band 22 and fine 960, 41 and 453, 63 and 1023, 0 and 0), all 74 code lines (band, band_n, fine, fine_n, on, off and sel) matched the oscillator bench's line table, including dline bits 32 to 57.

## Logic bench

`python3 -m guelo.logic` (bench logic) runs guelo_ctrl in Icarus under cocotb against `model.plant.Plant` at the typical figures. Every case is a lane, a copy of the core with its own reference gate, register port and plant, and all lanes run in one simulation. On each rising edge the harness reads the outputs, sets the plant's inputs, runs one plant period and presents `late` and `gear` 1 ps after the next edge, so the logic samples each BBPD decision one cycle after it was made, as on the chip. fdiv clocks only the counter, so each lane's divider edges are driven in fixed slots of the period in which the plant put them, which keeps their count and their order against the ref edges.

| Case | Lanes | Passes when |
|---|---|---|
| cold_n12, cold_n16, cold_n20 | 1 each | lock within 50 us, held 100 cycles, fine 128 to 895, calibrated, no search_fail or fine_limit |
| power_on | 1 | enable written on the first edge after the reset release at N = 20: state wait with ring, divider, pump and filter off until the 50th edge after the release, the search on that edge with `pump_en` high, `osc_en` and `div_en` one edge later and `div_restart` falling 8 edges after the search start, the filter low through the search and the trim and high on the edge that enters the fine preset, then lock, 30 cycles of standby and a wake with lock within 10 us, the filter high throughout |
| band_sweep_nN_stepS | 16 each, N = 12, 16, 20, step 512 and 768 codes | target at sixteenths of a band above the searched band (position 0 is a count equal to M), same rule as a cold start |
| trim_acquisition | 1 | gear in acquisition through the whole trim, trimmed G Ip R within 10% of 0.175 |
| trim_sweep | 640 | every trim ends in the fine preset and lands within 10% |
| lock_noiseless | 4 | codes preset 3 codes low at targets of x.0, x.25, x.5 and x.75 codes, lock within 400 cycles and held 200 |
| lock_ringing | 8 | a plant with a dead zone in the PFD and pump (no net charge from a pair under 60 ps, the plain charge from 120 ps on), where only the integral acts near balance and rings over 4 to 6 codes in a limit cycle of about 6 us: codes preset 6 codes low at N = 12 and 20 on targets of x.0, x.25, x.5 and x.75 codes, lock within 750 cycles, then lock held for 400 cycles with the phase error under 200 ps while the fine code still spans 4 codes or more |
| standby_search, standby_trim, standby_preset | 1 each | standby 10 cycles into the step stops every analog control with the calibrated flag clear and the filter still out (in, from the preset), and the wake searches again and locks within 50 us |
| n_in_standby | 1 | a write of N = 20 in standby leaves n at 16 until the wake, clears the calibrated flag, and the wake locks at 20 after a search |
| n_awake | 1 | a write of N = 12 while locked at 16 restarts the search at once and locks |
| stopped_divider | 1 | divider stopped in the search: search_fail and the fail state, no lock and the filter low for 300 cycles |
| no_band | 2 | ring 20% fast at N = 12 (band 0 applied) and 46% slow at N = 20 (band 63 applied): search_fail, no lock, the filter low |
| drift_ramp | 1 | cold start with the target 15/16 of a band step above the searched band (fine near 727), then the ring slowing by 1/40 fine code per cycle: one handover up, no fine_limit, lock held through it |
| supply_ramp | 2 | from lock, the ring moving 0.5% in 20 us and then held for 20 us (N = 20 slowing, N = 12 speeding up): no drop of lock, no fine_limit, no state but the loop, phase error under 200 ps throughout |
| wake_drift | 3 | at N = 20, after a cold start and standby, a wake with the ring 0.8% fast (first error left to the plant) and wakes with +1% and a first error of +1 ns and -1% and -1 ns: no cold search, a drift search, lock within 20 us (40 us at 0.8%), and at 1% a phase error under 200 ps for good within 2 us of the wake |
| wake_good | 4 | the same wakes without drift, first error +-1 ns and the held fine code written 3 codes high or low in standby: no drift search, under 200 ps within 2 us, lock within 20 us |
| wake_locked_ki | 4 | at N = 12 and 20, after a cold start and standby, a wake on the held codes with nothing moved, and at the cycle that lock first asserts a ring step of 3 fine codes either way: in the first 32 decisions after it the fine code moves at most one code, and none the other way (the tracking Ki, 1/32 code a decision), then lock held for 600 cycles with no search and the fine code within 2 codes of the step |
| wake_locked_run | 4 | the same with a step of 12 codes either way: a run of at least 32 decisions of one sign, no drift search, lock held and the fine code within 2 codes of the step |
| wake_locked_short | 2 | as wake_locked_ki with LOOP.lock_window 0 (a 16-cycle lock window) written in standby, +3 codes at N = 12 and -3 at N = 20 |
| same_n | 1 | a CTRL write with the same n leaves lock alone; standby and wake keep the flag and lock within 10 us with no search |
| loss_of_lock | 1 | a 1% step of the ring at N = 12 loses lock within 400 cycles, and the drift search relocks within 40 us with no cold search (listed miss, see the failures below) |
| loss_of_lock_acquisition | 2 | a 2% step at N = 12 and a -2% step at N = 20, which send the LSI back to acquisition: lock lost within 400 cycles with the gear in acquisition, and a drift search and lock again within 40 us with no cold search |
| step_in_tracking | 2 | a 1% step either way at N = 12, which leaves the LSI in tracking: lock held for 40 us with no search, and the phase error under 200 ps for good within 20 us |
| bad_writes | 1 | CODES in the search, N = 21 and N = 11 are refused and flagged, CTRL reads back unchanged, LOOP reads its reset value |
| code_lines | 1 | CODES and FINE written in sleep at fine 0, 64 k - 1 and 64 k for k = 1 to 15, and 1023, with bands 0, 22, 41 and 63 in turn, read back on band and fine |

On every edge of every case the harness also compares the oscillator code lines with the band and fine codes on the same outputs. A wrong line ends the case as a failure that names each wrong line with its level and the codes, for example "cycle 1: fine_sel[7] high for band 32, fine 512". On every edge where the lane reads STATUS it also checks `filter_on` against the states the lane has shown since reset: low until the fine preset, the drift search or the loop state first shows, and high from then on, for example "cycle 51: filter_on high in search before the loop first closed". The trim sweep makes the same checks on all its lanes at once, the filter low through the wait, the search and the trim and high as the fine preset starts, and stops a lane on a wrong line, which fails the sweep.

The trim sweep runs in its own simulation with numpy in place of the plant. Each lane runs a cold start at N = 16 up to the fine preset against the plant's static curve at the forced pump level. The pump unit is scaled so that G Ip R = 0.175 falls at an ideal code swept in sixteenths from 2.5 to 7.4375, and the first divider edge after each release comes N + 1 + k N / 8 ring cycles later (k = 0 to 7), which moves every count window across the divider period in eighths. The landing error is (code + 4) / (ideal + 4) - 1.

The first error of a wake is set in the plant, not left to its start-up. In the first divider period after the release, while the PFD is still held, the harness moves the divider so that the first PFD pair is the given error apart, as `Plant.lock` does, and takes the BBPD decision of that edge again. The relock time runs from the wake edge to the reference edge that opens the first period of the last run of PFD pairs under 200 ps, a period without a pair counting as outside. `guelo.logicbench.run_relocks` runs such wakes for the model bench, one lane for each N, each lane a cold start and then every wake in turn from standby on the codes that it held, written back through CODES and FINE before each. A short test runs 12 such wakes at N = 12 and 20 at each corner's figures: 1% drift must relock within 2 us through the drift search, and a held code 3 codes off must relock without it. Another runs the wake_locked_ki, wake_locked_run and wake_locked_short lanes at each corner's figures, and every lane must pass. Another runs, at each corner's figures, a steady lock of 4000 cycles at N = 12 and 20 on three targets each, whose longest run of one BBPD sign in lock must stay under the 64 that starts the slew assist, the four supply ramps and two ramps of 0.15 code a cycle, which must keep lock, and a ramp of 0.5 code a cycle, which must lose it through a return to acquisition. `guelo.logicbench.run_noisy_locks` runs the noisy cold starts of the model bench (below), each lane with its own seeded series.

The reset test runs the bare core in Icarus. It reads every output bit, and `reg_rdata` at all eight addresses, with reset asserted and no clock, after three clocks in reset and four clocks after the release (666 bits), and counts each X or Z bit in reset_unknowns.

### Short logic bench

`python3 -m guelo.logicshort` (bench logicshort, no corners) runs four cases of the logic bench, cold_n12, cold_n16, cold_n20 and power_on, as four lanes of one simulation with the same lane specs, harness, plant and verdicts, and prints failures, the case verdicts and the cold lock times. The project row logic_short_bench holds failures at 0. The fault logic_bbpd_sign stops every cold start, so it is aimed at this row. Rerunning the whole logic bench for it cost 230 to 255 CPU s in every CI run, while the short bench costs about 6 s, and the logic bench itself still runs every case and keeps its locked rows.

| Run | failures | Cold starts (N = 12, 16, 20) | cpu_s |
|---|---|---|---|
| `signoff sim signoff/guelo.toml logicshort --out build/logicshort_sim` | 0 | 38.34, 38.32, 38.36 us | 6.4 |
| the same on a copy of the tree with the patch applied (build/scratch/bbpd_tree, `--out build/logicshort_fault`) | 4 | no lock within 60 us, each in the loop state | 9.1 |

On the patched copy power_on failed with "no lock after the power-on wait". The clean run's power_on read the search 49 cycles after its write, the filter in at 32.12 us, lock at 38.36 us and lock 3.10 us after the wake, as in the logic bench. `tests/test_logic_short.py` checks that the short bench's lanes are the logic bench's own, runs the four cases on the RTL and on a patched copy, and checks the verdicts of a failed case and of a lane without a result.

The logic bench and the short bench share their verdict code. After that split, `signoff sim signoff/guelo.toml logic --out build/logic_after` gave the same figures as before (failures = 0 of 31 cases with loss_of_lock listed, reset_unknowns = 0, trim_error_pct = 9.434, cold starts 38.34, 38.32 and 38.36 us) in 170.7 CPU s.

## Results

From `signoff sim signoff/guelo.toml logic --out build/logic2` (typical figures, noiseless plant), after the lock rule on the integral's mean:

| Figure | Value |
|---|---|
| failures | 1 of 29 cases (loss_of_lock, listed miss) |
| reset_unknowns | 0 |
| trim_error_pct | 9.43 (code 2 at an ideal code of 2.625) |
| cold start, N = 12 | 37.36 us (band 3, fine 344, gain 5) |
| cold start, N = 16 | 37.34 us (band 12, fine 294, gain 5) |
| cold start, N = 20 | 37.38 us (band 21, fine 257, gain 5) |
| band sweeps | 37.28 to 40.60 us, the longer ones with the band move at the 768-code step |
| trim with the LSI in acquisition | code 5, +4.2% |
| noiseless lock from 3 codes off | 3.04 us at each of the four targets |
| lock on the ringing plant | 7.58 us (N = 12) and 8.22 to 8.86 us (N = 20), then 4 to 6 codes of ringing and under 64 ps in lock |
| drift ramp | handover 220.9 us into the run, lock held |
| supply ramp, N = 20 slowing | lock held, fine 502 to 623, phase error up to 29 ps, longest run 121 |
| supply ramp, N = 12 speeding up | lock held, fine 444 to 516, phase error up to 22 ps, longest run 89 |
| wake with 0.8% drift | under 200 ps 0.80 us after the wake, lock at 4.46 us |
| wake with +-1% drift, +-1 ns | under 200 ps after 0.98 us, lock at 4.48 us |
| wake without drift, +-1 ns, fine 3 codes off | no drift search, under 200 ps after 0.12 to 0.14 us, lock at 3.10 to 3.12 us |
| 1% step at N = 12, either way | lock held with no search, phase error up to 1.07 and 1.09 ns, under 200 ps for good 10.2 us after the step |
| 2% step at N = 12, -2% at N = 20 | lock lost in acquisition after 1.72 us, locked again 3.96 and 6.24 us later |
| cpu_s | 148.5 (218.9 for the same cases in an earlier run on a busier machine) |

The trim keeps the lower code past the half-way points, because the plant's VCR curve has a cubic term that makes (up - down) / (up + down) read above the small-signal gain. The run before the typical figures were refitted read 8.57% (code 2 at an ideal code of 2.5625). The RTL from before the drift search changes gives the same 9.43% on the refitted figures, so the change comes from the fit.

`signoff sim signoff/guelo.toml logic --out build/logic_tt` with the code lines gave failures = 0 of 30 cases (loss_of_lock listed), reset_unknowns = 0, trim_error_pct = 9.434, cold starts of 37.36, 37.34 and 37.38 us, code_lines through all 32 codes, and cpu_s = 197.6.

The fault `tests/faults/logic_fine_line.patch` decodes fine_sel with >= in place of ==. On a patched copy of the tree `python3 -m guelo.logic` gave failures = 29 (every case but the listed one, the trim sweep included), each at cycle 1 with fine_sel[0] to fine_sel[7] high for band 32, fine 512 (the reset codes), and no trim_error_pct, in 25.6 CPU s.

The logic fault `tests/faults/logic_bbpd_sign.patch` reads the BBPD sign the wrong way round in the fine search. In a patched copy the bench gave failures = 20, with every cold start stuck in the drift search, and 23 of 29 after the lock rule on the mean (a copy of the tree with the regenerated patch, `python3 -m guelo.logic`).

`signoff sim signoff/guelo.toml logic --out build/logic` with the power-on wait and the filter line gave failures = 0 of 31 cases (loss_of_lock listed), reset_unknowns = 0, trim_error_pct = 9.434 and cpu_s = 232.9. The cold starts locked 38.34, 38.32 and 38.36 us after the CTRL write (N = 12, 16, 20), 0.98 us later than before, which is the wait. power_on saw the search start 49 cycles after its write, the filter come in 32.12 us after it, lock at 38.36 us and lock 3.10 us after the wake. The planted fault `tests/faults/logic_filter_search.patch` switches the filter in on the edge that starts the search. On a patched copy of the tree `python3 -m guelo.logic` gave failures = 27 in 33.8 CPU s. Every case that runs a search failed at cycle 51 with "filter_on high in search before the loop first closed", power_on among them, and the trim sweep stopped all 640 lanes there. lock_noiseless, lock_ringing and code_lines, which never search, passed. `tests/test_logic_filter.py` applies the patch to a copy and runs power_on and one trim lane on it.

The band sweeps (38.26 to 41.58 us) and the drift ramp's handover (221.9 us into the run) moved by the same 0.98 us. The cases that preset codes and wake from reset now count the wait as well: noiseless lock came 4.04 to 4.06 us after the CTRL write, and lock on the ringing plant 4.80 to 9.86 us after it, a wider spread than the 7.58 to 8.86 us before, which we have not looked into. Every ringing lane still locked within its 750 cycles and held under 70 ps with 4 to 6 codes of ringing. The wake with 0.8% drift, whose first error is left to the plant, was under 200 ps after 0.82 us against 0.80 and locked at 4.48 us against 4.46. Every other figure read as in the table above.

The model bench at tt with the same RTL (`signoff sim signoff/guelo.toml model --corner tt --out build/model_tt`, cpu_s = 586.8) printed cold_lock_us = 38.38 (37.38 before), with lock 38.34 to 38.38 us after the CTRL write at N = 12, 16 and 20, and every other row as in the last CI run: relock_us = 1.18, bw_track 1.62 to 2.39 MHz, pm_track 59.2 deg, bw_acq 4.95 MHz, pm_acq 65.5 deg, jitter 9.82 ps, the ramps without a lock loss or a fine limit and with one handover, and noisy_lock_asserted = 1 with no loss, locking 38.36 to 38.40 us after the CTRL write. The temperature ramp with the fine code falling at N = 20 peaked at 444 ps of phase error. The RTL from before the wait gave the same ramp figures on the same lanes, so the peak does not come from this change, and no row judges it.

`signoff sim signoff/guelo.toml logic --out build/logic_after`, with the wake_locked cases and lock ending the fast window, gave failures = 0 of 34 cases (loss_of_lock listed), reset_unknowns = 0, trim_error_pct = 9.434 and cpu_s = 111.8. The same bench on the RTL before that change (build/logic_before, without wake_locked_short) gave failures = 2, wake_locked_ki and wake_locked_run. The deliberate test bug `tests/faults/logic_fast_window_lock.patch` brings back the count that lock cleared, and on a patched copy every wake_locked case fails at tt (tests/test_logic_relock.py).

### Relock from standby

`run_relocks` on the plant at the typical figures and at the ss and ff figures of the model bench (kept in tests/cases), first error +1 ns and -1 ns, from the codes held after each lane's own cold start. Times run from the wake edge until the phase error stays under 200 ps.

| Wake | tt | ss | ff |
|---|---|---|---|
| +-1%, N = 12 | 1.06 to 1.14 us | 1.08 to 1.18 us | 1.08 to 1.18 us |
| +-1%, N = 16 | 0.76 to 0.86 us | 0.78 to 0.88 us | 0.78 to 0.88 us |
| +-1%, N = 20 | 0.90 to 0.98 us | 0.90 to 1.00 us | 0.90 to 1.00 us |
| +-0.1% to +-0.75%, every N | 0.16 to 1.24 us | 0.10 to 1.24 us | 0.70 to 1.26 us |
| no drift, fine exact or 3 codes off | 0.12 to 0.14 us | 0.12 to 0.14 us | 0.12 to 0.16 us |

Every drifted wake ran the drift search and none of the 54 wakes without drift did. At every corner the search starts 34 to 39 cycles after the wake (the later when the first error and the drift pull opposite ways) and ends 36 cycles later. Lock follows 4.3 to 7.3 us after the wake. The longest are at ss at N = 20, where the BBPD offset of 31 ps puts the code that the search finds in acquisition about 8 codes from where the loop settles in tracking. The model bench at tt (`build/h_logic2_model_tt`) printed relock_us = 1.14 and took 322 CPU s in all. Its 30 relock wakes took 12 CPU s when run alone. After the lock rule on the mean, the same wakes at every corner passed the short test again, and the model bench at tt (`signoff sim signoff/guelo.toml model --corner tt --out build/model_tt`) printed relock_us = 1.18 (N = 12, +1 ns, +1%), cold_lock_us = 37.38, no lock loss and no fine_limit in the six drift ramps (phase error up to 76 ps), and cpu_s = 338.6.

The model bench's relock rows run at tt, ss, ff and at two crossings, ss at 1.71 V and -40 C (relock_model_cold) and ff at 1.89 V and 125 C (relock_model_hot), each against the plant fitted there. With lock ending the fast window, `signoff sim signoff/guelo.toml model` read relock_us = 1.16 us at tt, 1.16 at ss, 1.14 at ff, 1.28 at the cold crossing and 1.16 at the hot one (build/model_tt_after, model_ss_after, model_ff_after, model_sscold_after, model_ffhot_after), the worst in each being a 1% wake through the drift search. The same runs also gave 1.14 us at tt, 1.71 V, -40 C, 1.18 at ff, 1.71 V, -40 C and 1.16 at tt, 1.8 V, 125 C.

### Lock in the loop's own noise

The model bench also runs the RTL against each corner's fitted plant with seeded timing noise on the ring's and the reference's edges, from the same one-sided spectra that its noisy tracking runs inject: the ring with its vprop and pump sources, and the reference floor, from the corner's own noise estimate. In every period the next divider edge moves by the change of the ring's deviation, and the period stretches by the change of the reference's deviation, as in the tracking runs. Each run is a cold start at N = 12 or 20 with the noise on from the CTRL write, watched for 20,000 cycles (400 us) from lock. The same seeded series raised by 10 dB run beside them in the same simulation. `noisy_lock_asserted` is 1 when every run at the estimate locked, and `noisy_lock_losses` counts the drops of lock plus the searches after lock over those runs, with project rows of at least 1 and at most 0 at every corner. `noisy_lock_losses_10db` is the same count at 10 dB more and has no row.

| Figure | tt | ss | ff |
|---|---|---|---|
| noisy_lock_asserted | 1 | 1 | 1 |
| noisy_lock_losses | 0 | 0 | 0 |
| noisy_lock_losses_10db | 0 | 0 | 0 |
| lock after the CTRL write, N = 12 and 20 | 40.66, 38.02 us | 38.02, 37.48 us | 39.16, 39.18 us |
| the same at +10 dB | 43.88, 38.16 us | 42.28, 42.48 us | 39.14, 37.96 us |
| phase error rms in lock, N = 12 and 20 | 105.1, 98.8 ps | 91.4, 89.0 ps | 103.0, 105.6 ps |
| the same at +10 dB | 294.1, 307.5 ps | 305.1, 327.2 ps | 286.5, 323.9 ps |
| fine codes in the 20,000 cycles, N = 12 and 20 | 506 to 534, 299 to 350 | 335 to 359, 677 to 709 | 504 to 531, 379 to 422 |
| cpu_noisy_lock_s | 43.6 | 48.9 | 40.8 |

From `signoff sim signoff/guelo.toml model --corner C --out build/model2_C`, which printed cpu_s = 370.5 (tt), 380.9 (ss) and 315.4 (ff). The noise at the estimate, whose ring part is the bias chain's flicker, moves the tracked code over 24 to 51 codes in 400 us, and the gear never left tracking. In Python runs of the plant with the logic's accumulator at the tt estimate (20,000 cycles in tracking at N = 12 and 20), 62 to 69% of the quarter-window comparisons found the half means within one code, at both noise levels, so lock follows soon after the window fills. The span rule, run on the same seeded lanes at tt, locked 39.2 to 55.1 us after the CTRL write (55.1 us at N = 12 at the estimate, over the specification's 50 us for a cold start) and held lock for 5000 cycles after it.

### Drift ramps

`run_ramps` with the model bench's ramp cases, on the plant at the typical figures and at the ss and ff figures kept in tests/cases, each lane from lock after its own cold start. The temperature ramps move the ring by 260 fine codes at 1/40 code a cycle and hold it for 16 us. The supply ramps move it by 0.5% in 20 us and hold it for 20 us. Every case ended locked, no case set fine_limit, and each temperature ramp made exactly one band handover, both before and after the slew assist.

| Ramp | Corner | Lock losses, without assist | Lock losses, with assist | Fine codes, with assist | Peak phase error, without / with assist | Longest run, with assist |
|---|---|---|---|---|---|---|
| temperature, N = 20, fine up | tt / ss / ff | 0 / 0 / 0 | 0 / 0 / 0 | 448 to 959 at each | 80 / 121 / 67 ps, 81 / 116 / 51 ps | 151 / 161 / 152 |
| temperature, N = 20, fine down | tt / ss / ff | 0 / 0 / 0 | 0 / 0 / 0 | 64 to 575, 580, 586 | 20 / 49 / 35 ps, 15 / 53 / 40 ps | 96 / 77 / 100 |
| supply, N = 20, fine up | tt / ss / ff | 1 / 1 / 1 | 0 / 0 / 0 | 502 to 623, 492 to 608, 504 to 623 | 260 / 316 / 327 ps, 30 / 55 / 22 ps | 122 / 115 / 124 |
| supply, N = 20, fine down | tt / ss / ff | 1 / 1 / 1 | 0 / 0 / 0 | 383 to 503, 378 to 493, 387 to 504 | 311 / 249 / 330 ps, 24 / 35 / 34 ps | 121 / 114 / 125 |
| supply, N = 12, fine up | tt / ss / ff | 1 / 1 / 1 | 0 / 0 / 0 | 516 to 589, 509 to 578, 525 to 597 | 492 / 464 / 494 ps, 27 / 51 / 21 ps | 89 / 86 / 91 |
| supply, N = 12, fine down | tt / ss / ff | 1 / 1 / 1 | 0 / 0 / 0 | 444 to 516, 442 to 510, 454 to 526 | 483 / 491 / 464 ps, 22 / 37 / 31 ps | 89 / 86 / 92 |

Without the assist every supply ramp dropped lock 4.8 to 5.4 us into the ramp, started a drift search and was locked again 18.7 to 28.6 us after the drop. The longest runs of the temperature ramps with the assist include the walk after the handover, which the run rule exempts. The ramps took 33 to 36 CPU s a corner, and the relock wakes and cold starts of the model bench at tt gave the same figures with and without the assist.

## Failures met

- **Band sweep misses at 1.5 times the plant's band step.** The first sweep scaled the plant's own band step, which is 534 fine codes near band 3, so its 1.5-times case had 801 codes and 22% overlap, under the specification's 25%. Positions 13/16 at N = 12 and 16 locked at fine 105 and 106. At that step no band can hold the target inside 128 to 895 (907 on one band is 106 on the next), so no search could pass. The sweep now sets the step at the searched band to 512 codes (the nominal step, half the fine range) and 768 codes (the overlap limit), and every position passes.
- **Trim target cut to 14 bits.** The first form of 7 (up + down)(code + 4) multiplied a 14-bit and a 4-bit operand, which SystemVerilog sizes at 14 bits, so the product wrapped above 16383, which a sum of 586 counts reaches at code 0. Verilator's width warning showed it before any run, and the operands are now widened to 18 bits.
- **Band 0 never counted.** In the first version, when every trial band was fast the search kept its last mask, so the extra band-0 count would have applied band 1. We found it reading the code before the first run. The mask is now cleared for that count, and no_band_fast ends on band 0.
- **Drift search failure stuck until a new N.** A drift search pinned at an end sets search_fail, which blocks lock and further drift searches, and the calibrated flag then sent every wake straight to the loop. search_fail is now cleared at each wake.
- **Bench CPU.** The trim sweep with one Python plant object a lane cost 17 s for 80 lanes. Vectorised with numpy, the 640 lanes take 63 s, nearly all of it Icarus at 20 to 45 us a lane and cycle. A Verilator build of the 640-lane top inlines every copy and was still compiling after 10 minutes, so the sweep stays in Icarus.
- **Count equal to M reads M - 1.** The first divider edge after a release comes one ring cycle beyond N, so a ring within about 0.04% above the target counts M - 1 and the search keeps that band. At N = 20 the search took band 21, which is 0.004% fast at fine 256, and the loop locked at fine 254, so no change was made.
- **Drift search too late and too slow after a wake.** The search started only on a loss of lock or after 512 cycles in the loop without lock, and took 144 cycles. A wake with the ring 0.8% off the held codes relocked in 10.2 us, and the model bench, which ran the plant with the accumulator alone, read relock_us = 78.6 to 98.9 us against the specification's 2 us. The search now starts from a BBPD run inside the fast window after a wake and takes 36 cycles, and every 1% wake is under 200 ps within 1.18 us.
- **A run of one sign did not tell drift from a few codes.** In Python runs of the plant with the logic's accumulator, wakes on a held code 3 to 3.5 codes off gave runs of 76 to 172 decisions, because the gear reaches tracking 17 to 27 cycles after the wake and Ki halves, and one wake with no offset gave 35. We first also asked for the gear still in acquisition 40 cycles after the wake. Every 1% wake then relocked within 1.24 us, but a 0.25% or 0.5% drift at ff moves the LSI to tracking (its static error in acquisition is under the 2.7% duty trip), which doubles the error, and those wakes waited for a run of 255 and relocked after 5.2 to 5.6 us. A run of 128 in any gear had started the search on wakes with a held code 3 codes off at ss and ff (relock 3.1 to 3.6 us). The fast window replaced both rules.
- **Search result 21 codes off at 4 cycles a bit.** With a fixed 4 cycles a bit the decision after a 128-code step still carried about a third of the old error. At tt, N = 16, +1% the search ended at fine 610 against 631 on the band below, the loop walked the rest at 1/32 code a cycle without lock for 512 cycles, and the timeout search pushed the error over 200 ps again (relock 12.0 us, lock 15.5 us). The bit time now follows the step size, and the same wake is under 200 ps after 0.86 us and locks at 4.5 us on fine 630.
- **Search ended 14 codes from the tracking code at ss.** At ss, N = 20, +0.5% and +1 ns, the search ended at fine 485 in acquisition, where the 31 ps BBPD offset puts the decision about 8.5 codes below the code that tracking settles at (499). The walk at 1/32 code a cycle took more than 512 cycles, the timeout search ran again, and the wake was not under 200 ps for good until 12.3 us and had no lock within 20 us. The fast window now also follows every drift search, and the case is under 200 ps after 0.80 us and locked at 6.98 us.
- **Lock held through a 1% ring step.** After the typical figures were refitted, loss_of_lock failed on the RTL from before these changes as well. In the plant with the logic's accumulator, a 1% step at N = 12 leaves 0.93 ns of phase error in tracking, whose NOR duty peaks at 6.36% against the 6.44% trip to acquisition, so the LSI stayed in tracking and lock stayed asserted. Lock is now also lost after a run of one sign. A run of 128 broke drift_ramp, because at 1/40 code a cycle the limit cycle gives runs of 105 to 130 late decisions. With 255, and runs after a band handover exempt until the first sign change, drift_ramp holds lock and the 1% step loses it after 5.14 us.
- **Lock lost in every supply ramp.** A supply ramp of 0.5% in 20 us moves the ring by 0.07 (N = 12) to 0.12 (N = 20) fine code a cycle against the tracking integral's 1/32. The integral fell behind from the start of the ramp, the proportional path held the phase on one side, and the run of 255 dropped lock 4.8 to 5.4 us in at tt, ss and ff. The drift search relocked each one, and the phase error of those runs peaked at 249 to 494 ps. The slew assist now steps the integral at eight times the tracking Ki after a run of 64 in lock, and every supply ramp holds lock at the three corners with a phase error under 55 ps.
- **Assist started by the steady limit cycle at 32.** Our first assist started after a run of 32, the same as the drift search. The supply ramps then held lock with runs of 47 to 72, but a noiseless steady lock at ff gave runs of up to 40 (at N = 16 and 20), because the integral walks the whole fraction of a code at 1/32 before the DAC code changes. At 32 the assist would have run in a locked loop without drift, so it now starts at 64.
- **Lock at the turning points only every half window.** The first form of the mean rule compared each half window with the one before it at the end of every half (every 64 cycles). On plants whose integral rings in a steady limit cycle (a PFD and pump dead zone of 60 to 100 ps, or the proportional gain cut to 1 or 2% of the target), Python runs of the plant with the logic's accumulator (24 starts each, N = 12, 16 and 20) locked after a median of 320 to 448 cycles and up to 768 to 896. A limit cycle near a whole number of comparisons shows the same phases at every comparison, and with 4 to 5 codes of ringing only a comparison within about 9 cycles of a turning point passes. The RTL with this form took up to 22.3 us on the ringing plant (60 ps, N = 20). Sliding the window by a quarter cut the worst to 352 to 448 cycles in Python, and an eighth gained little more (336 to 432) for four more sums. On 72 RTL lanes of the ringing plant (60, 80 and 100 ps, N = 12, 16 and 20, preset 3 and 6 codes off) the quarter slide locked every lane within 3.7 to 7.0 us, where the span rule missed 15 lanes within 30 us and took up to 11.8 us on the others.
- **Slew assist pumped a ringing integral.** Once lock came on a ringing plant, every swing of the limit cycle lasted over 64 decisions and got the assist, so each swing overshot further. On the dead-zone plant the fine code grew from 4 to 5 codes of ringing to 11 to 15 codes in lock, and with the proportional gain cut to 2% and 5% of the target the phase error grew to 0.67 to 1.33 ns, and in four of the eight lanes the LSI went back to acquisition and lock was lost. The span rule had the same hazard wherever it locked (13 to 14 codes on the dead-zone plant). A run that follows a run of 64 or more of the other sign now gets no assist. The dead-zone plant then keeps 4 to 6 codes and under 64 ps in lock, the 5% plant 4 codes and 43 to 88 ps, and the 2% plant 6 codes and 141 to 265 ps. The supply and drift ramps gave the same figures as before, because their long runs all have one sign.
- **No relock after a 1.5% step at N = 20.** With the 512-cycle timeout dropped, a 1.5% step at N = 20 lost lock through acquisition and the drift search ended at band 20, fine 503, about 70 codes from the ring's code, because 1.5% (348 codes) lies beyond the search's 256. The integral then walked at 1/32 code a cycle with about 300 ps of phase error and no lock, because its half means moved 2 codes apart, and was not locked 40 us after the loss. The RTL with the timeout relocked after 15.2 us through a second search. The slew assist now also acts in tracking before lock, and the same step relocks 9.98 us after the loss with no second search (2% steps 3.96 to 6.24 us, 3% 6.24 to 8.52 us). On the ringing plant the approach from 6 codes off now gets the assist too and overshoots, which moved lock there from 5.66 to 6.30 us to 7.58 to 8.86 us.
- **loss_of_lock is a listed miss.** A 1% step at N = 12 leaves the LSI in tracking (its NOR duty peaks at 6.36% against the 6.44% trip at the typical figures). The loss of lock is now a return to acquisition for over 64 cycles or a fine limit, so lock is held, and the case, which asks for a loss within 400 cycles and a drift search, fails with "lock held through a +1.0% step". It stays in unchanged. The cases that match the rule are loss_of_lock_acquisition (a 2% step, which the LSI sees) and step_in_tracking (the same 1% step, lock held with no search). Note that the loop then holds about 1.1 ns of phase error for several microseconds with STATUS.locked set, while the slew assist walks the 139 codes.
- **Noise model imported in the simulator.** The first noisy lanes drew their timing series inside the cocotb process. Importing the noise model there loads the control and scipy packages through pytest's assertion rewriting, which the cocotb run applies to the modules that it imports, and took about 15 CPU s of the first 22 s. The series are now drawn in the bench's own process and passed to the lanes in the plan, and the four lanes of 20,000 cycles after lock take 41 to 49 CPU s a corner.
- **Filter switched in with the search.** The osc's reference filter followed `pump_en`, which rises at the wake that starts the band search, so the search counted on a band DAC gate still charging through 3.4 Mohm and, in standby, the bypass came back on, so every wake froze a sample of the unfiltered chain noise on the gate. The logic now drives the filter with its own line, low until the loop first closes and high from then on to reset, and holds every wake after reset for the power-on wait.
- **Cases that gave the search 10 cycles to start.** stopped_divider and bad_writes waited 10 cycles after the CTRL write for the search, and the trim sweep took any state but search and trim as the end of the trim. With the power-on wait the first two would have stopped the divider, and written their refused CODES, in the wait state, and the sweep would have ended every lane at its second cycle with no code. We found them reading the bench before the first run. Both cases now wait up to 60 cycles for the search and fail when it never comes, and the sweep runs on through the wait state.
- **Loop decks that woke on the fifth edge.** The loop, wake and short-wake decks woke the logic on the fifth reference edge, which the wait moves to the 52nd. At 20 ns a cycle that is 1 us more of whole-top transistor time a run, 12 to 16 CPU minutes. The decks now run the burst of 0.5 ns edges described under co-simulation. A development run of the transistor deck at tt, then with the wake edge at 50 ns, went through the burst on transistor PFD, BBPD and LSI and showed `filter_on` rising 0.27 ns after the wake edge on the ref node (99 CPU s for 60 ns), and the running deck woke on the burst's last edge at 27.63 ns with its first divider edge at 49.5 ns (113 CPU s for 50 ns). The wake from standby was then moved back to 90 ns, because the wake run needs its 90 ns of standby (loop notes). A settling deck at tt with that timing, the behavioural oscillator on a made-up fit, raised `filter_on` at 90.35 ns against the wake edge at 90.13 ns on the ref node, started the ring at 110.35 ns, released the PFD at 120.46 ns and gave its first divider edge at 130.48 ns (27.5 CPU s for 140 ns). No loop, wake or short-wake bench was run on the new decks.
- **Lock reopened the fast window after a wake.** The window counted loop cycles without lock, and lock cleared the count, so once lock asserted after a wake on held codes the integral stepped at eight times the tracking Ki for as long as lock held, and any run of 32 decisions of one sign started a drift search on the locked loop, whose first trial moves the clock by 128 codes. The cases wake_locked_ki and wake_locked_run failed on that RTL: a 3-code step at lock moved the fine code 2 to 3 codes in 32 decisions, and every 12-code step started a search (logic bench at tt; 23 of 24 lanes failed at the tt, ss and ff figures). The model bench at ff, 1.89 V, 125 C read relock_us = 3.44 us, from a wake with no drift at N = 16 that locked at 2.96 us and then searched (the same wake rerun on that RTL with the plant fitted there). The window now counts every loop cycle from the wake or the search, and lock ends it and the drift watch. A first form only stopped lock clearing the count and cleared the window's flags on the edge after lock, so one more step at eight times Ki came after lock; with lock_window 0 (lock 45 to 47 cycles after the wake at tt) wake_locked_short then moved the fine code 2 codes in 32 decisions at N = 20, and lock now gates the fast step directly. The same cases pass in all 30 lanes at the three corners' figures, and the model bench reads 1.16 us there.
