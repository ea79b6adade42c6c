Jial load step, 50 uA to 5 mA and back
.param vref=1.2 ccol=0 ilow=50u ihigh=5m

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 1
vrefsrc vrsrc 0 {vref}
rref vrsrc vref 1k
vpd pd 0 0

* REGULATOR
.include benches/regulator.inc
ccol vout 0 {ccol}

* COLUMN LOAD
* The columns draw their current through NMOS sinks mirrored from a bias line, so the load is
* a 1:1 sg13_hv mirror whose reference steps from ilow to ihigh at 10 us and back at 50 us,
* each with a 1 us edge. vcol reads the current drawn from VOUT.
iref 0 col pwl(0 {ilow} 10u {ilow} 11u {ihigh} 50u {ihigh} 51u {ilow})
xcolref col col 0 0 sg13_hv_nmos w=200u l=2u ng=20
xcol sink col 0 0 sg13_hv_nmos w=200u l=2u ng=20
vcol vout sink 0

* Operating point from a 1 ms transient from rest in 100 ns steps, VIN held at its supply by
* .ic, without Newton or stepping (design notes, operating points at VIN 3.0 V).
.ic v(vin)={vdd}
.control
optran 0 0 0 100n 1m 0
save v(vout) i(vcol)
tran 20n 90u
wrdata loadstep.txt v(vout) i(vcol)
.endc
.end
