# Sequencer

`bentis_seq` starts the track-and-hold, follows its divider and runs the two SAR channels. It wakes the bias with `en`, holds the core in reset for a wake-up count, and then drives each SAR's switch from the channel that took each sample, so that every conversion is tagged with its channel.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `clk` | in | 100 MHz master clock, the same clock as the core's |
| `rst_n_async` | in | Reset, active low, at any time |
| `en` | in | Enable, at any time |
| `q` | in | The core's divider state, changed just after each falling edge. High means that channel 0 tracks in the next high phase |
| `rst_n` | out | The core's reset. Released on a rising edge only |
| `bias_en` | out | Turns the bias block on |
| `acquire0`, `acquire1` | out | SAR k's sampling switch is closed onto channel k's buffer. The SAR samples when it opens. The SAR's driver must delay the closing (see Timing) |
| `residue0`, `residue1` | out | SAR k converts, and its sampling capacitor is held at a residue, away from the buffer |
| `conv0`, `conv1` | out | SAR k has just sampled a valid sample of channel k. High for one clock period from the SAR's sampling edge |
| `tag` | out | The channel whose sample is being converted (0 or 1). It changes only where a conversion starts |

## Start-up

`rst_n_async` and `en` each pass through two flip-flops on the rising edge. `bias_en` follows the synchronised `en`, and `rst_n` is released 8 clock cycles after `bias_en` rises (80 ns at 100 MHz). The first samples must be settled within 200 ns of `en`, and the bias and buffers settle about 115 ns after their enable at ss_cold, so the count releases the core about 110 ns after `en` and the first few samples at ss_cold are taken while the bias still settles. A longer count would convert fewer unsettled samples but would push the first settled sample past the 200 ns. When `en` falls, `rst_n` is asserted first and `bias_en` falls one cycle later, because the last sample taken before reset must still be acquired by its SAR while the buffer is biased. `rst_n_async` clears every flip-flop at once.

The core takes `rst_n` into its run flip-flop on the next falling edge. The sequencer keeps its own copy of run, `rst_n` taken one rising edge later, which equals the core's run over the high phase that starts at that edge. While run is low the divider is held at q = 1, so `q` alone would name channel 0 on every other cycle. Each sample therefore counts only when run was high through its track phase and `rst_n` stayed high until its sampling edge. Channel 0 takes the first sample after every release.

## Timing

The core samples channel k on a falling edge, S below. `q` is read on the rising edge 5 ns before S, half a period away from the falling edge that launches it. All outputs come from flip-flops. Each `acquire<k>` is a falling-edge flip-flop with no gate after it, and each `residue<k>` is a set flip-flop ANDed with the inverse of an end flip-flop.

| Output | Set on | Cleared on | Delay in the RTL |
|---|---|---|---|
| `acquire<k>` | falling edge S | falling edge, S + 10 ns | none, straight from a flip-flop |
| `conv<k>` | falling edge, S + 10 ns | falling edge, S + 20 ns | none |
| `tag` | falling edge, S + 10 ns, to k | the falling edge that starts the next conversion | none |
| `residue<k>` | rising edge, S + 15 ns | falling edge, S + 20 ns | none, one gate after the flip-flops |
| `rst_n` | rising edge, 8 cycles after `bias_en` | rising edge after `en` falls, or at once by `rst_n_async` | none |
| `bias_en` | rising edge, three cycles after `en` rises | rising edge one cycle after `rst_n` falls, or at once by `rst_n_async` | none |

No switch phase can glitch. `acquire<k>` has no gate after its flip-flop, and the set and end flip-flops of `residue<k>` change on edges 5 ns apart, so its AND gate sees one input move at a time. `acquire<k>` opens at S + 10 and `residue<k>` starts at S + 15. Channel k samples again at S + 20, so `residue<k>` ends on the same falling edge where the next `acquire<k>` starts. The two are never high together in the RTL, but in gates `residue<k>` falls one gate delay after `acquire<k>` rises. A conversion is not started (`conv<k>` stays low) for a sample whose SAR acquisition ends while `rst_n` is low.

`acquire<k>` rises on the sampling edge itself, so the buffer has about 9.3 ns between the SAR switch closing and opening to recover from the SAR's residue. The track-and-hold still tracks for up to about 0.41 ns after S (ss_cold), so the SAR must not connect its capacitor at once. The SAR's own switch driver, outside this IP, must meet three requirements:

- It closes the sampling switch no sooner than 1 ns after `acquire<k>` rises.
- It opens the residue switch before it closes the sampling switch, because `residue<k>` falls on the edge where `acquire<k>` rises.
- It drives the sampling switch above the supply (bootstrapped, or a thick-oxide switch at 3.3 V), so that the switch conducts over the whole output swing at 1.62 V (see the datasheet, Operation).

The whole-circuit testbenches model that driver with a turn-on delay of 0.973 ns and a turn-off delay of 0.273 ns and 50 ps edges, so the sampling switch's gate starts to rise 0.975 ns after S, is at mid-swing 1 ns after S, and starts to fall 10.275 ns after S.

## Whole-circuit testbenches

The interleave and startup testbenches run this sequencer inside ngspice through d_cosim with Icarus. Each sets `xtrtol=7`, because ngspice otherwise lowers trtol from 7 to 1 in any deck with an XSPICE device and takes 60 % more time points. `make build/seq/bentis_seq.vvp` (a prerequisite of `make check`) compiles it, and the testbenches load it from `$ROOT/build/seq/bentis_seq.vvp`, so you must rebuild it after every change to `bentis_seq.sv`. It takes `clk`, `q`, `en` and `rst_n_async` through bridges at half the supply, drives the core's `rst_n` and the bias's `en` at the supply through 1 kohm, and drives both SAR loads at 3.3 V through the SAR driver model above. Each record is built from `conv<k>` and `tag`. For every conversion the testbench reads the SAR named by `tag`, 0.1 ns before that SAR's switch opens, so a swapped channel order or a wrong tag scrambles the record. Note that a reset held low from time zero does not reach the sequencer through d_cosim, and its flip-flops then stay unknown until the logic clears them, so the testbenches assert `rst_n_async` only after the start.

## Verification

`python3 benches/logic.py` compiles and runs both testbenches in `rtl/tb/` with Icarus (`iverilog -g2012`, `vvp`) and prints one `failures = N` line. A missing tool, a compile error or a log without its counts fails the bench.

| Testbench | What it checks |
|---|---|
| `bentis_seq_tb` | Around models of the clock generator and of both SAR inputs: each acquire rises on its channel's sampling edge and falls on the falling edge 10 ns after it, each SAR, closing its switch 1 ns after acquire rises, takes the sample of its own channel, the record has no gap or repeat, `tag` equals the channel at every conversion, channel 0 comes first after each release, no conversion or tag change while run is low, acquire and residue of one SAR never high together (compared 1 ps after either rises), the wake-up count, and `bias_en` against `en`, through enable drops and resets at eight phases of the clock |
| `bentis_seq_reset_tb` | No output is unknown or floating at any time after reset is applied, with `en` and `q` unknown during reset |

`python3 benches/flow.py` builds the sequencer through the stock OpenROAD flow on sky130hd (`flow/config.mk`, `flow/constraint.sdc`) into `build/flow`, and prints `worst_slack_ns`, the worst setup or hold slack at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate, and `violations`, the detailed router's DRC errors and antenna nets plus KLayout's DRC markers. The constraints take `q` as launched by the falling clock edge.
