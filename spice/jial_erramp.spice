* Compound OTA-OpAmp error amplifier
.subckt jial_erramp VIN VSS FB VREF GATE NB PB PDN

* OTA, sets the loop's crossover
xota VIN VSS FB VREF MIR GATE NB PDN jial_ota

* OpAmp with injector into MIR, sets the DC gain
xopamp VIN VSS FB VREF MIR GATE NB PB jial_opamp
.ends
