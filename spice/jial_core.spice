* Error amplifier and its bias, the drawn core
.subckt jial_core VIN VSS FB VREF GATE

xbias VIN VSS NB PB jial_bias
xerramp VIN VSS FB VREF GATE NB PB jial_erramp
.ends
