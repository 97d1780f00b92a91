.subckt dh_core VIN VOUT VSS VDDL VREF FB GATE IB_EA IB_BUF IB_CMP BIAS_OK DROP_HI SEL0 SELB0 SEL1 SELB1
xamplifier VIN VSS VREF FB drive IB_EA dh_ea
xbuffer VIN VSS drive GATE IB_BUF dh_buf
xcomparator VIN VOUT VSS VDDL IB_CMP BIAS_OK DROP_HI SEL0 SELB0 SEL1 SELB1 dh_cmp
.ends
