.subckt wimshunt_cmfb outp outn cmc vbn avdd vss

* SENSE
xrp outp sense vss rhigh w=1u l=735u                   ; 1 Mohm
xrn outn sense vss rhigh w=1u l=735u
xcp outp sense cap_cmim w=11.5u l=11.5u                ; 0.2 pF bypass
xcn outn sense cap_cmim w=11.5u l=11.5u

* REFERENCE
xrt avdd reference vss rhigh w=1u l=1100u              ; 1.5 Mohm each, 1.1 uA
xrb reference vss vss rhigh w=1u l=1100u

* ERROR AMPLIFIER
xtail tail vbn vss vss sg13_hv_nmos w=37.5u l=10u ng=4 ; 3 uA, three bias units
* The pair runs at gm/ID 5 on purpose. Its low gm keeps the common-mode crossover near 0.8 MHz, below the second stage pole.
xns cmc sense tail vss sg13_hv_nmos w=1u l=4u
xnr drain reference tail vss sg13_hv_nmos w=1u l=4u
xps cmc cmc avdd avdd sg13_hv_pmos w=6u l=4u           ; half of an OTA load, gm/ID 6.7
xpr drain drain avdd avdd sg13_hv_pmos w=6u l=4u

* WIRE LOADS
xwsense sense vss cparasitic c=10f
xwcmc cmc avdd cparasitic c=20f

.ends wimshunt_cmfb
