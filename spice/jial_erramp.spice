* Compound OTA-OpAmp error amplifier
.subckt jial_erramp VIN VSS FB VREF GATE NB PB

* OTA, sets the loop's crossover
xota VIN VSS FB VREF MIR GATE NB jial_ota

* OpAmp with injector into MIR, sets the DC gain
xopamp VIN VSS FB VREF MIR GATE NB PB jial_opamp

* WIRE LOADS
cw_mir MIR VSS 15f
cw_fb FB VSS 20f
cw_vref VREF VSS 20f
.ends
