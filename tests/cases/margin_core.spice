* Written for the tests: a hierarchical core, its blocks in a file of their own
.include margin_blocks.spice

.subckt lna_core rfin src tank iref b0 pd vddf gnd
xamp rfin gate tank src vcas gnd amp
xbias iref b0 pd gate vcas vddf gnd bias
.ends lna_core
