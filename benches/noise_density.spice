wimshunt noise density: input-referred density from 1 kHz to 10 MHz, choppers held in phase 1
.include wimshunt_held.spice

.control
set num_threads=1
alter @vsense[acmag]=1
noise v(outp,outn) vsense dec 10 1k 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.data inoise_spectrum
.endc
.end
