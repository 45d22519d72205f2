.subckt wimshunt_chopper a b ya yb ph1 ph1b ph2 ph2b avdd vss wn=1u wp=1u ngn=1 ngp=1

* STRAIGHT, PHASE 1
xnas ya ph1 a vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
xpas ya ph1b a avdd sg13_hv_pmos w={wp} l=0.4u ng={ngp}
xnbs yb ph1 b vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
xpbs yb ph1b b avdd sg13_hv_pmos w={wp} l=0.4u ng={ngp}

* CROSSED, PHASE 2
xnac yb ph2 a vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
xpac yb ph2b a avdd sg13_hv_pmos w={wp} l=0.4u ng={ngp}
xnbc ya ph2 b vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
xpbc ya ph2b b avdd sg13_hv_pmos w={wp} l=0.4u ng={ngp}

.ends wimshunt_chopper
