block supply figures from known currents
* A 1 V supply into 1 Mohm draws 1 uA. Each block's sources run from vin, vout or vddl
* into its own load, and the battery and VDDL sources feed all of them.
vbat vin 0 1
vlogic vddl 0 1
vout_source vout 0 1
vin_bias vin b1 0
rb1 b1 0 100k
vddl_bias vddl b2 0
rb2 b2 0 1meg
vin_amplifier vin a1 0
ra1 a1 0 50k
vin_buffer vin u1 0
ru1 u1 0 25k
vin_comparator vin c1 0
rc1 c1 0 500k
vout_comparator vout c2 0
rc2 c2 0 1meg
vddl_comparator vddl c3 0
rc3 c3 0 1meg
VLIMITER_IN vin l1 0
rl1 l1 0 LIMITER_LOAD
vout_limiter vout l2 0
rl2 l2 0 2meg
vddl_limiter vddl l3 0
rl3 l3 0 2meg
vout_ladder vout d1 0
rd1 d1 0 125k
vout_tree vout t1 0
rt1 t1 0 10meg
vout_shifters vout s1 0
rs1 s1 0 10meg
vddl_shifters vddl s2 0
rs2 s2 0 10meg
.control
tran 1u 1m
source BLOCK_SUPPLY
.endc
.end
