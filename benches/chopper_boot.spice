wimshunt chopper_boot: on-resistance chopping and held, its slope, and the largest device voltages
.include ../spice/wimshunt_chopper_boot.spice
.include ../spice/wimshunt_phasegen.spice

* PHASE GENERATOR
* Only CH_IN's lines are loaded. The other drivers share its latch, not its lines.
xpg chop dvdd inph1 inph1b inph2 inph2b fbph1 fbph1b fbph2 fbph2b vgph1 vgph1b vgph2 vgph2b
+ c1ph1 c1ph1b c1ph2 c1ph2b c2ph1 c2ph1b c2ph2 c2ph2b avdd 0 wimshunt_phasegen

* SUPPLIES
* Full supplies from t = 0, as the measurement benches start. The chopper has its own AVDD
* source so that its current reads apart from the phase generator's.
vavdd avdd 0 {vdd}
vboot avddboot 0 {vdd}
vdvdd dvdd 0 {dvdd}

* CHOP FROM A KIT CELL ON DVDD
* 100 kHz (N = 20), low for the first 5 us as after reset, so phase 1 comes first. Its dc value,
* chophold, holds a phase in the held sweeps.
.param chophold=0 inputhold=0
vchopsource chopsource 0 dc {chophold} pulse(0 {dvdd} 5u 1n 1n 4.999u 10u)
xchopbuffer chop chopsource dvdd 0 sg13g2_buf_1

* INPUT AND TEST LOADS
* Both inputs on one source. The control block sets its staircase. Each output takes about
* 48 uA from the input through 1 kohm to 50 mV below it, the direction of the Rin current in the
* high-side range, so that an output never sits above the input.
vin in 0 dc {inputhold} pwl(0 {inputhold} 1u {inputhold})
voffset offset 0 -0.05
etest test offset in 0 1
xdut in in ya yb inph1 inph1b inph2 inph2b avddboot 0 wimshunt_chopper_boot
rtesta ya test 1k
rtestb yb test 1k
xwireya ya 0 cparasitic c=100f ; Rin's two units to the body
xwireyb yb 0 cparasitic c=100f

* WIRE LOADS
* CH_IN's phase lines as in the top cell
xwinph1 inph1 0 cparasitic c=25f
xwinph1b inph1b 0 cparasitic c=25f
xwinph2 inph2 0 cparasitic c=25f
xwinph2b inph2b 0 cparasitic c=25f

* BREAKPOINTS
* Time points at 2 to 9 ns after each CHOP edge, where the phase lines and the bootstrapped
* gates move, so that the solver meets those edges with short steps. Without them the
* transient stopped ("timestep too small") at some edge at one corner or another in most
* versions of the chopper, also with ideal capacitors and no isolboxes. The control block
* writes the list.
vmark mark 0 pwl(0 0 1u 0)
rmark mark 0 1k

.csparam top = {vdd + 0.05}
.csparam steps = {floor((vdd - 1.5) / 0.1 + 0.5)}
.csparam dvddlevel = {dvdd}

.control
set num_threads=1
* wrdata writes times to numdgt digits, and at 10 two time points a few fs apart read alike.
set numdgt=15
set wr_singlescale
set wr_vecnames

* STAIRCASE AND BREAKPOINTS
* A staircase from 0 V: 0.3 V steps to 1.5 V, 0.1 V steps to AVDD, then AVDD + 25 mV and
* AVDD + 50 mV. Each level lasts two chopping periods from mid phase 2, so that every switch
* turns on once at the level before it is read late in its on-phase.
let levels = steps + 8
let stop = 17.5e-6 + 20e-6 * (levels - 1)
let points = vector(4 * levels - 2)
let points[0] = 0
let points[1] = 0
let last = 0
let k = 1
while k < levels
  let value = 0.3 * k
  if k ge 5
    let value = 1.5 + 0.1 * (k - 5)
  end
  if k eq levels - 2
    let value = top - 0.025
  end
  if k eq levels - 1
    let value = top
  end
  let start = 17.5e-6 + 20e-6 * (k - 1)
  let points[4 * k - 2] = start
  let points[4 * k - 1] = last
  let points[4 * k] = start + 100e-9
  let points[4 * k + 1] = value
  let last = value
  let k = k + 1
end
* Eight breakpoints from 2 to 9 ns after each CHOP edge (every 5 us)
let edges = floor(stop / 5e-6)
let marks = vector(16 * edges + 2)
let marks[0] = 0
let marks[1] = 0
let j = 1
while j <= edges
  let m = 0
  while m < 8
    let marks[16 * (j - 1) + 2 * m + 2] = 5e-6 * j + 2e-9 + 1e-9 * m
    let marks[16 * (j - 1) + 2 * m + 3] = 1e-3 * (m - 2 * floor(m / 2))
    let m = m + 1
  end
  let j = j + 1
end

* HELD
* Phase 1 held as in reset, then phase 2, each a dc sweep with no stored charge. Each analysis
* starts from a reset circuit: from the last solution of the one before, the operating point
* failed at fast_hot.
dc vin 0 $&top 0.025
wrdata held_phase1.data v(ya) v(yb) v(test)
alterparam chophold = $&dvddlevel
reset
dc vin 0 $&top 0.025
wrdata held_phase2.data v(ya) v(yb) v(test)

* DEVICE VOLTAGES
* Input at AVDD + 50 mV. The window [12 us, 22 us] is one chopping period, after each
* capacitor has been charged and used once, and every node is written for it.
alterparam chophold = 0
alterparam inputhold = $&top
reset
alter @vmark[pwl] = marks
tran 20n 22u 12u
set filetype=ascii
write stress.raw
destroy all

* CHOPPING
alterparam inputhold = 0
reset
alter @vin[pwl] = points
alter @vmark[pwl] = marks
save v(in) v(ya) v(yb) v(test) v(inph1) v(inph1b) v(inph2) v(inph2b) i(vboot) i(vavdd) v(xdut.xas.gate) v(xdut.xbs.gate) v(xdut.xac.gate) v(xdut.xbc.gate)
tran 20n $&stop
wrdata chopping.data v(in) v(ya) v(yb) v(test) v(inph1) v(inph1b) v(inph2) v(inph2b) i(vboot) i(vavdd) v(xdut.xas.gate) v(xdut.xbs.gate) v(xdut.xac.gate) v(xdut.xbc.gate)
.endc
.end
