Jial power-down and wake-up on a regulating output
.param vref=1.2 iload=50u ccol=0 tpd=50u

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k

* POWER-DOWN PULSE
* PD rises in 1 us at 2 us and falls in 1 us tpd later, driven through 1 kOhm. VOUT is
* discharged within about 3 us, so a tpd of 50 us wakes from the powered-down state. The run
* ends at tpd plus 110 us, 107 us after PD has fallen.
vpdsrc pdsrc 0 pwl(0 0 2u 0 3u {vdd} {2u + tpd} {vdd} {3u + tpd} 0)
rpd pdsrc pd 1k

* REGULATOR AND LOAD
* The load is a resistor drawing iload at 2.496 V, as a current sink would pull a powered-down
* output below ground.
.include benches/regulator.inc
rload vout 0 {2.496 / iload}
ccol vout 0 {ccol}

* Operating point from a 1 ms transient from rest in 100 ns steps, VIN held at its supply by
* .ic, without Newton or stepping (design notes, operating points at VIN 3.0 V).
.ic v(vin)={vdd}
.csparam tstop={tpd + 110u}
.control
optran 0 0 0 100n 1m 0
save v(vout) v(pd)
* The step is capped at 10 ns, because PD's falling edge stopped runs at 5 mA with a
* timestep too small.
tran 50n $&tstop 0 10n
wrdata wakeup.txt v(vout) v(pd)
.endc
.end
