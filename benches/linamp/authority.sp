linamp minor-loop authority: the largest current XOVER sets into each gate

* BIAS, DAC, XOVER and both drivers alone, with E tied to VREF and the gates
* held near their crossover levels, so each gate's current is what XOVER
* asks of the drivers' mirrors. Both sensed currents are set at the clip
* (40 uA, where the stack path has not begun) for the clipped path's pull-off
* and to zero for the largest push-on; the integrating stage is then at a
* rail, since no loop closes here. Then, at code 31, whose reference leaves
* the least clipped pull-off, both sensed currents are swept together from 0
* to 6.05 mA (600 mA in the stage at the sense ratio of 100). A second pair of
* drivers, their XOVER lines left open, gives the drivers' own gate error,
* each gate's current in the on sense. Last, the NMOS side is held at 3 mA
* and the PMOS side swept, for the stack path's gain.
.param code=16 isense=0 split=0

* a 100 Mohm shunt on every node (10 nA per volt), with which the operating point
* converges from gmin or source stepping at most conditions
.option rshunt=1e8

Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vt4 t4 0 {1.2*floor(code/16)}
Vt3 t3 0 {1.2*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {1.2*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {1.2*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {1.2*(code-2*floor(code/2))}
Vpg pg 0 {vdd - 0.65}
Vng ng 0 0.65

* receiving diodes as in SENSE, fed with the sensed currents
Vs s 0 {isense}
Bsp 0 gsp I = v(s)
Xrp gsp gsp 0 0 la_recv_n
Bsn gsn 0 I = v(s) + {split}*(3m - v(s))
Xrn gsn gsn vdd vdd la_recv_p

Xbias vdd 0 iref nbias pbias ncas pcas ncasd pcasd vref vsw pcg ncg hold holdb linamp_bias
Xdac vdd 0 q iref t4 t3 t2 t1 t0 holdb linamp_dac
Xxover vdd 0 gsp gsn q nbias pbias pushp pullp pushn pulln hold linamp_xover
Xdrvp vdd 0 vref vref pg pushp pullp nbias ncasd pcasd vdd holdb linamp_drvp
Xdrvn vdd 0 vref vref ng pushn pulln nbias ncasd pcasd hold linamp_drvn

* the drivers alone, on a BIAS of their own so that they do not load the first circuit's lines
Iref2 0 iref2 10u
Vpg2 pg2 0 {vdd - 0.65}
Vng2 ng2 0 0.65
Xbias2 vdd 0 iref2 nbias2 pbias2 ncas2 pcas2 ncasd2 pcasd2 vref2 vsw2 pcg2 ncg2 hold2 holdb2 linamp_bias
Xdrvp2 vdd 0 vref2 vref2 pg2 pushp2 pullp2 nbias2 ncasd2 pcasd2 vdd holdb2 linamp_drvp
Xdrvn2 vdd 0 vref2 vref2 ng2 pushn2 pulln2 nbias2 ncasd2 pcasd2 hold2 linamp_drvn

* a gate's current is positive when it raises that gate: off for PG, on for NG
.control
optran 1 1 1 10n 20u 0
alterparam code=0
alterparam isense=40u
reset
op
let pg_off_0_ua = i(vpg)*1e6
let ng_off_0_ua = -i(vng)*1e6
print pg_off_0_ua ng_off_0_ua
alterparam isense=0
reset
op
let pg_on_0_ua = -i(vpg)*1e6
let ng_on_0_ua = i(vng)*1e6
print pg_on_0_ua ng_on_0_ua
alterparam code=16
alterparam isense=40u
reset
op
let pg_off_16_ua = i(vpg)*1e6
let ng_off_16_ua = -i(vng)*1e6
print pg_off_16_ua ng_off_16_ua
alterparam isense=0
reset
op
let pg_on_16_ua = -i(vpg)*1e6
let ng_on_16_ua = i(vng)*1e6
print pg_on_16_ua ng_on_16_ua
alterparam code=31
alterparam isense=40u
reset
op
let pg_off_31_ua = i(vpg)*1e6
let ng_off_31_ua = -i(vng)*1e6
print pg_off_31_ua ng_off_31_ua
alterparam isense=0
reset
op
let pg_on_31_ua = -i(vpg)*1e6
let ng_on_31_ua = i(vng)*1e6
print pg_on_31_ua ng_on_31_ua
let pg_error_ua = -i(vpg2)*1e6
let ng_error_ua = i(vng2)*1e6
print pg_error_ua ng_error_ua
dc vs 0 6.05m 10u
let pg_off = i(vpg)*1e6
let ng_off = -i(vng)*1e6
meas dc pg_off_2ma_ua find pg_off at=20u
meas dc ng_off_2ma_ua find ng_off at=20u
meas dc pg_off_4ma_ua find pg_off at=40u
meas dc ng_off_4ma_ua find ng_off at=40u
meas dc pg_off_5ma_ua find pg_off at=50u
meas dc ng_off_5ma_ua find ng_off at=50u
meas dc pg_off_10ma_ua find pg_off at=100u
meas dc ng_off_10ma_ua find ng_off at=100u
meas dc pg_off_20ma_ua find pg_off at=200u
meas dc ng_off_20ma_ua find ng_off at=200u
meas dc pg_off_30ma_ua find pg_off at=300u
meas dc ng_off_30ma_ua find ng_off at=300u
meas dc pg_off_100ma_ua find pg_off at=1m
meas dc ng_off_100ma_ua find ng_off at=1m
meas dc pg_off_600ma_ua find pg_off at=6m
meas dc ng_off_600ma_ua find ng_off at=6m
* the least over the sweep from the 4 mA clip, point 4 of 10 uA steps, to 600 mA, point 600
let pg_off_least_ua = vecmin(pg_off[4,600])
let ng_off_least_ua = vecmin(ng_off[4,600])
print pg_off_least_ua ng_off_least_ua
* the stack path's gain with the NMOS side held at 300 mA, where its branch
* carries the PMOS side's excess alone, between points 10 and 30 of the 10 uA
* steps (10 and 30 mA in the stage)
alterparam split=1
reset
dc vs 0 0.5m 10u
let pg_split = i(vpg)*1e6
let ng_split = -i(vng)*1e6
let pg_stack_ua_per_ma = (pg_split[30] - pg_split[10])/20
let ng_stack_ua_per_ma = (ng_split[30] - ng_split[10])/20
print pg_stack_ua_per_ma ng_stack_ua_per_ma
.endc
.end
