* Start for Newton at the first point of the DC sweeps (load, line, dropout): the schematic's
* solution at tt and 50 uA. Newton does not find the extracted core's operating point from zero,
* because the OpAmp's stacked devices and the pull-up stack hold nodes a few tens of mV off a
* rail. The other benches start from a transient, where nodesets would spoil the first step.
* Nets that follow VIN are set from vtop, the supply at the first point of the deck's analysis.
.nodeset v(vout)=2.496 v(fb)=1.2 v(gate)={vtop - 0.8}
.nodeset v(nb)=0.709 v(xcore.pb)={vtop - 1.038} v(xcore.xerramp.mir)={vtop - 0.791}
.nodeset v(xcore.xbias.nr)=0.0608 v(xcore.xbias.nref)=0.537 v(xcore.xbias.pmir)={vtop - 0.903}
.nodeset v(xcore.xbias.s)=0.0065 v(xcore.xbias.stack1)={vtop - 0.123} v(xcore.xbias.stack2)={vtop - 0.256}
.nodeset v(xcore.xbias.stack3)={vtop - 0.400} v(xcore.xbias.stack4)={vtop - 0.560}
.nodeset v(xcore.xbias.stack5)={vtop - 0.741} v(xcore.xbias.stack6)={vtop - 0.956}
.nodeset v(xcore.xbias.stack7)={vtop - 1.237}
.nodeset v(xcore.xerramp.xota.tail)=0.362 v(xcore.xerramp.xopamp.tp)={vtop - 1.174}
.nodeset v(xcore.xerramp.xopamp.x)=1.154 v(xcore.xerramp.xopamp.x1)=0.180 v(xcore.xerramp.xopamp.x2)=0.076
.nodeset v(xcore.xerramp.xopamp.y)=1.153 v(xcore.xerramp.xopamp.y1)=0.180 v(xcore.xerramp.xopamp.y2)=0.076
.nodeset v(xcore.xerramp.xopamp.out)=1.218 v(xcore.xerramp.xopamp.o1)=0.180 v(xcore.xerramp.xopamp.o2)=0.076
.nodeset v(xcore.xerramp.xopamp.x3)=0.180 v(xcore.xerramp.xopamp.x4)=0.076
.nodeset v(xcore.xerramp.xopamp.y3)=0.180 v(xcore.xerramp.xopamp.y4)=0.076
.nodeset v(xcore.xerramp.xopamp.o3)=0.180 v(xcore.xerramp.xopamp.o4)=0.076
.nodeset v(xcore.xerramp.xopamp.sa)=0.489 v(xcore.xerramp.xopamp.sb)=0.477
