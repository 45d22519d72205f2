* A two-level chopper for the device-voltage tests: one switch, its well and its capacitor.
.subckt wimshunt_chopper_boot a b ya yb ph1 ph1b ph2 ph2b avdd vss
xone a ya ph1b avdd vss part
xwire ph1 vss cparasitic c=10f
.ends wimshunt_chopper_boot

.subckt part in out onb avdd vss
xn out gate in in sg13_hv_nmos w=1u
+ l=0.45u ng=1
xbox in in vss isolbox w=5u l=5u
xp out onb in in sg13_hv_pmos w=1u l=0.4u ; n-well on the isolbox's n-isolation
xq avdd gate well well sg13_hv_pmos w=1u l=0.4u
xc gate in cap_cmim w=5u l=5u
.ends part
