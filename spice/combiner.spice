* ----------------------------------------------------------------------------
* combiner.spice  series transformer combiner, lumped model
* ----------------------------------------------------------------------------

.subckt combiner a1 a2 b1 b2 out vss
.ends combiner
