* VARIANT
* The configuration chooses the top cell. highside = 1, which the high-side variant's
* configuration sets at each of its corners, selects wimshunt_high, and the ground-side
* wimshunt is the default. The input common mode is vcm plus tracking times AVDD, so that
* a row can place it below or above the supply (tracking = 1, vcm = -0.1 for AVDD - 0.1 V).
.param highside=0 tracking=0
.param common={vcm+tracking*vdd}
.include ../spice/wimshunt.spice
.include ../spice/wimshunt_high.spice
