.subckt wimshunt_cmfb_high outp outn cmc vbn vcn avdd vss

* SENSE
xrp outp sense vss rhigh w=1u l=735u                   ; 1 Mohm
xrn outn sense vss rhigh w=1u l=735u
xcp outp sense cap_cmim w=11.5u l=11.5u                ; 0.2 pF bypass
xcn outn sense cap_cmim w=11.5u l=11.5u

* REFERENCE
xrt avdd reference vss rhigh w=1u l=1100u              ; 1.5 Mohm each, 1.1 uA
xrb reference vss vss rhigh w=1u l=1100u

* ERROR AMPLIFIER
xtail tail vbn vss vss sg13_hv_nmos w=25u l=10u ng=4   ; 2 uA, two bias units
* The pair runs at gm/ID 4 on purpose. The mirrored output adds a pole at cmc, and the low gm
* keeps the common-mode crossover near 0.6 MHz, below it.
xns sensedrain sense tail vss sg13_hv_nmos w=1u l=10u
xnr drain reference tail vss sg13_hv_nmos w=1u l=10u
xps sensedrain sensedrain avdd avdd sg13_hv_pmos w=3u l=2u ; short for a fast mirror pole
xpr drain drain avdd avdd sg13_hv_pmos w=3u l=2u

* MIRRORED OUTPUT
* The reference side's current falls as the outputs rise, so its copy drives the NMOS loads.
xpo cmc drain avdd avdd sg13_hv_pmos w=4.5u l=2u       ; 1.6 uA, 1.5 times the reference side
* A replica of the OTA's cascode and load, so that the load's drain voltage and its copy agree.
xnoc cmc vcn replica vss sg13_hv_nmos w=5u l=1u        ; half of an OTA cascode
xno replica cmc vss vss sg13_hv_nmos w=8u l=8u         ; half of an OTA load

* WIRE LOADS
xwsense sense vss cparasitic c=10f
xwdrain drain avdd cparasitic c=10f
xwcmc cmc vss cparasitic c=20f

.ends wimshunt_cmfb_high
