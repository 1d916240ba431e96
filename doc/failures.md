# Design failures

Each entry is a failure met while building CLARE, with its cause and the fix that went in.

## Amplifier

**Copy ratio 0.5 % low.** The first shunts and copies had about 0.17 V on their drains under the vcn cascodes, at the edge of saturation, so the copies lost 0.5 % against their shunts. The shunts and copies became w = 64 um, l = 6 um under w = 64 um, l = 2 um cascodes, which leaves about 0.2 V, and the copy ratio is now within 0.1 % at every corner (ia_step).

**Output offset of 31 mV sigma.** The first sizes gave an IA output offset of 31 mV sigma over 30 draws at tt, against the 20 mV that the mismatch budget allows. Longer shunts and copies (l = 6 um), long simple sinks (w = 8 um, l = 16 um) and l = 6 um X sources took it to 12.7 mV. That figure came from a scratch bench and is not a row yet.

**Gain falls below 0.4 V at the output.** At 0.32 V the small-signal gain drops to 7.70 (ss_hot) to 7.94, because the copies' cascodes run out of headroom. The lowest trip point is 0.40 V, where the gain still holds within 0.5 %, so no code depends on it. Going lower would cost copy ratio, so the output range is stated as 0.4 V to 2.2 V.

## Logic and co-simulation

**Comparisons inside `.control`.** `>` and `=` in a `let` are read as output redirection ("ambiguous output redirect"). The benches use `gt` and `eq`.

**Icarus 13 and `$isunknown`.** `$isunknown({a, b})` returned 1 for fully known values, so a reset check failed falsely. The checks test `^{...} === 1'bx`, or one signal at a time.

**Reset that never fired.** A testbench that declared `logic rst_n = 0` gave no negative edge, so the asynchronous reset never ran. rst_n is driven to 0 inside an initial block, which makes the x-to-0 edge.

**Unknowns hidden by d_cosim.** Through the bridges an encoder with no reset still reads 0 V, not an undefined level. Reset unknowns are therefore checked in Icarus, not in the channel bench.

## Benches and tools

**No analysis time from `rusage totaltime`.** In decks with the encoder's d_cosim instance, `rusage totaltime` printed nothing. The channel and supply benches use `rusage all`, which prints "Total analysis time (seconds)" in the log.

**Saves lost after `reset`.** A `reset` in `.control` clears the save list, so the device currents of a second run were missing. Each run in ia_step names its saves again after its reset.

**Scratch runs on the wrong kit.** ngspice started without `PDK=ihp-sg13g2` reads the OSDI paths of the default kit from `.spiceinit`. Scratch scripts export it.
