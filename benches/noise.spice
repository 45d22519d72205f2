wimshunt noise: input-referred density at 50 kHz, choppers held in phase 1 by reset
.include wimshunt_held.spice

.control
set num_threads=1
alter @vsense[acmag]=1
noise v(outp,outn) vsense lin 1 50k 50k 1
setplot noise1
print all > noise.data
.endc
.end
