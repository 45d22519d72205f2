* case run
.include cells.spice
.subckt part in out onb avdd vss
xignored out onb in vss sg13_hv_nmos w=9u l=0.45u
.ends part
xdut in in ya yb p1 p1b p2 p2b avdd 0 wimshunt_chopper_boot
vin in 0 3
.control
tran 1n 1u
.endc
xafter in 0 wimshunt_chopper_boot_not_read
.end
