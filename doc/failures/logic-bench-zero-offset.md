# Logic bench: a feedback edge at the reference edge

With the parameter files remade for the scaled tail path, `python3 benches/logic.py` gave failures = 3, in cold_tt_30, ratio_write_tt and mon_fail_tt, each with "lock declared after only 2 (or 3) cycles in step". In cold_tt_30, with every cycle's offset printed from 21.5 to 23.2 µs, the loop model had settled to a static phase error of a few femtoseconds, which crossed zero just before lock was declared. The other two cases were not traced. The bench counted the feedback edges that fell between two reference edges. A feedback edge a few femtoseconds before one reference edge and the next a few femtoseconds after the following one left one cycle with no edge, so the run of cycles in step restarted at 0 after 48 cycles in step with offsets of 2 ps or less.

The first cut's files passed by chance. On the new tt file with v2i_tau_fix set to 20, 22, 23 or 26 µs in place of its measured 24.5 µs, the three cases passed, and on the first cut's file every one of those values passed too.

The bench now judges each cycle half a period after its reference edge, counting the feedback edges within half a period of that edge. The logic bench then gives failures = 0 in 24 cases with reset_unknowns = 0, and with the planted fault (lock declared on the count alone) it still fails (railed_tt, 4 failures).
