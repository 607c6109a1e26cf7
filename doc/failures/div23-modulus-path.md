# div23: modulus path longer than a clk period

The cell's critical path is the clk edge that raises out, the next cell's flop that sets its modout, and modout arriving at this cell's modulus stage one clk period later. The rise and the fall of modout must both arrive within that period, else the cell sees modin in two samples and fb comes twice per cycle.

The first version took out straight from the stored prescaler state. A scratch deck without wire loads divided correctly at 2.5 GHz at tt. Once the wire loads of the rule were added (18 fF on out, 12 fF on modout), the same deck divided 16 by 8 at tt 1.6 GHz and at ss 1.2 GHz.

Attempts, scratch deck, N = 16 and 31:

| change | tt | ss |
|---|---|---|
| wire loads added | fails at 1.6 GHz | fails at 1.2 GHz |
| prescaler output stage W 2.5, modout inverter W 2.5 / 1.26 | works at 1.6, fails at 2.2 GHz | works at 1.2, fails at 1.6 GHz |
| out taken from the evaluate node through an inverter W 2.5 / 1.26 | works at 1.6, fails at 2.2 GHz | works at 1.2, fails at 1.6 GHz |
| prescaler evaluate W 2, foot W 3, out inverter W 3.5 / 1.75, modout inverter W 3.5 / 2 | fails at 2.2 GHz | works at 1.6, fails at 2.0 GHz |
| modulus evaluate W 2, output stage W 3.5 / 2, stage-1 PMOS W 1.26 | fmax 2.28 GHz | fmax 1.88 GHz |

The fmax bench with the schematic netlist then gave 1812.5 MHz at tt (`make bench-div-fmax CORNER=tt`). A per-edge table from a scratch copy of that deck at 1.9 GHz and N = 16 (it divided by 17) showed the prescaler missing its toggle on the edge after modout rose: with modout high and p low, px recharges through three PMOS in series (W 0.84 each). At W 1.68 the scratch deck gave fmax 2.26 GHz at tt and 1.89 GHz at ss.
