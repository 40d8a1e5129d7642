* Hand-written test input for ilogate.supply_blocks: a top level with one level inside it, a block
* on avdd alone, a block on both supplies written over a continuation line, a resistor instance with
* parameters on avdd, and a node that only starts with avdd.
.subckt top avdd dvdd vss in out
xcore avdd dvdd vss in mid core
xlogic mid out dvdd vss logic
.ends
.subckt core avdd dvdd vss in mid
xamp in amp_o avdd_ref avdd vss amp ; the amplifier
xcmp amp_o mid avdd
+ dvdd vss cmp
xr1 avdd amp_o rppd w=1u l=10u
.ends
