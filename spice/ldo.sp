* ldo: the LDO macro
.subckt ldo VIN VSS VOUT VREF EN CLK RST_N RDY
XSEQ CLK RST_N EN BIAS_EN PRE QFG_HOLD RDY VIN VSS ldo_seq
XANA VIN VSS VOUT VREF BIAS_EN PRE QFG_HOLD ldo_analog
.ends ldo
