# Netlists with PDK unset

On a fresh shell with PDK unset and PDK_ROOT holding sky130A, `make netlist` stopped at xschem/bias.sch with xschem's exit status 10 and no message. xschem/xschemrc sources the kit's xschemrc through `$env(PDK_ROOT)/$env(PDK)`, and without PDK that line fails before xschem prints anything. The Makefile also sent xschem's output to /dev/null, so nothing named the cause.

## Fix

- The Makefile exports PDK as sky130A when it is unset, and `.ci/run` does the same before `make test`. A PDK that is set, even to an empty value, is left as it is.
- Before xschem runs, the netlist rule checks that PDK_ROOT and PDK lead to the kit's xschemrc, and names the folder that it looked in when they do not.
- xschem's output goes to build/netlist/CELL.log. When xschem fails, the rule names the schematic, xschem's exit status and PDK, and prints the last 20 lines of that log, or says that xschem printed nothing.

`env -u PDK make netlist` on commit a8358f9 wrote all eight netlists. With PDK=nokit the rule stopped on xschem/bias.sch, naming the folder that it looked in. With PDK_ROOT pointed at a scratch folder whose sky130A xschemrc only exits with status 10, it stopped on xschem/bias.sch with status 10 and "xschem printed nothing".
