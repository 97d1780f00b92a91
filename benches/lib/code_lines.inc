* CODE LINES
* The code bits bit0 to bit4 at VDDL, each through 1 kohm to code0 to code4, as the logic
* drives them.
vc0 c0src 0 {bit0*vddl}
vc1 c1src 0 {bit1*vddl}
vc2 c2src 0 {bit2*vddl}
vc3 c3src 0 {bit3*vddl}
vc4 c4src 0 {bit4*vddl}
rc0 c0src code0 1k
rc1 c1src code1 1k
rc2 c2src code2 1k
rc3 c3src code3 1k
rc4 c4src code4 1k
