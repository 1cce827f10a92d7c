* ldo_analog_noqfg: bench-side copy of ldo_analog with the detectors' plate on VSS
.subckt ldo_analog_noqfg VIN VSS VOUT VREF BIAS_EN PRE QFG_HOLD
XBIAS VIN VSS BIAS_EN VBN VBP ldo_bias
XEA VIN VSS VREF FB VG VOUT VSS VBN VBP QFG_HOLD QFG_HOLDB PG GN GP HQP HQN VQP VQN ldo_ea
XPU VIN VSS PRE QFG_HOLD BIAS_EN PREB QFG_HOLDB VG PG GN GP HQP HQN VQP VQN ldo_pullup
XPASS VIN VG VOUT ldo_pass
XDIV VOUT FB VSS ldo_div
.ends ldo_analog_noqfg
