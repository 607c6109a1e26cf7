# pump: the pulse reference loses an edge's breakpoint

The first full run of the pump bench (`signoff sim signoff/empress.toml pump --samples 20 -j 2`) left two of the 20 mismatch samples at tt unsettled at the 8 µs limit, so they printed no phase_error_ps and phase_error_mismatch read as not measured. Both had settled near -28 ps (seed 5) and +114 ps (seed 16) by 3.8 µs. From 3.84 µs on, their offsets jumped between two levels 8 and 25 ps apart from one cycle to the next, and the mean of ten cycles moved by more than the rule's 2 ps.

## Cause

Every sample showed single-cycle steps of the offset at the same times (1.92 and 2.40 µs, and from 3.84 µs on), whatever its offset, and a batch run of the seed 5 deck without the bench's pauses showed them too. In those cycles the buffered reference edge came 5 to 7 ps early against a straight line through the other edges, while the feedback edge stayed in place. The time points of such a cycle lack the two breakpoints at the corners of the source's 200 ps rising ramp, which every other cycle has, so ngspice stepped across the start of the ramp. The pulse source computes its breakpoints from the time modulo the period, and with the reference's delay of about 1.19 ns some periods miss one. A mismatch sample sits at any offset, and in two of them the early edge started a chatter in the pump that did not die out.

A run with method=gear in place of trap gave the same steps and took 330 s against 211 s for 5 µs.

## Fix

The pump bench replaces the pulse source by a PWL source that lists the four corners of every period up to the run's limit, with the same 200 ps edges, 50 Ω and kit buffer. The seed 5 deck with the listed reference ran to 2.6 µs with no step above 2 ps from one cycle to the next, where the pulse reference had given +7.1 and -8.3 ps at 1.92 µs and +8.4 and -8.1 ps at 2.40 µs.

The loop bench's settling run and transistor cycles used the same pulse source. Their time points were later read at every compared edge of short runs at tt and no corner was missing, and they now list their reference in the same way (the loop note on the offset grid).
