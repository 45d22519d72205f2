* CASE
* The tone's frequency and the chopping ratio (divcode, in the amplifier's file) of the
* rejection decks.
* wimshunt.measure reads both from SIGNOFF_FREQUENCY and SIGNOFF_DIVCODE, so --at must give
* the frequency as a plain number (10e3, not 10k).
.param frequency=20e3
.param chopping={period}

* TIMELINE
* As wimshunt.measure times it: the rejection window starts on the first chopping edge, 1.25 us
* plus half a chopping period, or settling whole chopping periods after it, and is the shortest
* that holds whole tone periods and whole chopping periods, of at most eight tone periods (one
* tone period of five chopping periods at the defaults). The gain step comes at its end, and
* the run ends one chopping period after the gain has settled. A case without such a window
* stops the run with a stop time below zero. The high-side variant's corners set settling to
* 1, since its held phase has another gain (design notes, held phase of the variant).
.param settling=0
.param cycles={1/(frequency*period)}
.func whole(m) {abs(m*cycles-floor(m*cycles+0.5))<1e-6*m*cycles}
.param tones={whole(1)?1:whole(2)?2:whole(3)?3:whole(4)?4:whole(5)?5:whole(6)?6:whole(7)?7:whole(8)?8:0}
.param step={1.25u+period/2+settling*period+tones/frequency}
.csparam stop={tones>0?step+4u+period:-1}

* SHUNT CURRENT
* vshunt is held across the shunt through the tone window. The gain step then moves the
* shunt voltage by 40 mV, up from zero or down from a held 40 mV.
.param vshunt=0
iload 0 shp pwl(0 {vshunt/10m} {step} {vshunt/10m} {step+1u} {(0.04-vshunt)/10m})
