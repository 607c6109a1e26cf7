# Ring layout: first LVS runs

## Dummy gates on the buffer's stage

Every stage was drawn alike, with the two dummy gates that stand in for the output buffer's input. The schematic has none on stage 3, whose outputs drive the buffer itself, so LVS counted two NMOS too many, with gates on p3 and n3. Stage 3 is now a second stage cell without the dummies.

## Nets joined only through the substrate

LVS then found eight devices that reached the rest of vss only through the substrate: the dummy gates, whose source, drain and guard ring formed an island of their own, and the tail halves on one side of each stage, because the two halves' vss metal met only in the other row of stages and through the substrate. The dummy's guard ring now runs on metal 1 to the tail's guard bar, and the bar that takes the other row's resistor ends crosses the centre column, so that the two halves share their vss metal inside the stage. `signoff run signoff/ring.toml --only drc,lvs,pex` then passed.
