Jial load drop soon after waking or leaving dropout
.param vref=1.2 ccol=0 wake=1 ilow=50u ihigh=5m
.param vstart={wake > 0.5 ? vdd : 2.3} vend={wake > 0.5 ? vdd : 3.0} pdstart={wake > 0.5 ? vdd : 0}

* SUPPLY, REFERENCE AND POWER-DOWN
* With wake=1 the regulator starts powered down and PD falls at 20 us with a 1 us edge. With
* wake=0 it starts in dropout at 2.3 V and VIN steps to 3.0 V at 20 us with a 1 us edge.
vsup vsrc 0 pwl(0 {vstart} 20u {vstart} 21u {vend})
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k
vpdsrc pdsrc 0 pwl(0 {pdstart} 20u {pdstart} 21u 0)
rpd pdsrc pd 1k

* REGULATOR
.include benches/regulator.inc
ccol vout 0 {ccol}

* COLUMN LOAD
* A 1:1 sg13_hv mirror as in the load-step bench, which draws nothing from a discharged
* output. Its reference falls from ihigh to ilow at 80 us with a 1 us edge, 60 us after the
* event, once the output has settled.
iref 0 col pwl(0 {ihigh} 80u {ihigh} 81u {ilow})
xcolref col col 0 0 sg13_hv_nmos w=200u l=2u ng=20
xcol sink col 0 0 sg13_hv_nmos w=200u l=2u ng=20
vcol vout sink 0

* Operating point from a 1 ms transient from rest in 100 ns steps, VIN held at its supply by
* .ic, without Newton or stepping (design notes, operating points at VIN 3.0 V).
.ic v(vin)={vstart}
.control
optran 0 0 0 100n 1m 0
save v(vout) i(vcol)
tran 20n 160u 0 10n
wrdata loaddrop.txt v(vout) i(vcol)
.endc
.end
