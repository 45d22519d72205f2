* SHUNT AND KELVIN TRACES
* The load current enters shp and returns through the shunt to the common-mode source at shn.
rshunt shp shn 10m
vsense shp shpsense 0
rtracep shpsense inp 1
rtracen shn inn 1

* BIAS CURRENT FROM THE HOST
vibias host 0 {vdd}
iibias host ibias 1u
ribias host ibias 100meg

* SAMPLING LOADS
xloadp outp 0 cap_cmim w=36u l=36u
xloadn outn 0 cap_cmim w=36u l=36u
