# Logic notes

## Design

`guelo_ctrl` runs on the rising edge of ref, except for one flop on the falling edge that releases the PFD. The band search, gain trim, fine preset and register block are not in yet. Until the register block exists, the bench sets the codes through `band_in`, `fine_in`, `gain_in` and `load`, which stand in for CODES and FINE with override.

The integral accumulator holds the fine code with five fractional bits. On every rising edge of ref with the loop closed it adds Ki when late = 1 and subtracts Ki when late = 0. Ki is 1/32 of a fine LSB in tracking and 1/16 in acquisition, set by the parameter `KI_TRACK_SHIFT` until the LOOP register holds it. With the proportional gain trimmed to G Ip R = 0.175, a Ki of 1/16 in tracking left about 43 degrees of margin at N = 12 and 3 ps of phase error, so it was halved. The gear enters through a two-flop synchroniser. The accumulator saturates at 0 and 1023 + 31/32, and a fine code of 0 or 1023 sets `fine_limit` (held until reset) and clears lock.

Preset codes are loaded with the fraction at one half, so the first few steps of either sign leave the fine code where it was loaded.

## Reset

`rst_n` clears every flop asynchronously, and its release is synchronised to ref by two flops. Every sequencer flop resets to 0, and 0 is the safe state (ring, divider and pump off, divider and PFD held, LSI preset). This matters because Verilator starts from zeros and sees no reset edge when `rst_n` is low from the first instant, so the codes take their reset values only at the first ref edge in reset. The analog controls are safe before that edge.

| Code | Reset value |
|---|---|
| band | 32 |
| fine | 512 (fraction 16/32) |
| gain | 4 |
| n | 20 |

`n` follows `n_in` whenever the loop is asleep, so a new ratio takes effect at wake.

## Standby and wake

While `standby` = 1 or `enable` = 0, the codes are held, `osc_en`, `div_en` and `pump_en` are 0, and `div_restart`, `pfd_rst` and `lsi_preset_acq` are 1. Entering standby drops everything on the same rising edge. The wake sequence counts from the first rising edge k of ref that samples `standby` = 0.

| Edge of ref | Action |
|---|---|
| rising k | `osc_en`, `div_en`, `pump_en` rise |
| rising k+1 | `div_restart` falls, so the divider counts from a known ref edge with the ring already running for a cycle |
| falling k+1.5 | `pfd_rst` and `lsi_preset_acq` fall |
| rising k+2 | loop closed flag set, no accumulator step |
| rising k+3 | first accumulator step |

The PFD is released on the falling edge after the divider restart, so it never pairs the first divider edge with a ref edge from before the wake (design review, R6). The accumulator takes its first step at k+3 because `late` sampled at k+2 is the BBPD decision of edge k+1, made while the divider was still held.

## Lock detect

`locked` rises when the synchronised gear has been tracking for 128 consecutive ref cycles with the fine code inside a span of 3 codes (max minus min at most 2) and clear of both ends. A window that breaks the span restarts at the present code, which can only delay lock compared with a true sliding window. Lock is lost after more than 64 consecutive cycles in acquisition, on a fine code of 0 or 1023, and in standby.

## Co-simulation

The wrapper `guelo_ctrl_cosim` has one input vector `din[31:0]` and one output vector `dout[34:0]`, and its header lists the bit map. d_cosim gives the first node of each list the most significant bit, so a deck lists `din[31]` (ref) first and `dout[34]` (osc_en) first. `make cosim` builds `build/cosim/guelo_ctrl_cosim.so` with vlnggen and Verilator at -Os, and checks that the generated port headers hold exactly these two vectors.

The d_cosim `delay` parameter defaults to 1 ns, which would shift every output by 1 ns, so decks set it (100 ps in the development deck).

## Development check

`benches/dev/cosim_check.sp` drives the logic from kit cells (ref from a pulse source through `sky130_fd_sc_hd__inv_2`, late from a `sky130_fd_sc_hd__mux2_1`, every bench line into a `sky130_fd_sc_hd__buf_2`) and reads all 35 outputs through dac_bridge into `sky130_fd_sc_hd__buf_2` with 5 fF loads. We ran it at tt with the fast model header. The integral rows below come from the run with Ki at 1/32 and 1/16 (4 us, 809 s of CPU on a loaded machine), whose second-wake measures failed because the run ended before them. The wake rows come from the earlier run with Ki at 1/16 and 1/8 (3 us, 293 s and 314 s in two runs), and the wake sequence has not changed since.

| Figure | Measured | Expected |
|---|---|---|
| preset band, gain, n after the first wake | 40, 5, 20 | 40, 5, 20 |
| acquisition, late = 1, 24 cycles | +2 codes from a fraction of one half | +1/16 |
| acquisition, late = 0, 24 cycles | -2 codes | -1/16 |
| acquisition, cycles between fine code steps | 16.00 | 16 |
| gear_sync after gear | second ref edge (1.26 cycles after gear) | two flops |
| tracking, late = 1, 98 cycles | +3 codes | +1/32 |
| tracking, cycles between fine code steps | 32.00 | 32 |
| late toggling, 16 cycles | 0 codes | 0 |
| fine code across standby and wake | 503 held | held |
| osc_en after ref rising edge | 280 ps | same edge |
| div_restart release after osc_en | 1.00 cycle, 306 ps after the ref rising edge | next rising edge |
| pfd_rst release after the ref falling edge | 326 ps, 10.0 ns after div_restart | next falling edge |
| lsi_preset_acq release after pfd_rst | 0 ps | together |

The delays after the ref edges are the sum of the buffer, adc_bridge (10 ps), d_cosim (100 ps), dac_bridge edge (50 ps) and output buffer. The deck never reaches lock, because its tracking window is shorter than 128 cycles. The lock rule has no bench in the project yet.

## Failures met

- **Output bits above 31 wrong in d_cosim.** With the stock vlnggen build, `osc_en` (dout[34]) rose at the first ref edge while `rst_n` was still low. ngspice's Verilator shim builds its bit masks as `1 << i` on an int, so on a 64-bit vector bit 34 reads bit 2 (n[2], 1 at reset). The make target compiles a copy of the shim with 64-bit shifts (`1ULL << i`), which vlnggen takes from its working folder before its own. Vectors up to 64 bits now work, and wider ones need another vector.
- **Analog controls active before the first clock in Verilator.** The first sequencer held a `sleep` flag that reset to 1. Verilator starts it at 0 and sees no reset edge, so `osc_en` was 1 and `pfd_rst` was 0 for the first 10 ns. Every sequencer flop now resets to 0, its safe state.
- **`$ROOT` in `simulation=` not expanded.** d_cosim passed `$ROOT/build/...` literally to dlopen and then looked under `/usr/local/lib/ngspice/`. The simulation went on without the logic, with only an instance message in the log. ngspice expands environment variables in `.include` but not in model strings. The development deck uses a path relative to the project root, and generated decks must write the absolute path.
- **Hidden library name.** vlnggen names the library after an argument ending in `.v`. With `.sv` sources only it writes `.so` in its working folder, which the make target renames.
- **Icarus warnings on the saturating adder.** Icarus printed "constant selects in always_* processes are not fully supported" for part selects inside `always_comb`. The saturation is now written with continuous assignments.
