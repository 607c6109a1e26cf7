# V2I: false operating point with tune_src far below vss

At fast, the first fit run of the loop bench (the whole core, vctrl started by .ic at 805 mV, preset low, detector off) stood still. Its operating point had tune_src at -53.5 V, itail at 1.22 V and the ring's outputs flat near 0.4 V. The second fit run, at 835 mV, found the true point with tune_src at 0.32 V and itail at 0.77 V. Plain Newton and gmin stepping gave the same false point. Runs: `signoff sim signoff/empress.toml loop --corner fast`, and the first fit deck repeated with a 2 ps transient that prints the starting point.

It is the voltage coefficient of the xhigh_po degeneration again, on the other side. MCP keeps tune_src from rising past vdd (see the note on the V2I's false operating point), but nothing keeps it from falling below vss.

The loop bench now holds tune_src 0.5 V below vctrl by .ic for the operating point of each transistor run. The same deck then starts at the true point and is released at time zero. A clamp with no solution below vss (for example an NMOS junction on tune_src, off in use) belongs in the V2I and has not been added.
