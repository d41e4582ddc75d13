* models of a kit that is not on this machine
.lib "nokit/models/nokit.lib.spice" tt
.option seed=1 gmin=1e-15
.temp 27
.param vdd=5.0
