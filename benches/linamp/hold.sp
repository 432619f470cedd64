linamp hold: the IREF at which the hold lets go, and the hold switches' leakage

* The supplies ramp to 3.3 V in 10 us and IREF then rises from 0 to 10 uA over
* 50 us. iref_detect_ua is IREF where the detector's node H falls through
* VDD/2, iref_release_ua where HOLD does, some microseconds later, and
* delay_us the time between them. The hold switches of the gates are also
* placed alone, off, with the whole supply across them, the worst case of
* their leakage in operation.
.param tramp=10u trise=50u

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vddp vddp 0 pwl(0 0 {tramp} {vdd})
Vinp inp 0 1.65
Vimon imon 0 pwl(0 0 {tramp} 1.65)
Ibias gref 0 pwl(0 0 {tramp} 0 {tramp + trise} 10u)
Xsource1 gref gref vdd vdd sg13_hv_pmos w=10u l=4u ng=1
Xsource2 iref gref vdd vdd sg13_hv_pmos w=10u l=4u ng=1
Vmeter iref pin_iref 0
Vt4 t4 0 1.2
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Rload out 0 20
Cload out 0 50p
Bsw 0 out I = v(vddp)/40

Xdut vdd vddp 0 inp out out pin_iref t4 t3 t2 t1 t0 duty imon linamp

* the switches alone: PG's to VDDP with PG at 0 V, NG's to VSS with NG at 3.3 V
Vsup sup 0 {vdd}
Vpgl pgl 0 0
Vngl ngl 0 {vdd}
Xholdp pgl sup sup sup la_hold_p
Xholdn ngl 0 0 0 la_hold_n

.control
tran 10n 60u uic
let iref_ua = i(vmeter)*1e6
let detected = v(xdut.xbias.h) - v(vdd)/2
let released = v(xdut.hold) - v(vdd)/2
meas tran detect when detected=0 fall=last
meas tran release when released=0 fall=last
meas tran iref_at_detect find iref_ua at=detect
meas tran iref_at_release find iref_ua at=release
let iref_detect_ua = iref_at_detect
let iref_release_ua = iref_at_release
let delay_us = (release - detect)*1e6
let leak_p = abs(i(vpgl))
let leak_n = abs(i(vngl))
let hold_leak_p_na = leak_p[length(leak_p) - 1]*1e9
let hold_leak_n_na = leak_n[length(leak_n) - 1]*1e9
print iref_detect_ua iref_release_ua delay_us hold_leak_p_na hold_leak_n_na
.endc
.end
