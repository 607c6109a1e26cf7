# Bias start-up did not release at ff, -40 °C

In `make bench-bias-start CORNER=fast_highrc` the start-up injector still had +160 mV across its gate and source after settling (kick_vgs_mv = 159.86), so it kept feeding current from pbias into nbias and the output current carried an error. The start node sat at 0.83 V.

The cause was the ratio of the start node's pull-up (regular PMOS, W 0.42, L 10) to its release pull-down (NMOS, W 2, L 0.5, gate on nbias). At -40 °C the pull-down sees only the 0.67 V of nbias and could not hold the node below the injector's threshold.

The pull-up was lengthened to L 20 and the pull-down widened to W 4. The same bench then gave kick_vgs_mv between -646 and -695 at tt, slow, fast and the four crossings, with settle_ns at most 485.
