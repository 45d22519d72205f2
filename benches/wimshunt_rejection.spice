* CASE
* The tone's frequency and the chopping ratio, N = 16 + 2 divcode (codes 9 to 15 give 32), of
* the rejection decks, which drive the DIV pins from div0 to div3.
* wimshunt.measure reads both from SIGNOFF_FREQUENCY and SIGNOFF_DIVCODE, so --at must give
* the frequency as a plain number (10e3, not 10k).
.param frequency=20e3 divcode=2
.param period={min(16+2*divcode,32)*0.5u}
.param chopping={period}
vdiv0 div0 0 {dvdd*(divcode-2*floor(divcode/2))}
vdiv1 div1 0 {dvdd*(floor(divcode/2)-2*floor(divcode/4))}
vdiv2 div2 0 {dvdd*(floor(divcode/4)-2*floor(divcode/8))}
vdiv3 div3 0 {dvdd*floor(divcode/8)}

* TIMELINE
* As wimshunt.measure times it: the rejection window starts on the first chopping edge, 1.25 us
* plus half a chopping period, and is the shortest that holds whole tone periods and whole
* chopping periods, of at most eight tone periods (one tone period of five chopping periods
* at the defaults). The gain step comes at its end, and the run ends one chopping period
* after the gain has settled. A case without such a window stops the run with a stop time
* below zero. Each of whole1 to whole8 tells whether that many tone periods hold whole
* chopping periods. A .func did this at first, and one run in about sixty stopped with
* "failed to parse .func" on a deck that ran when repeated.
.param cycles={1/(frequency*period)}
.param whole1={abs(cycles-floor(cycles+0.5))<1e-6*cycles}
.param whole2={abs(2*cycles-floor(2*cycles+0.5))<2e-6*cycles}
.param whole3={abs(3*cycles-floor(3*cycles+0.5))<3e-6*cycles}
.param whole4={abs(4*cycles-floor(4*cycles+0.5))<4e-6*cycles}
.param whole5={abs(5*cycles-floor(5*cycles+0.5))<5e-6*cycles}
.param whole6={abs(6*cycles-floor(6*cycles+0.5))<6e-6*cycles}
.param whole7={abs(7*cycles-floor(7*cycles+0.5))<7e-6*cycles}
.param whole8={abs(8*cycles-floor(8*cycles+0.5))<8e-6*cycles}
.param tones={whole1?1:whole2?2:whole3?3:whole4?4:whole5?5:whole6?6:whole7?7:whole8?8:0}
.param step={1.25u+period/2+tones/frequency}
.csparam stop={tones>0?step+4u+period:-1}

* SHUNT CURRENT
* vshunt is held across the shunt through the tone window. The gain step then moves the
* shunt voltage by 40 mV, up from zero or down from a held 40 mV.
.param vshunt=0
iload 0 shp pwl(0 {vshunt/10m} {step} {vshunt/10m} {step+1u} {(0.04-vshunt)/10m})
