* ldo_analog: the analog blocks of the LDO
.subckt ldo_analog VIN VSS VOUT VREF BIAS_EN PRE QFG_HOLD
XBIAS VIN VSS BIAS_EN VBN VBP ldo_bias
XEA VIN VSS VREF FB VG VOUT VOUT VBN VBP QFG_HOLD QFG_HOLDB PG GN GP HQP HQN VQP VQN ldo_ea
XPU VIN VSS PRE QFG_HOLD BIAS_EN PREB QFG_HOLDB VG PG GN GP HQP HQN VQP VQN ldo_pullup
XPASS VIN VG VOUT ldo_pass
XDIV VOUT FB VSS ldo_div
.ends ldo_analog
