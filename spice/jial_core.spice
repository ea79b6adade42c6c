* Error amplifier and its bias, the drawn core
.subckt jial_core VIN VSS FB VREF GATE PD NB

xbias VIN VSS NB PB PD PDN jial_bias
xerramp VIN VSS FB VREF GATE NB PB PDN jial_erramp
.ends
