# loop: a recovered warning stopped the fast corner

The first loop run at fast (`signoff sim` of the loop bench, `--corner fast`) stopped after its first pre-run with "ngspice failed on preset7". The log held one line, "Warning: singular matrix: check node xcore.xout.gp", printed while the operating point stepped its sources after gmin stepping had failed. Source stepping then completed and the transient ran to its end with its data written. The bench had treated any line naming a singular matrix as a failed run.

The bench now fails a run on an error line, a time step too small, an aborted run, a non-zero exit or missing data, and no longer on that warning.
