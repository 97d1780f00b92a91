.subckt dh_core VIN VOUT VSS VDDL VREF FB GATE ISENSE IB_EA IB_BUF IB_CMP BIAS_OK DROP_HI ILIM SEL0 SELB0 SEL1 SELB1
xamplifier VIN VSS VREF FB drive IB_EA dh_ea
xbuffer VIN VSS drive GATE IB_BUF dh_buf
xcomparator VIN VOUT VSS VDDL IB_CMP BIAS_OK DROP_HI SEL0 SELB0 SEL1 SELB1 dh_cmp
xlimiter VIN VOUT VSS VDDL GATE ISENSE IB_BUF ILIM dh_ilim
.ends
