wimshunt phasegen: edges into the chopper loads, and the phase held while DVDD is absent
.include ../spice/wimshunt_chopper.spice
.include ../spice/wimshunt_phasegen.spice

* PHASE GENERATOR
xpg chop dvdd inph1 inph1b inph2 inph2b fbph1 fbph1b fbph2 fbph2b vgph1 vgph1b vgph2 vgph2b
+ c1ph1 c1ph1b c1ph2 c1ph2b c2ph1 c2ph1b c2ph2 c2ph2b avdd 0 wimshunt_phasegen
.param dvddstart=0 dvddrise=0
.csparam half={vdd / 2}

* SUPPLIES
* Switching: both supplies from 0 over 0.2 us. Order: AVDD first, DVDD from dvddstart.
vavdd avdd 0 pwl(0 0 0.2u {vdd})
vdvdd dvdd 0 pwl(0 0 {dvddstart + 1n} 0 {dvddstart + dvddrise + 0.2u} {dvdd})

* CHOP FROM A KIT CELL ON DVDD
* Low until 4 us after DVDD is up, as a divider held in reset; then a 5 us period.
vchopsource chopsource 0 pulse(0 {dvdd} {dvddstart + dvddrise + 4u} 1n 1n 2.499u 5u)
xchopbuffer chop chopsource dvdd 0 sg13g2_buf_1

* CHOPPER LOADS
* Sizes and terminal voltages as in the core and the OTA, wire loads as in the top cell.
vinput input 0 0.1
voutput output 0 {vdd / 2}
vjunction junction 0 0.07
vstage stage 0 0.76
xchin input input input input inph1 inph1b inph2 inph2b avdd 0 wimshunt_chopper wn=28.6u wp=0.3u ngn=3
xchfb output output output output fbph1 fbph1b fbph2 fbph2b avdd 0 wimshunt_chopper wn=5.4u wp=27.7u ngp=3
xchvg junction junction junction junction vgph1 vgph1b vgph2 vgph2b avdd 0 wimshunt_chopper wn=2u wp=4u
xch1 junction junction junction junction c1ph1 c1ph1b c1ph2 c1ph2b avdd 0 wimshunt_chopper wn=2u wp=4u
xch2 stage stage stage stage c2ph1 c2ph1b c2ph2 c2ph2b avdd 0 wimshunt_chopper wn=1u wp=2u
xwinph1 inph1 0 cparasitic c=25f
xwinph1b inph1b 0 cparasitic c=25f
xwinph2 inph2 0 cparasitic c=25f
xwinph2b inph2b 0 cparasitic c=25f
xwfbph1 fbph1 0 cparasitic c=25f
xwfbph1b fbph1b 0 cparasitic c=25f
xwfbph2 fbph2 0 cparasitic c=25f
xwfbph2b fbph2b 0 cparasitic c=25f

.control
set num_threads=1

* SWITCHING
* CHOP rises at 4 us and 9 us and falls at 6.5 us and 11.5 us.
tran 20n 12.5u
meas tran dead_in_ph21 trig v(inph2) val=$&half fall=1 td=3u targ v(inph1) val=$&half rise=1 td=3u
meas tran dead_in_ph12 trig v(inph1) val=$&half fall=1 td=3u targ v(inph2) val=$&half rise=1 td=3u
meas tran dead_fb_ph21 trig v(fbph2) val=$&half fall=1 td=3u targ v(fbph1) val=$&half rise=1 td=3u
meas tran dead_fb_ph12 trig v(fbph1) val=$&half fall=1 td=3u targ v(fbph2) val=$&half rise=1 td=3u
meas tran dead_in_ph21b trig v(inph2b) val=$&half rise=1 td=3u targ v(inph1b) val=$&half fall=1 td=3u
meas tran dead_in_ph12b trig v(inph1b) val=$&half rise=1 td=3u targ v(inph2b) val=$&half fall=1 td=3u
meas tran dead_fb_ph21b trig v(fbph2b) val=$&half rise=1 td=3u targ v(fbph1b) val=$&half fall=1 td=3u
meas tran dead_fb_ph12b trig v(fbph1b) val=$&half rise=1 td=3u targ v(fbph2b) val=$&half fall=1 td=3u
meas tran in_ph1_fall when v(inph1)=$&half fall=1 td=3u
meas tran fb_ph1_fall when v(fbph1)=$&half fall=1 td=3u
meas tran in_ph1_rise when v(inph1)=$&half rise=1 td=3u
meas tran fb_ph1_rise when v(fbph1)=$&half rise=1 td=3u
meas tran in_ph1b_rise when v(inph1b)=$&half rise=1 td=3u
meas tran fb_ph1b_rise when v(fbph1b)=$&half rise=1 td=3u
meas tran in_ph1b_fall when v(inph1b)=$&half fall=1 td=3u
meas tran fb_ph1b_fall when v(fbph1b)=$&half fall=1 td=3u
meas tran in_ph2_rise when v(inph2)=$&half rise=1 td=3u
meas tran fb_ph2_rise when v(fbph2)=$&half rise=1 td=3u
meas tran in_ph2_fall when v(inph2)=$&half fall=1 td=3u
meas tran fb_ph2_fall when v(fbph2)=$&half fall=1 td=3u
meas tran in_ph2b_fall when v(inph2b)=$&half fall=1 td=3u
meas tran fb_ph2b_fall when v(fbph2b)=$&half fall=1 td=3u
meas tran in_ph2b_rise when v(inph2b)=$&half rise=1 td=3u
meas tran fb_ph2b_rise when v(fbph2b)=$&half rise=1 td=3u
meas tran avdd_static avg i(vavdd) from=2u to=3.9u
let dead_in_ns = 1e9 * min(vecmin(dead_in_ph21), vecmin(dead_in_ph12))
let dead_fb_ns = 1e9 * min(vecmin(dead_fb_ph21), vecmin(dead_fb_ph12))
let dead_in_b_ns = 1e9 * min(vecmin(dead_in_ph21b), vecmin(dead_in_ph12b))
let dead_fb_b_ns = 1e9 * min(vecmin(dead_fb_ph21b), vecmin(dead_fb_ph12b))
let skew_ph1_fall_ps = 1e12 * (fb_ph1_fall - in_ph1_fall)
let skew_ph1_rise_ps = 1e12 * (fb_ph1_rise - in_ph1_rise)
let skew_ph1b_rise_ps = 1e12 * (fb_ph1b_rise - in_ph1b_rise)
let skew_ph1b_fall_ps = 1e12 * (fb_ph1b_fall - in_ph1b_fall)
let skew_ph2_rise_ps = 1e12 * (fb_ph2_rise - in_ph2_rise)
let skew_ph2_fall_ps = 1e12 * (fb_ph2_fall - in_ph2_fall)
let skew_ph2b_fall_ps = 1e12 * (fb_ph2b_fall - in_ph2b_fall)
let skew_ph2b_rise_ps = 1e12 * (fb_ph2b_rise - in_ph2b_rise)
let static_ua = -1e6 * avdd_static
print dead_in_ns dead_fb_ns dead_in_b_ns dead_fb_b_ns
print skew_ph1_fall_ps skew_ph1_rise_ps skew_ph1b_rise_ps skew_ph1b_fall_ps
print skew_ph2_rise_ps skew_ph2_fall_ps skew_ph2b_fall_ps skew_ph2b_rise_ps
print static_ua

* AVDD BEFORE DVDD
* DVDD stays at 0 V for 20 us and then ramps over 10 us.
alterparam dvddstart=20u
alterparam dvddrise=10u
reset
tran 20n 40u
meas tran absent_in_ph1 find v(inph1) at=19u
meas tran absent_in_ph2 find v(inph2) at=19u
meas tran absent_fb_ph1 find v(fbph1) at=19u
meas tran absent_fb_ph2 find v(fbph2) at=19u
meas tran absent_fb_ph1b find v(fbph1b) at=19u
meas tran absent_fb_ph2b find v(fbph2b) at=19u
meas tran absent_c2_ph1 find v(c2ph1) at=19u
meas tran absent_c2_ph2 find v(c2ph2) at=19u
meas tran absent_avdd avg i(vavdd) from=10u to=19u
meas tran ramp_in_ph2_max max v(inph2) from=0.5u to=34u
meas tran ramp_fb_ph1_min min v(fbph1) from=0.5u to=34u
meas tran present_avdd avg i(vavdd) from=31u to=33.9u
meas tran order_in_ph2_rise when v(inph2)=$&half rise=1
let absent_ua = -1e6 * absent_avdd
let present_ua = -1e6 * present_avdd
print absent_ua present_ua
.endc
.end
